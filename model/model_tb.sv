// Model stimulus bench
`timescale 1ns/1ps

module model_tb;

  localparam real BIT_NS = 100.0;

  logic       clk = 1'b0;
  logic [3:0] sel = 4'd0;
  logic       pulse = 1'b0;
  real        amplitude = 0.0;
  real        delay = 0.0;
  logic       q;
  real        v_int, v_cm;

  uwb_rx_model dut (.clk(clk), .sel(sel), .pulse(pulse), .amplitude(amplitude), .delay(delay),
                    .q(q), .v_int(v_int), .v_cm(v_cm));

  // Run one bit a stimulus line: tap, pulse sent, EMF peak to peak (V), pulse centre after clk (s)
  initial begin
    string file;
    int    handle, tap, sent, bit_index, count;
    real   vpp, centre;
    if (!$value$plusargs("stimulus=%s", file)) $fatal(1, "model_tb: no +stimulus= file");
    handle = $fopen(file, "r");
    if (handle == 0) $fatal(1, "model_tb: cannot open %s", file);
    bit_index = 0;
    while (!$feof(handle)) begin
      count = $fscanf(handle, "%d %d %f %f\n", tap, sent, vpp, centre);
      if (count != 4) $fatal(1, "model_tb: line %0d of %s is not 'tap pulse vpp delay'", bit_index + 1, file);
      sel = tap[3:0];
      pulse = sent[0];
      amplitude = vpp;
      delay = centre;
      #1 clk = 1'b1;
      #(BIT_NS / 2) clk = 1'b0;
      #(BIT_NS / 2 - 1);
      $display("bit %0d tap %0d pulse %0d v_int %.6e v_cm %.6e q %0d", bit_index, tap, sent, v_int, v_cm, q);
      bit_index++;
    end
    $fclose(handle);
    $display("bits %0d", bit_index);
    $finish;
  end

endmodule
