// Controller stand-in with its tap left out of reset

module acq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       rx,
  output logic [3:0] tap,
  output logic       locked
);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) locked <= 1'b0;
    else if (rx) locked <= 1'b1;
  end

  always_ff @(posedge clk) tap <= tap + 4'd1;

endmodule
