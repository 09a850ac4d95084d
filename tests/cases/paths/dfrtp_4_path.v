// Two dfrtp_4 registers, the launch register's Q driving the capture register's D
module path (CLK, D, RESET_B, Q);
  input CLK;
  input D;
  input RESET_B;
  output Q;
  wire launched;

  sky130_fd_sc_hd__dfrtp_4 launch (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(launched));
  sky130_fd_sc_hd__dfrtp_4 capture (.CLK(CLK), .D(launched), .RESET_B(RESET_B), .Q(Q));
endmodule
