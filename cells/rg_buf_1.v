// Non-inverting buffer on the switched rail.
`timescale 1ns / 1ps
module rg_buf_1 (A, X);
  input A;
  output X;

  buf (X, A);
endmodule
