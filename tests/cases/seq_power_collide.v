module small(a, y);
  input a;
  output y;
  wire [1:0] n;
  wire n1;
  sky130_fd_sc_hd__inv_1 _0_ (.A(a), .Y(n[1]));
  sky130_fd_sc_hd__inv_1 _1_ (.A(n[1]), .Y(n1));
  sky130_fd_sc_hd__inv_1 _2_ (.A(n1), .Y(y));
endmodule
