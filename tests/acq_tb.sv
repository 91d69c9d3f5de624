// Controller sweep testbench
`timescale 1ns/1ps

module acq_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       rx = 1'b0;
  logic [3:0] tap;
  logic       locked;

  acq dut (.clk(clk), .rst_n(rst_n), .rx(rx), .tap(tap), .locked(locked));

  // Receiver stand-in: a one on taps low..high while the preamble runs
  int low, high, pulses;
  int worst = 0;
  bit preamble;

  always @(negedge clk) rx <= preamble && (tap >= low) && (tap <= high);

  always #50 clk = ~clk;

  // Run one case from reset with the preamble starting at a given tap
  task automatic run_case(input int start, input int run_low, input int run_high);
    int bits;
    low = run_low;
    high = run_high;
    preamble = 1'b0;
    pulses = 0;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #10 rst_n = 1'b1;
    bits = 0;
    // Wait past the edge so that tap holds its new value
    while (tap != start[3:0] && bits < 40) begin
      @(posedge clk);
      #1 bits++;
    end
    preamble = 1'b1;

    // Count the bits sampled up to and including the one that locks
    while (!locked && pulses < 64) begin
      @(posedge clk);
      #1 pulses++;
    end
    if (pulses > worst) worst = pulses;
    repeat (20) begin
      preamble = 1'b0;
      @(posedge clk);
    end
    $display("case start=%0d run=%0d..%0d locked=%0d tap=%0d pulses=%0d", start, run_low, run_high, locked, tap, pulses);
  endtask

  initial begin
    for (int start = 0; start < 16; start++) run_case(start, 5, 11);
    for (int start = 0; start < 16; start++) run_case(start, 12, 15);
    for (int start = 0; start < 3; start++) run_case(start, 0, 2);

    // Runs of one and two taps, and a run over the whole line
    run_case(0, 8, 8);
    run_case(8, 8, 8);
    run_case(0, 7, 8);
    run_case(8, 7, 8);
    run_case(0, 0, 15);
    run_case(9, 0, 15);

    $display("worst lock %0d pulses", worst);
    $finish;
  end

endmodule
