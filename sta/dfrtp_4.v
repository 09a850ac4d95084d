// One dfrtp_4 with every pin on a port
module top (CLK, D, RESET_B, Q);
  input CLK;
  input D;
  input RESET_B;
  output Q;

  sky130_fd_sc_hd__dfrtp_4 flop (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(Q));
endmodule
