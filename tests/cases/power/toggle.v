module toggle (CLK, RESET_B, A, Y, Q);
  input CLK;
  input RESET_B;
  input A;
  output Y;
  output Q;

  sky130_fd_sc_hd__inv_1 inverter (.A(A), .Y(Y));
  sky130_fd_sc_hd__dfrtp_1 register (.CLK(CLK), .D(A), .RESET_B(RESET_B), .Q(Q));
endmodule
