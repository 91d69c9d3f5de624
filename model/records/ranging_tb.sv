// Ranging testbench: controller around the model
`timescale 1ns/1ps

module ranging_tb;

  localparam real BIT_NS = 100.0;

  logic       clock = 1'b0;
  logic       reset_n;
  logic       pulse = 1'b0;
  real        amplitude = 0.0;
  real        delay = 0.0;
  logic [3:0] tap;
  logic       locked;
  logic       q;
  real        v_int, v_cm;

  uwb_rx_model receiver (.clk(clock), .sel(tap), .pulse(pulse), .amplitude(amplitude), .delay(delay),
                         .q(q), .v_int(v_int), .v_cm(v_cm));

  // The controller's clock is the inverted bit clock, so it samples q at the fall of the bit clock
  acq controller (.clk(~clock), .rst_n(reset_n), .rx(q), .tap(tap), .locked(locked));

  // Run one bit a stimulus line: pulse sent, reset released. reset_n starts unknown, so its first
  // line gives the controller a falling edge and clears tap before the first bit.
  initial begin
    string      file;
    int         handle, sent, release_reset, bit_index, count;
    logic [3:0] tap_at_rise;
    logic       locked_at_rise, decided;
    if (!$value$plusargs("stimulus=%s", file)) $fatal(1, "ranging_tb: no +stimulus= file");
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "ranging_tb: no +amplitude=");
    if (!$value$plusargs("delay=%f", delay)) $fatal(1, "ranging_tb: no +delay=");
    handle = $fopen(file, "r");
    if (handle == 0) $fatal(1, "ranging_tb: cannot open %s", file);
    bit_index = 0;
    while (!$feof(handle)) begin
      count = $fscanf(handle, "%d %d\n", sent, release_reset);
      if (count != 2) $fatal(1, "ranging_tb: line %0d of %s is not 'pulse reset_n'", bit_index + 1, file);
      pulse = sent[0];
      reset_n = release_reset[0];

      // Take the tap and lock state that the model sees at the rising edge
      #1 clock = 1'b1;
      tap_at_rise = tap;
      locked_at_rise = locked;

      // Take the decision that the controller samples at the falling edge
      #(BIT_NS / 2 - 0.001) decided = q;
      #0.001 clock = 1'b0;
      #(BIT_NS / 2 - 1);
      $display("bit %0d tap %0d pulse %0d v_int %.6e q %0d locked %0d", bit_index, tap_at_rise, sent, v_int,
               decided, locked_at_rise);
      bit_index++;
    end
    $fclose(handle);
    $display("bits %0d", bit_index);
    $finish;
  end

endmodule
