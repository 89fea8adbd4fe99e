// INL sweep of the real-number core through the logic

`timescale 1ps/1fs

module tdc_sweep_tb;

  localparam real CLK_PERIOD_PS = 5000.0;
  localparam real FULL_SCALE_PS = 41000.0;
  localparam real COARSE_STEP_PS = 500.0;
  localparam int  WINDOW_PERIODS = 2;
  localparam int  SCAN_STEPS_PER_LSB = 4;
  localparam int  BISECTIONS = 6;
  localparam int  WINDOWS = 3;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic        stop = 1'b0;
  logic [5:0]  fine;
  logic [3:0]  s_stop, s_live;
  logic        stop_out;
  logic        arm, ready, valid, overflow;
  logic [17:0] code;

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

  string out_dir;
  int    samples;
  real   sigma;
  int    seed;
  int    file;
  int    shots = 0;
  real   lsb_ps;
  real   nominal_offset[6];
  real   window_start_ps[WINDOWS] = '{100.0, 20000.0, 40300.0};

  // Time phase 0's falls while the ring runs
  int  falls = 0;
  real first_fall, last_fall;
  always @(negedge core.phase[0])
    if (core.run) begin
      if (falls == 0) first_fall = $realtime;
      last_fall = $realtime;
      falls++;
    end

  // Fire one shot and return its code; a missing code or an overflow stops the run
  task automatic shot(input real interval_ps, output int result);
    int cycles;

    cycles = 0;
    while (ready !== 1'b1 && cycles < 100) begin
      @(posedge clk);
      cycles++;
    end
    if (ready !== 1'b1) $fatal(1, "the logic did not rearm");
    #(337.0 * (shots % 15));
    shots++;

    start = 1'b1;
    start <= #1000.0 1'b0;
    #(interval_ps);
    stop = 1'b1;
    stop <= #1000.0 1'b0;

    cycles = 0;
    while (valid !== 1'b1 && cycles < int'(interval_ps / CLK_PERIOD_PS) + 40) begin
      @(posedge clk);
      cycles++;
    end
    if (valid !== 1'b1) $fatal(1, "no code for a stop %0.3f ps after start", interval_ps);
    if (overflow !== 1'b0) $fatal(1, "overflow for a stop %0.3f ps after start", interval_ps);
    result = code;
  endtask

  task automatic record(input string kind, input real interval_ps);
    int result;

    shot(interval_ps, result);
    $fdisplay(file, "%s %0.3f %0d", kind, interval_ps, result);
  endtask

  // Step through two ring periods, then bisect every code step to a 256th of an LSB
  task automatic window(input string kind, input real from_ps);
    int  count;
    real intervals[];
    int  codes[];
    real low, high, middle;
    int  low_code, middle_code;

    count = WINDOW_PERIODS * 12 * SCAN_STEPS_PER_LSB + 1;
    intervals = new[count];
    codes = new[count];
    for (int n = 0; n < count; n++) begin
      intervals[n] = from_ps + n * lsb_ps / SCAN_STEPS_PER_LSB;
      shot(intervals[n], middle_code);
      codes[n] = middle_code;
      $fdisplay(file, "%s %0.3f %0d", kind, intervals[n], codes[n]);
    end

    for (int n = 1; n < count; n++)
      if (codes[n] != codes[n - 1]) begin
        low = intervals[n - 1];
        high = intervals[n];
        low_code = codes[n - 1];
        for (int b = 0; b < BISECTIONS; b++) begin
          middle = (low + high) / 2.0;
          shot(middle, middle_code);
          $fdisplay(file, "%s %0.3f %0d", kind, middle, middle_code);
          if (middle_code == low_code) low = middle;
          else high = middle;
        end
      end
  endtask

  // One sweep: fine windows at three places and coarse points over full scale
  task automatic sweep(input string name);
    string path;

    path = {out_dir, "/", name, ".txt"};
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "%s: cannot write", path);
    $fdisplay(file, "# kind interval_ps code, sampler offsets in mV:%s", offsets_text());
    for (int w = 0; w < WINDOWS; w++)
      window($sformatf("fine%0d", w + 1), window_start_ps[w]);
    for (int n = 1; n * COARSE_STEP_PS <= FULL_SCALE_PS; n++)
      record("coarse", n * COARSE_STEP_PS);
    $fclose(file);
    $display("%s: %0d shots so far", name, shots);
  endtask

  function automatic string offsets_text();
    string text = "";
    for (int k = 0; k < 6; k++) text = {text, $sformatf(" %+0.2f", core.sampler_offset[k] * 1e3)};
    return text;
  endfunction

  initial begin : main
    int result;

    if (!$value$plusargs("out=%s", out_dir)) $fatal(1, "no output folder given (+out=DIR)");
    if (!$value$plusargs("samples=%d", samples)) $fatal(1, "no sample count given (+samples=N)");
    if (!$value$plusargs("sigma=%f", sigma)) $fatal(1, "no offset sigma given (+sigma=V)");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "no seed given (+seed=N)");

    // Reset the logic and let the ring settle
    rst_n <= 1'b0;
    #(15000.0);
    rst_n = 1'b1;

    // Time the ring over a full-scale shot
    falls = 0;
    shot(FULL_SCALE_PS, result);
    if (falls < 10) $fatal(1, "the ring made only %0d laps in a full-scale shot", falls);
    lsb_ps = (last_fall - first_fall) / (falls - 1) / 12.0;
    $display("model_lsb_ps = %0.4f", lsb_ps);

    // Sweep the file's circuit, then the mismatch samples
    for (int k = 0; k < 6; k++) nominal_offset[k] = core.sampler_offset[k];
    sweep("sweep_nominal");
    for (int s = 1; s <= samples; s++) begin
      for (int k = 0; k < 6; k++)
        core.set_sampler_offset(k, nominal_offset[k] + sigma * $dist_normal(seed, 0, 1000000) / 1.0e6);
      sweep($sformatf("sweep_sample_%02d", s));
    end
    $finish;
  end

endmodule
