module ldo (vin, vss, vout, vref, sns, en, trim4, trim3, trim2, trim1, trim0);
  inout vin, vss, vout;
  input vref, sns, en, trim4, trim3, trim2, trim1, trim0;
endmodule

module ldo_bus (vin, vss, vref, vout, sns, en, trim);
  inout vin, vss, vout;
  input vref, sns, en;
  input [4:0] trim;
endmodule
