// Two cells for floorplan cases.
module rg_case (a, y, hi);
  input a;
  output y;
  output hi;
  wire lo;

  rg_inv_1 u0 (.A(a), .Y(y));
  rg_tie_1 u1 (.HI(hi), .LO(lo));
endmodule
