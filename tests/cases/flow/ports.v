// The logic's ports alone, for reading its SDC.
module penflash_logic (clk, pd, thermometer, code, ovr, valid);
  input clk;
  input pd;
  input [16:0] thermometer;
  output [3:0] code;
  output ovr;
  output valid;
endmodule
