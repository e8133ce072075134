// Non-inverting buffer on the switched rail, four times the drive of rg_buf_1.
`timescale 1ns / 1ps
module rg_buf_4 (A, X);
  input A;
  output X;

  buf (X, A);
endmodule
