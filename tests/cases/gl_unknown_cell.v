module phase_seq(a, y);
  input a;
  wire a;
  output y;
  wire y;
  sky130_fd_sc_hd__nokit_1 only (
    .A(a),
    .Y(y)
  );
endmodule
