// Controller reset test
`timescale 1ns/1ps

module acq_reset;

  logic       clk;
  logic       rst_n;
  logic       rx;
  logic [3:0] tap;
  logic       locked;

  int unknowns = 0;

  acq controller (.clk(clk), .rst_n(rst_n), .rx(rx), .tap(tap), .locked(locked));

  // Count the output bits that are X or Z
  task automatic check(input string when);
    int found;
    found = 0;
    for (int index = 0; index < 4; index++) if ($isunknown(tap[index])) found++;
    if ($isunknown(locked)) found++;
    $display("%s: tap %b locked %b, %0d unknown", when, tap, locked, found);
    unknowns += found;
  endtask

  // Assert reset with every input known, release it, then clock once with rx at a level
  task automatic reset_and_release(input logic level);
    clk = 1'b0;
    rx = level;
    rst_n = 1'b1;
    #10 rst_n = 1'b0;
    #10 check($sformatf("rx %b, reset asserted", level));
    #10 clk = 1'b1;
    #10 check($sformatf("rx %b, clock edge in reset", level));
    #10 clk = 1'b0;
    #10 rst_n = 1'b1;
    #10 check($sformatf("rx %b, reset released", level));
    #10 clk = 1'b1;
    #10 check($sformatf("rx %b, one clock after release", level));
    #10 clk = 1'b0;
  endtask

  initial begin
    reset_and_release(1'b0);
    reset_and_release(1'b1);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
