// fl_gcd: the platform's gcd with one instance of every flboost driver, fl_inv_1 and the two
// ties (orfs/orfs.mk, `make orfs-gcd`). Each driver takes a gcd output bit (the bit still
// reaches its own port) and drives a port of its own at the far die edge (hooks/fl_io.tcl):
// a line over 1 mm. fl_inv_1 sits in front of fl_bufrc_ee_16, so it is in a timed path; the
// ties drive two constant ports.
module fl_gcd (
  input  wire        clk,
  input  wire [31:0] req_msg,
  output wire        req_rdy,
  input  wire        req_val,
  input  wire        reset,
  output wire [15:0] resp_msg,
  input  wire        resp_rdy,
  output wire        resp_val,
  output wire        line_plain_4,
  output wire        line_plain_8,
  output wire        line_plain_16,
  output wire        line_conv_4,
  output wire        line_conv_8,
  output wire        line_conv_16,
  output wire        line_ee_4,
  output wire        line_ee_8,
  output wire        line_ee_16,
  output wire        const_hi,
  output wire        const_lo
);
  wire resp_val_n;

  gcd u_gcd (
    .clk(clk), .req_msg(req_msg), .req_rdy(req_rdy), .req_val(req_val), .reset(reset),
    .resp_msg(resp_msg), .resp_rdy(resp_rdy), .resp_val(resp_val)
  );

  // one gcd bit each: no two drivers share an input, so synthesis has nothing to merge
  fl_bufrc_plain_4  fl_plain_4  (.A(resp_msg[0]), .X(line_plain_4));
  fl_bufrc_plain_8  fl_plain_8  (.A(resp_msg[1]), .X(line_plain_8));
  fl_bufrc_plain_16 fl_plain_16 (.A(resp_msg[2]), .X(line_plain_16));
  fl_bufrc_conv_4   fl_conv_4   (.A(resp_msg[3]), .X(line_conv_4));
  fl_bufrc_conv_8   fl_conv_8   (.A(resp_msg[4]), .X(line_conv_8));
  fl_bufrc_conv_16  fl_conv_16  (.A(resp_msg[5]), .X(line_conv_16));
  fl_bufrc_ee_4     fl_ee_4     (.A(resp_msg[6]), .X(line_ee_4));
  fl_bufrc_ee_8     fl_ee_8     (.A(resp_msg[7]), .X(line_ee_8));
  fl_inv_1          fl_inv      (.A(resp_val),    .Y(resp_val_n));
  fl_bufrc_ee_16    fl_ee_16    (.A(resp_val_n),  .X(line_ee_16));
  fl_tiehi          fl_hi       (.L_HI(const_hi));
  fl_tielo          fl_lo       (.L_LO(const_lo));
endmodule
