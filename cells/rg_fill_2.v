// Filler of 2 sites with no logic.
`timescale 1ns / 1ps
module rg_fill_2 ();
endmodule
