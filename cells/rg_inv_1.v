// Inverter on the switched rail.
`timescale 1ns / 1ps
module rg_inv_1 (A, Y);
  input A;
  output Y;

  not (Y, A);
endmodule
