// Checking-window generator: CW is CLK inverted and delayed on the switched rail.
`timescale 1ns / 1ps
module rg_cwdly_1 (CLK, CW);
  input CLK;
  output CW;

  not (CW, CLK);
endmodule
