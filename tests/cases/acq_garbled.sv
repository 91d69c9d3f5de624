// Controller source cut short

module acq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       rx,
  output logic [3:0] tap,
  output logic       locked
);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) tap <= 4'd0
