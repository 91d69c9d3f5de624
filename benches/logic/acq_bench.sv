// Controller bench around the receiver model
`timescale 1ns/1ps

module acq_bench;

  localparam real BIT_NS = 100.0;
  localparam real RISE_NS = 6.0;
  localparam real HIGH_NS = 50.0;
  localparam real AMPLITUDE = 0.03;
  localparam int LOCK_PULSES = 32;
  localparam int GIVE_UP_PULSES = 64;
  localparam int PAYLOAD_ZEROS = 48;
  localparam int SHORT_PAYLOAD = 8;

  // Receiver in the loop
  logic       bit_clock = 1'b0;
  logic       rst_n = 1'b0;
  logic       pulse = 1'b0;
  real        delay = 0.0;
  real        amplitude = AMPLITUDE;
  logic [3:0] tap;
  logic       locked;
  logic       q;
  real        v_int, v_cm;

  // The controller samples q at the fall of the bit clock, as behind the receiver's inverter
  wire controller_clock = ~bit_clock;

  uwb_rx_model receiver (.clk(bit_clock), .sel(tap), .pulse(pulse), .amplitude(amplitude), .delay(delay),
                         .q(q), .v_int(v_int), .v_cm(v_cm));

  acq controller (.clk(controller_clock), .rst_n(rst_n), .rx(q), .tap(tap), .locked(locked));

  // Second model that finds the aligned tap on its own clock while the loop is idle
  logic       probe_clock = 1'b0;
  logic [3:0] probe_tap = 4'd0;
  real        probe_delay = 0.0;
  logic       probe_q;
  real        probe_v_int, probe_v_cm;

  uwb_rx_model probe (.clk(probe_clock), .sel(probe_tap), .pulse(1'b1), .amplitude(amplitude), .delay(probe_delay),
                      .q(probe_q), .v_int(probe_v_int), .v_cm(probe_v_cm));

  int failures = 0;
  int cases = 0;
  int case_errors = 0;
  int noise = 0;

  // Aligned tap and detecting run of the last sweep
  real swept_delay = -1.0;
  int  aligned, first_one, last_one;

  // Trajectory of the last acquisition, one entry a preamble bit
  int   trace_tap [2 * GIVE_UP_PULSES];
  logic trace_one [2 * GIVE_UP_PULSES];
  int   trace_length;

  // Run one bit of the probe at a tap
  task automatic probe_bit(input int tap_index, input real at_delay, output real level, output logic decision);
    probe_tap = tap_index[3:0];
    probe_delay = at_delay;
    #RISE_NS probe_clock = 1'b1;
    #HIGH_NS probe_clock = 1'b0;
    #(BIT_NS - RISE_NS - HIGH_NS);
    level = probe_v_int;
    decision = probe_q;
  endtask

  // Sweep the 16 taps once at a delay
  task automatic sweep(input real at_delay);
    real  level, best;
    logic decision;
    if (noise == 0 && at_delay == swept_delay) return;
    best = -1.0;
    aligned = -1;
    first_one = -1;
    last_one = -1;
    for (int index = 0; index < 16; index++) begin
      probe_bit(index, at_delay, level, decision);
      if (level > best) begin
        best = level;
        aligned = index;
      end
      if (decision === 1'b1) begin
        if (first_one < 0) first_one = index;
        last_one = index;
      end
    end
    swept_delay = at_delay;
  endtask

  // Find the delay at which one tap sees its largest output, to 10 ps
  task automatic delay_for_tap(input int tap_index, output real found);
    real  level, best, centre;
    logic decision;
    best = -1.0;
    found = 0.0;
    for (int step = 0; step <= 50; step++) begin
      probe_bit(tap_index, step * 100.0e-12, level, decision);
      if (level > best) begin
        best = level;
        found = step * 100.0e-12;
      end
    end
    centre = found;
    for (int step = -10; step <= 10; step++) begin
      probe_bit(tap_index, centre + step * 10.0e-12, level, decision);
      if (level > best) begin
        best = level;
        found = centre + step * 10.0e-12;
      end
    end
  endtask

  // Run one bit of the loop; cut asserts reset while the bit clock is high
  task automatic loop_bit(input logic sent, input logic cut, output int used, output logic decision);
    pulse = sent;
    #RISE_NS bit_clock = 1'b1;
    used = $isunknown(tap) ? -1 : int'(tap);
    if (cut) begin
      #(HIGH_NS / 2) rst_n = 1'b0;
      #(HIGH_NS / 2);
    end else begin
      #HIGH_NS;
    end
    decision = q;
    bit_clock = 1'b0;
    #(BIT_NS - RISE_NS - HIGH_NS);
  endtask

  // Count a mismatch of the current case and say what it was
  function automatic void miss(input string what);
    case_errors++;
    $display("  miss: %s", what);
  endfunction

  // Print the preamble taps and decisions of the last acquisition
  function automatic void print_trace();
    string taps, ones;
    taps = "";
    ones = "";
    for (int index = 0; index < trace_length; index++) begin
      taps = {taps, $sformatf(" %2d", trace_tap[index])};
      ones = {ones, $sformatf(" %2d", trace_one[index])};
    end
    $display("  trace tap     %s", taps);
    $display("  trace decision%s", ones);
  endfunction

  // Hold reset for two bits with no pulse and check both outputs meanwhile
  task automatic hold_reset(input logic sent);
    int   used;
    logic decision;
    rst_n = 1'b0;
    repeat (2) begin
      loop_bit(sent, 1'b0, used, decision);
      if (tap !== 4'd0 || locked !== 1'b0) miss($sformatf("tap %b locked %b during reset", tap, locked));
    end
    rst_n = 1'b1;
  endtask

  // Run the preamble until lock; missing and cut count preamble bits from its start, -1 for none
  task automatic acquire(input int missing, input int cut, output int pulses);
    int   used;
    logic decision;
    pulses = 0;
    trace_length = 0;
    while (locked !== 1'b1 && pulses < GIVE_UP_PULSES) begin
      loop_bit(trace_length != missing, trace_length == cut, used, decision);
      trace_tap[trace_length] = used;
      trace_one[trace_length] = decision;
      trace_length++;
      pulses++;

      // Count again from a reset inside the preamble, which goes on meanwhile
      if (trace_length - 1 == cut) begin
        if (tap !== 4'd0 || locked !== 1'b0) miss($sformatf("tap %b locked %b after reset", tap, locked));
        hold_reset(1'b1);
        pulses = 0;
        if (tap !== 4'd0) miss($sformatf("tap %b after release, not 0", tap));
      end
    end
  endtask

  // Check the lock against the aligned tap, then the payload of zeros
  task automatic judge(input int pulses, input int payload, output int locked_tap);
    int   used;
    logic decision;
    locked_tap = $isunknown(tap) ? -1 : int'(tap);
    if (locked !== 1'b1) begin
      miss($sformatf("no lock after %0d pulses", pulses));
      return;
    end
    if (pulses > LOCK_PULSES) miss($sformatf("locked after %0d pulses", pulses));
    if (locked_tap < 0 || locked_tap > aligned + 1 || locked_tap < aligned - 1)
      miss($sformatf("locked at tap %0d, aligned tap %0d", locked_tap, aligned));
    for (int index = 0; index < payload; index++) begin
      loop_bit(1'b0, 1'b0, used, decision);
      if (tap !== locked_tap[3:0] || locked !== 1'b1)
        miss($sformatf("payload bit %0d: tap %b locked %b", index, tap, locked));
    end
  endtask

  // Sweep a delay and check that the case tests what it names
  task automatic sweep_case(input real at_delay, input int lowest, input int highest);
    sweep(at_delay);
    if (first_one < 0) miss("no tap detects the pulse");
    if (aligned < lowest || aligned > highest)
      miss($sformatf("aligned tap %0d is outside %0d..%0d, so the case does not test what it names", aligned, lowest, highest));

    // A case aimed at either end of the line also needs its run to reach that end
    if (highest == 15 && last_one != 15) miss("the run stops short of tap 15");
    if (lowest == 0 && first_one != 0) miss("the run starts above tap 0");
  endtask

  // Reset the loop at a delay, then step with no pulse to the start tap
  task automatic reset_to(input real at_delay, input int start, output bit reached);
    int   used, idle;
    logic decision;
    delay = at_delay;
    hold_reset(1'b0);
    idle = 0;
    while (tap !== start[3:0] && idle < 16) begin
      loop_bit(1'b0, 1'b0, used, decision);
      idle++;
    end
    reached = (tap === start[3:0]);
    if (!reached) miss($sformatf("tap %b never reached the start tap", tap));
  endtask

  // One case from reset: sweep, reset, idle to the start tap, preamble, lock, payload
  task automatic run_case(input string label, input real at_delay, input int start, input int missing,
                          input int cut, input int payload, input int lowest, input int highest,
                          output int pulses);
    int    locked_tap;
    bit    reached;
    string detail;
    case_errors = 0;
    pulses = -1;
    locked_tap = -1;
    cases++;

    // Reset, then lock from the start tap
    sweep_case(at_delay, lowest, highest);
    reset_to(at_delay, start, reached);
    if (reached) begin
      acquire(missing, cut, pulses);
      judge(pulses, payload, locked_tap);
    end

    detail = "";
    if (missing >= 0) detail = $sformatf(", no pulse in bit %0d", missing);
    if (cut >= 0) detail = $sformatf(", reset in bit %0d", cut);
    $display("case %s: start %0d, delay %.3f ns, aligned tap %0d, run %0d..%0d%s: tap %0d after %0d pulses, %s",
             label, start, at_delay * 1e9, aligned, first_one, last_one, detail, locked_tap, pulses,
             case_errors == 0 ? "pass" : "FAIL");
    if (case_errors != 0 || noise != 0) print_trace();
    failures += case_errors;
  endtask

  // Lock, reset after lock, and lock again from tap 0
  task automatic relock_case(input string label, input real at_delay, input int start, input int lowest,
                             input int highest);
    int   used, pulses, locked_tap;
    logic decision;
    bit   reached;
    case_errors = 0;
    locked_tap = -1;
    pulses = -1;
    cases++;
    sweep_case(at_delay, lowest, highest);
    reset_to(at_delay, start, reached);
    if (!reached) begin
      $display("case %s: start %0d, delay %.3f ns, FAIL", label, start, at_delay * 1e9);
      failures += case_errors;
      return;
    end
    acquire(-1, -1, pulses);
    judge(pulses, SHORT_PAYLOAD, locked_tap);
    $display("case %s: first lock at tap %0d after %0d pulses", label, locked_tap, pulses);

    // Reset in the middle of a bit after lock, with the preamble sent again
    loop_bit(1'b1, 1'b1, used, decision);
    if (tap !== 4'd0 || locked !== 1'b0) miss($sformatf("tap %b locked %b after reset", tap, locked));
    hold_reset(1'b1);
    acquire(-1, -1, pulses);
    if (trace_tap[0] != 0) miss($sformatf("first bit after reset at tap %0d, not 0", trace_tap[0]));
    judge(pulses, SHORT_PAYLOAD, locked_tap);

    $display("case %s: start %0d, delay %.3f ns, aligned tap %0d, run %0d..%0d, reset after lock: tap %0d after %0d pulses, %s",
             label, start, at_delay * 1e9, aligned, first_one, last_one, locked_tap, pulses,
             case_errors == 0 ? "pass" : "FAIL");
    if (case_errors != 0) print_trace();
    failures += case_errors;
  endtask

  // Delay at which one edge tap of the run sits at the latch threshold, by bisection on its decision
  task automatic threshold_delay(input int tap_index, input real one_at, input real zero_at, output real found);
    real  level;
    logic decision;
    for (int step = 0; step < 12; step++) begin
      found = 0.5 * (one_at + zero_at);
      probe_bit(tap_index, found, level, decision);
      if (decision === 1'b1) one_at = found;
      else zero_at = found;
    end
    found = 0.5 * (one_at + zero_at);
  endtask

  initial begin
    real middle, delay_2, delay_14, delay_15, edge_delay;
    int  pulses, reference, top_of_run;

    if (!$value$plusargs("noise=%d", noise)) noise = 0;

    // Bench delays: the centre of the line, and taps near both ends
    delay_for_tap(8, middle);
    delay_for_tap(2, delay_2);
    delay_for_tap(14, delay_14);
    delay_for_tap(15, delay_15);
    $display("delays for taps 8, 2, 14 and 15: %.3f %.3f %.3f %.3f ns", middle * 1e9, delay_2 * 1e9, delay_14 * 1e9,
             delay_15 * 1e9);

    if (noise == 0) begin

      // Preamble from every tap, then a long payload of zeros
      for (int start = 0; start < 16; start++) run_case("a", middle, start, -1, -1, PAYLOAD_ZEROS, 7, 9, pulses);

      // Runs cut by the end of the line
      for (int start = 0; start < 16; start++) run_case("b14", delay_14, start, -1, -1, SHORT_PAYLOAD, 14, 15, pulses);
      for (int start = 0; start < 16; start++) run_case("b15", delay_15, start, -1, -1, SHORT_PAYLOAD, 14, 15, pulses);

      // Runs cut by the start of the line, where the descent has no zero below the run
      for (int start = 0; start < 16; start++) run_case("d", delay_2, start, -1, -1, SHORT_PAYLOAD, 0, 3, pulses);

      // One missing pulse at each preamble bit up to the lock, from tap 0 and from inside the run
      run_case("c", middle, 0, -1, -1, 0, 7, 9, reference);
      for (int index = 0; index < reference; index++) run_case("c", middle, 0, index, -1, SHORT_PAYLOAD, 7, 9, pulses);
      top_of_run = last_one - 1;
      run_case("c", middle, top_of_run, -1, -1, 0, 7, 9, reference);
      for (int index = 0; index < reference; index++)
        run_case("c", middle, top_of_run, index, -1, SHORT_PAYLOAD, 7, 9, pulses);

      // Reset inside the preamble, then after lock
      run_case("e", middle, 0, -1, -1, 0, 7, 9, reference);
      for (int index = 1; index < reference; index += 3) run_case("e", middle, 0, -1, index, SHORT_PAYLOAD, 7, 9, pulses);
      relock_case("e", middle, 0, 7, 9);
      relock_case("e", delay_15, 12, 14, 15);

    end else begin

      // A run edge at the threshold, where noise makes the edge tap flicker from bit to bit
      sweep(middle);
      threshold_delay(last_one + 1, middle + delay_15 - delay_14, middle, edge_delay);
      for (int start = 0; start < 16; start += 5) run_case("noise", edge_delay, start, -1, -1, SHORT_PAYLOAD, 7, 9, pulses);
      sweep(middle);
      threshold_delay(first_one, middle, middle + delay_15 - delay_14, edge_delay);
      for (int start = 0; start < 16; start += 5) run_case("noise", edge_delay, start, -1, -1, SHORT_PAYLOAD, 7, 9, pulses);

    end

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
