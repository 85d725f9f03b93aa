module phase_seq(a, y);
  input a;
  wire a;
  output y;
  wire y;
  wire mid;
  sky130_fd_sc_hd__inv_1 first (
    .A(a),
    .Y(mid)
  );
  sky130_fd_sc_hd__inv_1 second (
    .A(mid),
    .Y(y)
  );
endmodule
