// Constant one and constant zero in one cell.
`timescale 1ns / 1ps
module rg_tie_1 (HI, LO);
  output HI;
  output LO;

  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
