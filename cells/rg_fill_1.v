// Filler of 1 site with no logic.
`timescale 1ns / 1ps
module rg_fill_1 ();
endmodule
