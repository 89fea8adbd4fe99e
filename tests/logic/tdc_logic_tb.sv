// Directed test of the TDC logic

`timescale 1ps/1fs

module tdc_logic_tb;

  localparam real CLK_PERIOD_PS = 5000.0;
  localparam real FS_PER_PS = 1000.0;
  localparam logic [17:0] FULL_CODE = 18'h3FFFF;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic        stop = 1'b0;
  logic [5:0]  fine;
  logic [3:0]  s_stop, s_live;
  logic        stop_out;
  logic        arm, ready, valid, overflow;
  logic [17:0] code;

  real D_LSB;
  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;
  int valid_count = 0;
  int arm_low_cycles = 0;
  bit watching = 1'b0;
  int after_stop_seen[7];

  tdc_core_model core (
    .start   (start),
    .stop    (stop),
    .arm     (arm),
    .fine    (fine),
    .s_stop  (s_stop),
    .s_live  (s_live),
    .stop_out(stop_out)
  );

  tdc_logic dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .fine    (fine),
    .s_stop  (s_stop),
    .s_live  (s_live),
    .stop_out(stop_out),
    .arm     (arm),
    .ready   (ready),
    .code    (code),
    .valid   (valid),
    .overflow(overflow)
  );

  always #(CLK_PERIOD_PS / 2) clk = ~clk;

  // Ring timing from the model, in fs from phase 0's first crossing after start
  real crossing_time[13];
  real period;
  real lsb;
  real typical_prescaler_delay;
  real typical_halt_delay;

  function automatic real whole_fs(input real fs);
    return real'(longint'(fs));
  endfunction

  // Add up the delays of the blocks that make each crossing of one lap, falls first
  function automatic void learn_ring();
    crossing_time[0] = 0.0;
    for (int c = 1; c <= 12; c++)
      crossing_time[c] = crossing_time[c - 1]
                       + (c % 12 < 6 ? core.delay_fall[c % 6] : core.delay_rise[c % 6]);
    period = crossing_time[12];
    lsb = period / 12.0;
    typical_prescaler_delay = core.prescaler_delay;
    typical_halt_delay = core.halt_delay;
  endfunction

  // Crossing c as its fine sampler sees it, moved by the sampler's offset over the slope
  function automatic real seen_time(input int c);
    int j = c % 12;
    return (c / 12) * period + crossing_time[j]
         + (j < 6 ? core.shift_fall[j % 6] : core.shift_rise[j % 6]);
  endfunction

  // Code due for a stop this long after start, and the sampling instant's distance to the
  // nearest crossing that the samplers see. A stop close to start clocks the samplers no
  // earlier than the model's earliest sample.
  task automatic predict(input real interval, output int code, output real margin);
    real instant;
    int  first_lap;
    int  count;

    instant = interval + core.stop_delay - core.start_delay;
    if (instant < core.earliest_sample) instant = core.earliest_sample;
    first_lap = instant > period ? $rtoi(instant / period) - 1 : 0;
    count = 12 * first_lap;
    margin = period;
    for (int c = 12 * first_lap; c < 12 * (first_lap + 3); c++) begin
      if (seen_time(c) <= instant) count++;
      if (seen_time(c) - instant < margin && instant - seen_time(c) < margin)
        margin = seen_time(c) > instant ? seen_time(c) - instant : instant - seen_time(c);
    end
    code = count > 0 ? count - 1 : 0;
  endtask

  // Stop interval that puts the sampling instant at a time after phase 0's first crossing
  function automatic real interval_for(input real instant);
    return whole_fs(instant - core.stop_delay + core.start_delay);
  endfunction

  // Record a check
  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
      $display("PASS %s", what);
    end else begin
      failed++;
      $display("FAIL %s (t = %0.1f ns)", what, $realtime / 1000.0);
    end
  endtask

  // Check every output at every clock edge once reset has been applied
  always @(clk)
    if (watching && (^{arm, ready, valid, overflow, code}) === 1'bx) begin
      unknown_outputs++;
      $display("FAIL unknown output at %0.1f ns: arm %b ready %b valid %b overflow %b code %h",
               $realtime / 1000.0, arm, ready, valid, overflow, code);
    end

  // Count the edges of the gated readout clock
  int readout_edges = 0;
  always @(posedge dut.readout_clock) readout_edges++;

  // Watch the handshake on every rising edge
  logic valid_before = 1'b0;
  always @(posedge clk) begin
    if (valid === 1'b1) valid_count++;
    if (valid === 1'b1 && valid_before === 1'b1) check(1'b0, "valid lasts one cycle");
    valid_before = valid;
    if (arm !== ready) check(1'b0, "arm and ready move together");
    if (arm === 1'b0) arm_low_cycles++;
    else if (arm_low_cycles != 0) begin
      if (arm_low_cycles < 4) check(1'b0, $sformatf("arm low for %0d cycles before rearm", arm_low_cycles));
      arm_low_cycles = 0;
    end
  end

  // Pulse a converter input for one nanosecond
  task automatic pulse_start();
    start = 1'b1;
    start <= #1000.0 1'b0;
  endtask

  task automatic pulse_stop();
    stop = 1'b1;
    stop <= #1000.0 1'b0;
  endtask

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge clk);
  endtask

  // Wait for the logic to arm, then move off the clock edge
  task automatic wait_ready(input real offset_ps);
    int cycles = 0;
    while (ready !== 1'b1 && cycles < 100) begin
      @(posedge clk);
      cycles++;
    end
    if (ready !== 1'b1) check(1'b0, "logic rearms");
    #(offset_ps);
  endtask

  // Wait for valid, return 0 on a time-out
  task automatic wait_valid(input int limit, output bit seen);
    int cycles = 0;
    seen = 1'b0;
    while (!seen && cycles < limit) begin
      @(posedge clk);
      seen = valid === 1'b1;
      cycles++;
    end
  endtask

  int shot_number = 0;

  // Fire one shot with stop the given fs after start and check the code
  task automatic shot(input string label, input real requested,
                      input bit early_stop = 1'b0, input bit second_stop = 1'b0,
                      input bit late_start = 1'b0);
    real interval;
    int  expected;
    real margin;
    bit  code_ok;
    int  valids_before;
    int  limit;
    bit  seen;

    // Take a stop that would have to come before start 1 ps after it instead
    interval = requested;
    if (interval < 1000.0) begin
      $display("NOTE %s: stop %0.3f ps after start moved to 1 ps", label, interval / FS_PER_PS);
      interval = 1000.0;
    end
    predict(interval, expected, margin);
    limit = int'(interval / FS_PER_PS / CLK_PERIOD_PS) + 40;
    shot_number++;
    wait_ready(337.0 * (shot_number % 15));

    // Stop before start gives nothing
    if (early_stop) begin
      valids_before = valid_count;
      pulse_stop();
      wait_cycles(12);
      check(valid_count == valids_before && !stop_out, {label, ": early stop ignored"});
    end

    valids_before = valid_count;
    pulse_start();
    #(interval / FS_PER_PS);
    pulse_stop();

    // Later edges change nothing
    if (second_stop) begin
      #(1500.0);
      pulse_stop();
    end
    if (late_start) begin
      #(1500.0);
      pulse_start();
    end

    wait_valid(limit, seen);
    #(1.0);
    if (core.crossings_after_stop < 7) after_stop_seen[core.crossings_after_stop]++;

    // A sampling instant on a crossing to the fs may read either side of it
    code_ok = code == 18'(expected) || (margin < 1.0 && expected > 0 && code == 18'(expected - 1));
    check(seen && !overflow && code_ok && valid_count == valids_before + 1,
          $sformatf("%s: stop %0.3f ps code %0d expected %0d overflow %b after-stop crossings %0d",
                    label, interval / FS_PER_PS, code, expected, overflow, core.crossings_after_stop));
  endtask

  // Fire one shot whose samplers clock this many LSB after phase 0's first crossing
  task automatic shot_at(input string label, input real instant_lsb,
                         input bit early_stop = 1'b0, input bit second_stop = 1'b0,
                         input bit late_start = 1'b0);
    shot(label, interval_for(instant_lsb * lsb), early_stop, second_stop, late_start);
  endtask

  // Set the prescaler delay, and the halt in LSB after the sampler clock
  task automatic set_core(input real prescaler_lsb, input real halt_lsb);
    core.prescaler_delay = whole_fs(prescaler_lsb * lsb);
    core.halt_delay = core.stop_delay + whole_fs(halt_lsb * lsb);
  endtask

  task automatic set_typical();
    core.prescaler_delay = typical_prescaler_delay;
    core.halt_delay = typical_halt_delay;
  endtask

  int lap_counts[] = '{0, 1, 2, 3, 4, 5, 7, 8, 15, 16, 63, 64, 255, 256, 1023, 1024, 4095, 4096, 8191, 16000};
  int near_crossings[] = '{3, 3, 6, 6, 9, 9, 12};
  real near_sides[] = '{-0.25, 0.25, -0.25, 0.25, -0.25, 0.25, -0.25};

  initial begin : main
    bit   seen;
    int   valids_before;
    real  instant;

    // Test at the model's typical timing and at the logic's own prescaler delay
    #(1.0);
    learn_ring();
    D_LSB = dut.D;
    $display("model ring: period %0.3f ps, LSB %0.4f ps, d %0.2f LSB, stop %0.1f ps, start %0.1f ps, halt %0.1f ps",
             period / FS_PER_PS, lsb / FS_PER_PS, core.prescaler_delay / lsb,
             core.stop_delay / FS_PER_PS, core.start_delay / FS_PER_PS, core.halt_delay / FS_PER_PS);

    // Case 4a: every output known from reset on
    $display("case 4a: reset from power-up");
    rst_n <= 1'b0;
    watching = 1'b1;
    wait_cycles(3);
    rst_n = 1'b1;
    check(unknown_outputs == 0 && arm === 1'b0 && valid === 1'b0 && code === '0,
          "outputs known and idle during reset");

    // Case 1: every fine index, and both sides of the stage-3 and half-lap crossings
    $display("case 1: fine indices over lap counts at the typical timing");
    set_typical();
    foreach (lap_counts[i]) begin
      core.preset(2'(i), 2'(i + 1));
      for (int f = 0; f < 12; f++) begin
        instant = lap_counts[i] * period + (crossing_time[f] + crossing_time[f + 1]) / 2.0;
        shot($sformatf("lap %0d index %0d", lap_counts[i], f), interval_for(instant));
      end
      foreach (near_crossings[j]) begin
        instant = lap_counts[i] * period + crossing_time[near_crossings[j]] + near_sides[j] * lsb;
        shot($sformatf("lap %0d crossing %0d %+0.2f LSB", lap_counts[i], near_crossings[j], near_sides[j]),
             interval_for(instant));
      end
    end

    // Case 1b: stop with start and just after it
    $display("case 1b: stop with and just after start");
    shot("stop 1 ps after start", 1000.0);
    shot("stop a quarter LSB after start", whole_fs(lsb / 4.0));
    shot("stop one LSB after start", whole_fs(lsb));

    // Case 1c: samplers clocked before the closer's first crossing, then index 11 of lap 0
    // Move the model's earliest sample 1.6 LSB before phase 0's first crossing, as the sampler
    // clock of a stop with start comes at ff_cold. Each of B's four states is preset, so that
    // the crossings after stop also wrap counter B once.
    $display("case 1c: samplers clocked before the first crossing");
    begin
      real earliest;
      earliest = core.earliest_sample;
      core.earliest_sample = whole_fs(-1.6 * lsb);
      for (int b = 0; b < 4; b++) begin
        core.preset(2'(b + 1), 2'(b));
        shot($sformatf("stop with start, samplers 1.6 LSB early, B preset %0d", b), 1000.0);
        check(fine === 6'b111111 && code === '0,
              $sformatf("idle fine code %b read as code %0d", fine, code));
      end
      core.earliest_sample = earliest;
    end
    for (int k = 0; k < 3; k++) begin
      set_core(D_LSB - 1.75 + 1.25 * k, 4.0);
      shot($sformatf("lap 0 index 11 at d %0.2f", D_LSB - 1.75 + 1.25 * k),
           interval_for(crossing_time[11] + 0.25 * lsb));
      check(fine === 6'b111111 && code === 18'd11,
            $sformatf("first lap's index 11 read as code %0d", code));
    end
    set_typical();

    // Case 2: stop swept over one period for three prescaler delays
    $display("case 2: quarter-LSB sweep with d = D - 0.5, D, D + 0.5");
    for (int k = 0; k < 3; k++) begin
      set_core(D_LSB - 0.5 + 0.5 * k, 4.0);
      for (int q = 0; q < 48; q++) begin
        // Offset by an eighth so that no sample lands on a ring edge
        shot_at($sformatf("d %0.1f", D_LSB - 0.5 + 0.5 * k), 12.0 * 6 + 0.25 * q + 0.125);
        shot_at($sformatf("d %0.1f", D_LSB - 0.5 + 0.5 * k), 12.0 * 1023 + 0.25 * q + 0.125);
      end
    end

    // Case 2b: the same sweep at the edges of the prescaler delay window
    $display("case 2b: quarter-LSB sweep with d = D - 1.75 and D + 1.75");
    for (int k = 0; k < 2; k++) begin
      set_core(D_LSB - 1.75 + 3.5 * k, 4.0);
      for (int q = 0; q < 48; q++)
        shot_at($sformatf("d %0.2f", D_LSB - 1.75 + 3.5 * k), 12.0 * 6 + 0.25 * q + 0.125);
    end

    // Case 3a: stop before start, two stops, start after stop
    $display("case 3a: extra and misplaced edges");
    set_typical();
    shot_at("stop before start", 40.5, 1'b1, 1'b0, 1'b0);
    shot_at("two stops", 40.5, 1'b0, 1'b1, 1'b0);
    shot_at("start after stop", 40.5, 1'b0, 1'b0, 1'b1);
    shot_at("all three", 1234.75, 1'b1, 1'b1, 1'b1);

    // Case 3b: the ring runs on after stop
    $display("case 3b: crossings after stop");
    for (int h = 0; h < 7; h++) begin
      set_core(D_LSB, 0.5 + 4.0 * h);
      for (int p = 0; p < 50; p += 3) begin
        core.preset(2'(p), 2'(p >> 2));
        shot_at($sformatf("halt %0.1f LSB after the samplers", 0.5 + 4.0 * h), p + 0.5);
      end
    end
    for (int n = 0; n < 4; n++)
      check(after_stop_seen[n] > 0, $sformatf("shots with %0d crossings after stop: %0d", n, after_stop_seen[n]));

    // Case 3c: top of the range, a wrap of counter A after stop
    $display("case 3c: stop at the top of the range");
    set_core(D_LSB, 8.0);
    core.preset(2'b11, 2'b11);
    shot_at("wrap after stop", 12.0 * 16383 + 6.5);
    core.preset(2'b11, 2'b11);
    shot_at("index 11 of the last lap, counter B wrapped", 12.0 * 16383 + 11.5);

    // Case 3d: no stop, the counters overflow
    $display("case 3d: overflow without stop");
    set_typical();
    core.preset(2'b11, 2'b11);
    wait_ready(1000.0);
    valids_before = valid_count;
    begin
      int      edges_before;
      realtime started;
      edges_before = readout_edges;
      started = $realtime;
      pulse_start();
      wait_valid(int'(16400 * period / FS_PER_PS / CLK_PERIOD_PS) + 100, seen);
      #(1.0);
      check(seen && overflow === 1'b1 && code === FULL_CODE && valid_count == valids_before + 1,
            $sformatf("overflow reported, code %h overflow %b", code, overflow));
      check(readout_edges - edges_before <= 2,
            $sformatf("readout clock still while armed: %0d edges in %0d clk cycles",
                      readout_edges - edges_before, int'(($realtime - started) / CLK_PERIOD_PS)));
    end
    check(core.laps >= 16380, $sformatf("overflow after %0d laps", core.laps));
    wait_cycles(2);
    check(arm === 1'b0 && !core.run, "arm low and ring halted after overflow");
    shot_at("after overflow", 100.25);

    // Case 4b: reset during a conversion
    $display("case 4b: reset during a conversion");
    wait_ready(1000.0);
    valids_before = valid_count;
    pulse_start();
    #(50000.0);
    rst_n = 1'b0;
    #(10.0);
    check(arm === 1'b0 && ready === 1'b0 && valid === 1'b0, "reset lowers arm at once");
    wait_cycles(3);
    rst_n = 1'b1;
    wait_ready(0.0);
    check(valid_count == valids_before && !core.run, "no valid from the cut conversion");
    shot_at("after reset", 77.5);

    // Case 4c: arm comes five clk edges after a reset released between edges
    $display("case 4c: arm after reset");
    rst_n = 1'b0;
    wait_cycles(2);
    #(CLK_PERIOD_PS / 4);
    rst_n = 1'b1;
    begin
      int edges;
      edges = 0;
      while (arm !== 1'b1 && edges < 20) begin
        @(posedge clk);
        #(1.0);
        edges++;
      end
      check(edges == 5, $sformatf("arm rises %0d clk edges after reset", edges));
    end

    $display("unknown output edges: %0d", unknown_outputs);
    if (unknown_outputs != 0) failed++;
    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown_outputs);
    // Leave the verdict to the caller when it only reads the figures
    if (failed != 0 && !$test$plusargs("figures")) $fatal(1, "logic test failed");
    $finish;
  end

endmodule
