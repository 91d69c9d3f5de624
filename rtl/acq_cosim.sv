// Controller wrapper for d_cosim

module acq_cosim (
  input  logic [2:0] in_vec,
  output logic [4:0] out_vec
);

  // Vectors keep the port order that vlnggen would otherwise change
  acq u_acq (
    .clk    (in_vec[0]),
    .rst_n  (in_vec[1]),
    .rx     (in_vec[2]),
    .tap    (out_vec[3:0]),
    .locked (out_vec[4])
  );

endmodule
