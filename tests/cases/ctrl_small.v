/* A two-flop shift register with an inverted output, in the form Yosys writes */

module ctrl_small(clk, rst_n, din, dout);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input din;
  wire din;
  output dout;
  wire dout;
  wire _0_;
  wire \stage[0] ;
  wire \stage[1] ;
  wire high;
  sg13g2_dfrbpq_1 _1_ (
    .CLK(clk),
    .D(din),
    .Q(\stage[0] ),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbp_1 _2_ (
    .CLK(clk),
    .D(\stage[0] ),
    .Q(\stage[1] ),
    .RESET_B(high)
  );
  sg13g2_nand2_1 _3_ (
    .A(\stage[1] ),
    .B(\stage[0] ),
    .Y(_0_)
  );
  sg13g2_tiehi _4_ (
    .L_HI(high)
  );
  assign dout = _0_;
endmodule
