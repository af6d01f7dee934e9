// flboost Verilog models, written by char/make_verilog.py from flboost_typ_0p60V_27C. Do not edit.
// Specify delays (ns) = Liberty cell_rise / cell_fall of flboost_typ_0p60V_27C at slew index 3,
// load index 3 (0-based; the values are given next to each path).
`timescale 1ns/1ps

`celldefine
module fl_tap (
`ifdef USE_POWER_PINS
  VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
endmodule
`endcelldefine

`celldefine
module fl_fill_1 (
`ifdef USE_POWER_PINS
  VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
endmodule
`endcelldefine

`celldefine
module fl_fill_2 (
`ifdef USE_POWER_PINS
  VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
endmodule
`endcelldefine

`celldefine
module fl_tiehi (L_HI
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  output L_HI;
  assign L_HI = 1'b1;
endmodule
`endcelldefine

`celldefine
module fl_tielo (L_LO
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  output L_LO;
  assign L_LO = 1'b0;
endmodule
`endcelldefine

`celldefine
module fl_inv_1 (A, Y
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  input A;
  output Y;
  not (Y, A);
  specify
    // slew 1.5 ns, load 0.18 pF
    (A => Y) = (5.13808, 5.72198);
  endspecify
endmodule
`endcelldefine

`celldefine
module fl_bufrc_ee_4 (A, X
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  input A;
  output X;
  buf (X, A);
  specify
    // slew 1.5 ns, load 0.18 pF
    (A => X) = (1.83999, 1.73286);
  endspecify
endmodule
`endcelldefine

`celldefine
module fl_bufrc_ee_8 (A, X
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  input A;
  output X;
  buf (X, A);
  specify
    // slew 1.5 ns, load 0.18 pF
    (A => X) = (1.70178, 1.60338);
  endspecify
endmodule
`endcelldefine

`celldefine
module fl_bufrc_ee_16 (A, X
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  input A;
  output X;
  buf (X, A);
  specify
    // slew 1.5 ns, load 0.18 pF
    (A => X) = (1.59598, 1.50689);
  endspecify
endmodule
`endcelldefine

`celldefine
module fl_bufrc_conv_4 (A, X
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  input A;
  output X;
  buf (X, A);
  specify
    // slew 1.5 ns, load 0.18 pF
    (A => X) = (1.79209, 1.69955);
  endspecify
endmodule
`endcelldefine

`celldefine
module fl_bufrc_conv_8 (A, X
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  input A;
  output X;
  buf (X, A);
  specify
    // slew 1.5 ns, load 0.18 pF
    (A => X) = (1.69398, 1.54817);
  endspecify
endmodule
`endcelldefine

`celldefine
module fl_bufrc_conv_16 (A, X
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  input A;
  output X;
  buf (X, A);
  specify
    // slew 1.5 ns, load 0.18 pF
    (A => X) = (1.57338, 1.45554);
  endspecify
endmodule
`endcelldefine

`celldefine
module fl_bufrc_plain_16 (A, X
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  input A;
  output X;
  buf (X, A);
  specify
    // slew 1.5 ns, load 0.18 pF
    (A => X) = (1.61245, 1.58882);
  endspecify
endmodule
`endcelldefine

`celldefine
module fl_bufrc_plain_8 (A, X
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  input A;
  output X;
  buf (X, A);
  specify
    // slew 1.5 ns, load 0.18 pF
    (A => X) = (1.89845, 1.92094);
  endspecify
endmodule
`endcelldefine

`celldefine
module fl_bufrc_plain_4 (A, X
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  input A;
  output X;
  buf (X, A);
  specify
    // slew 1.5 ns, load 0.18 pF
    (A => X) = (2.57504, 2.55829);
  endspecify
endmodule
`endcelldefine
