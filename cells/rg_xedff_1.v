// Rising-edge D flip-flop with a cross-edge error detector and error latch.
`timescale 1ns / 1ps
module rg_xedff_1 (CLK, D, CW, ER, Q, ERR);
  input CLK;
  input D;
  input CW;
  input ER;
  output Q;
  output ERR;

  reg Q;
  reg ERR;
  reg master;  // transparent while CLK is low
  reg dyn;     // dynamic node, 1 when precharged

  // FLOP
  always @(posedge CLK)
    Q <= D;

  always @(CLK or D)
    if (CLK === 1'b0)
      master = D;

  // DYNAMIC NODE
  // A D edge with CLK low discharges the node even though the master follows D, because the
  // detector sees D ahead of NM and M.
  always @(D)
    if (CW === 1'b1 && CLK === 1'b0)
      dyn = 1'b0;

  always @(CW or CLK or D or master)
    if (CW === 1'b0)
      dyn = 1'b1;
    else if (CW === 1'b1 && CLK === 1'b1 && D !== master)
      dyn = 1'b0;

  // ERROR LATCH
  always @(ER or dyn)
    if (ER === 1'b1)
      ERR = 1'b0;
    else if (ER === 1'b0 && dyn === 1'b0)
      ERR = 1'b1;
endmodule
