// One dfbbn_1 with its set and reset held high, for the falling-edge checks of OpenSTA
module top (CLK_N, D, Q, Q_N);
  input CLK_N;
  input D;
  output Q;
  output Q_N;
  wire high;

  assign high = 1'b1;
  sky130_fd_sc_hd__dfbbn_1 flop (.CLK_N(CLK_N), .D(D), .SET_B(high), .RESET_B(high), .Q(Q), .Q_N(Q_N));
endmodule
