// Directed test of the TDC logic

`timescale 1ps/1fs

module tdc_logic_tb;

  localparam real CLK_PERIOD_PS = 5000.0;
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

  core_model core (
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

  // Fire one shot with stop P LSB after start and check the code
  task automatic shot(input string label, input real phase_lsb,
                      input bit early_stop = 1'b0, input bit second_stop = 1'b0,
                      input bit late_start = 1'b0);
    int  expected;
    int  valids_before;
    int  limit;
    bit  seen;
    real interval_ps;

    expected = int'($floor(phase_lsb));
    interval_ps = phase_lsb * core.lsb_ps;
    limit = int'(interval_ps / CLK_PERIOD_PS) + 40;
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
    #(interval_ps);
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
    check(seen && !overflow && code == 18'(expected) && valid_count == valids_before + 1,
          $sformatf("%s: P %0.3f code %0d expected %0d overflow %b after-stop crossings %0d",
                    label, phase_lsb, code, expected, overflow, core.crossings_after_stop));
  endtask

  // Keep the stand-in's timing for the next shots
  task automatic set_core(input real delay_lsb, input real halt_lsb);
    core.delay_lsb = delay_lsb;
    core.halt_lsb = halt_lsb;
  endtask

  int lap_counts[] = '{0, 1, 2, 3, 4, 5, 7, 8, 15, 16, 63, 64, 255, 256, 1023, 1024, 4095, 4096, 8191, 16000};
  real near_crossings[] = '{2.75, 3.25, 5.75, 6.25, 8.75, 9.25, 11.75};

  initial begin : main
    bit   seen;
    int   valids_before;
    real  phase_lsb;

    // Test at the logic's own prescaler delay
    D_LSB = dut.D;

    // Case 4a: every output known from reset on
    $display("case 4a: reset from power-up");
    rst_n <= 1'b0;
    watching = 1'b1;
    wait_cycles(3);
    rst_n = 1'b1;
    check(unknown_outputs == 0 && arm === 1'b0 && valid === 1'b0 && code === '0,
          "outputs known and idle during reset");

    // Case 1: every fine index around each stage-3 crossing
    $display("case 1: fine indices over lap counts");
    set_core(D_LSB, 4.0);
    foreach (lap_counts[i]) begin
      core.preset(2'(i), 2'(i + 1));
      for (int f = 0; f < 12; f++)
        shot($sformatf("lap %0d index %0d", lap_counts[i], f), 12.0 * lap_counts[i] + f + 0.5);
      foreach (near_crossings[j])
        shot($sformatf("lap %0d near crossing", lap_counts[i]), 12.0 * lap_counts[i] + near_crossings[j]);
    end

    // Case 2: stop swept over one period for three prescaler delays
    $display("case 2: quarter-LSB sweep with d = D - 0.5, D, D + 0.5");
    for (int k = 0; k < 3; k++) begin
      set_core(D_LSB - 0.5 + 0.5 * k, 4.0);
      for (int q = 0; q < 48; q++) begin
        // Offset by an eighth so that no sample lands exactly on a ring edge
        phase_lsb = 12.0 * 6 + 0.25 * q + 0.125;
        shot($sformatf("d %0.1f", core.delay_lsb), phase_lsb);
        phase_lsb = 12.0 * 1023 + 0.25 * q + 0.125;
        shot($sformatf("d %0.1f", core.delay_lsb), phase_lsb);
      end
    end

    // Case 2b: the same sweep at the edges of the prescaler delay window
    $display("case 2b: quarter-LSB sweep with d = D - 1.75 and D + 1.75");
    for (int k = 0; k < 2; k++) begin
      set_core(D_LSB - 1.75 + 3.5 * k, 4.0);
      for (int q = 0; q < 48; q++)
        shot($sformatf("d %0.2f", core.delay_lsb), 12.0 * 6 + 0.25 * q + 0.125);
    end

    // Case 3a: stop before start, two stops, start after stop
    $display("case 3a: extra and misplaced edges");
    set_core(D_LSB, 4.0);
    shot("stop before start", 40.5, 1'b1, 1'b0, 1'b0);
    shot("two stops", 40.5, 1'b0, 1'b1, 1'b0);
    shot("start after stop", 40.5, 1'b0, 1'b0, 1'b1);
    shot("all three", 1234.75, 1'b1, 1'b1, 1'b1);

    // Case 3b: the ring runs on after stop
    $display("case 3b: crossings after stop");
    for (int h = 0; h < 7; h++) begin
      set_core(D_LSB, 0.5 + 4.0 * h);
      for (int p = 0; p < 50; p += 3) begin
        core.preset(2'(p), 2'(p >> 2));
        shot($sformatf("halt %0.1f", core.halt_lsb), p + 0.5);
      end
    end
    for (int n = 0; n < 4; n++)
      check(after_stop_seen[n] > 0, $sformatf("shots with %0d crossings after stop: %0d", n, after_stop_seen[n]));

    // Case 3c: top of the range, a wrap of counter A after stop
    $display("case 3c: stop at the top of the range");
    set_core(D_LSB, 8.0);
    core.preset(2'b11, 2'b11);
    shot("wrap after stop", 12.0 * 16383 + 6.5);

    // Case 3d: no stop, the counters overflow
    $display("case 3d: overflow without stop");
    set_core(D_LSB, 4.0);
    core.preset(2'b11, 2'b11);
    wait_ready(1000.0);
    valids_before = valid_count;
    begin
      int      edges_before;
      realtime started;
      edges_before = readout_edges;
      started = $realtime;
      pulse_start();
      wait_valid(1000, seen);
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
    shot("after overflow", 100.25);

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
    shot("after reset", 77.5);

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
