module ldo (vin, vss, vref, vout, sns, en, trim4, trim3, trim2, trim1, trim0)
  inout vin, vss, vout;
  input vref, sns, en, trim4, trim3, trim2, trim1, trim0;
endmodule
