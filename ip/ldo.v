(* blackbox *)
module ldo (vin, vss, vref, vout, sns, en, trim4, trim3, trim2, trim1, trim0);
  inout vin;
  inout vss;
  input vref;
  inout vout;
  input sns;
  input en;
  input trim4;
  input trim3;
  input trim2;
  input trim1;
  input trim0;
endmodule
