// Well and substrate tie with no logic.
`timescale 1ns / 1ps
module rg_tap_1 ();
endmodule
