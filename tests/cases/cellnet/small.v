/* a flat mapped netlist in the form Yosys writes */

module seq_small(clk, pd, reset_n, q);
  input clk;
  wire clk;
  input pd;
  wire pd;
  input reset_n;
  wire reset_n;
  output q;
  wire q;
  wire _0_;
  wire \state[1] ;
  wire alias_of_q;
  sg13g2_nor2b_1 _1_ (
    .B_N(reset_n),
    .A(pd),
    .Y(_0_)
  );
  sg13g2_dfrbpq_1 \state[1]$_DFF_ (
    .CLK(clk),
    .D(\state[1] ),
    .Q(alias_of_q),
    .RESET_B(_0_)
  );
  sg13g2_tiehi _2_ (
    .L_HI(\state[1] )
  );
  assign q = alias_of_q;
endmodule
