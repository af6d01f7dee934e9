// fl_block: the flboost test block. A chain of fl_bufrc_plain_4 whose stages sit at the
// two far ends of a long, low die (positions fixed in block/pnr.tcl), so that every
// driver output is a routed net of about 1 mm. Taps and fillers are added by the flow.
module fl_block (in, out_e, out_w);
  input  in;
  output out_e;   // pin on the east edge
  output out_w;   // pin on the west edge
  wire n1, n2, n3;
  // west end
  fl_bufrc_plain_4 u_b0 (.A(in), .X(n1));
  // east end: n1 crosses the die
  fl_bufrc_plain_4 u_b1 (.A(n1), .X(n2));
  // west end: n2 crosses back
  fl_bufrc_plain_4 u_b2 (.A(n2), .X(n3));
  // east end: n3 crosses again and fans out to two stages; u_b3 drives the near east
  // pin, u_b4 drives the west pin across the die
  fl_bufrc_plain_4 u_b3 (.A(n3), .X(out_e));
  fl_bufrc_plain_4 u_b4 (.A(n3), .X(out_w));
endmodule
