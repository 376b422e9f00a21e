module chain (in, out);
  input in;
  output out;
  wire n1, n2, n3;

  sky130_fd_sc_hd__inv_4 stage1 (.A(in), .Y(n1));
  ufc_inv_svt_1 stage2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__inv_4 stage3 (.A(n2), .Y(n3));
  ufc_inv_svt_1 stage4 (.A(n3), .Y(out));
endmodule
