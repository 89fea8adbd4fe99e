// Real-number converter core

`timescale 1fs/1fs

module tdc_core_model (
  input  logic       start,
  input  logic       stop,
  input  logic       arm,
  output logic [5:0] fine,
  output logic [3:0] s_stop,
  output logic [3:0] s_live,
  output logic       stop_out
);

  // Keep every time in whole fs, the module's unit, so that a crossing lands exactly where its
  // delays add up and a testbench can predict it. The converter's period drift over a shot and
  // its change from shot to shot (about 0.006 % and 0.001 % at tt) are left out, so every lap
  // takes the same time.
  localparam real SECOND = 1e15;

  // The fine samplers look at their phases this much late, so that an offset can move a
  // crossing either way. It must exceed every offset over its slope.
  localparam real SAMPLER_GUARD = 50000.0;

  tdc_params parameters ();
  real delay_rise[6], delay_fall[6];
  real slope_rise[6], slope_fall[6];
  real sampler_offset[6];
  real shift_rise[6], shift_fall[6];
  real prescaler_delay, start_delay, stop_delay, halt_delay;

  logic       launched = 1'b0;
  logic       stopped = 1'b0;
  logic       run = 1'b0;
  wire  [5:0] phase;
  wire  [5:0] seen;
  logic [1:0] state_a = 2'b11;
  logic [1:0] state_b = 2'b11;

  real start_time;
  real latch_time;
  real sample_time;
  real earliest_sample;
  int  laps = 0;
  int  crossings_after_stop = 0;

  function automatic real whole_fs(input real seconds);
    return real'(longint'(seconds * SECOND));
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Move each fine sampler's crossings by its offset over the phase's slope
  function automatic void set_sampler_offset(input int k, input real volts);
    sampler_offset[k] = volts;
    shift_rise[k] = whole_fs(volts / slope_rise[k]);
    shift_fall[k] = whole_fs(volts / slope_fall[k]);
    if (magnitude(shift_rise[k]) >= SAMPLER_GUARD || magnitude(shift_fall[k]) >= SAMPLER_GUARD)
      $fatal(1, "sampler %0d: offset %g V moves its crossings by more than the guard", k, volts);
  endfunction

  // Preset the prescalers between shots
  task automatic preset(input logic [1:0] a, input logic [1:0] b);
    state_a = a;
    state_b = b;
  endtask

  function automatic logic [1:0] johnson_next(input logic [1:0] q);
    return {q[0], ~q[1]};
  endfunction

  // Read the parameter file
  initial begin
    string path;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "no parameter file given (+params=FILE)");
    parameters.read(path);
    for (int k = 0; k < 6; k++) begin
      delay_rise[k] = whole_fs(parameters.delay_rise[k]);
      delay_fall[k] = whole_fs(parameters.delay_fall[k]);
      slope_rise[k] = parameters.slope_rise[k];
      slope_fall[k] = parameters.slope_fall[k];
      set_sampler_offset(k, parameters.sampler_offset[k]);
    end
    prescaler_delay = whole_fs(parameters.prescaler_delay);
    start_delay     = whole_fs(parameters.start_delay);
    stop_delay      = whole_fs(parameters.stop_delay);
    halt_delay      = whole_fs(parameters.halt_delay);
    if (start_delay < delay_fall[0])
      $fatal(1, "%s: start_delay is shorter than the closer's falling delay", path);
    earliest_sample = real'(longint'(delay_fall[1] / 2.0));
    fine   = 6'b111111;
    s_stop = 4'b1111;
  end

  // Closer: phase 0 is high unless run and phase 5 are both high
  real closer_rise, closer_fall;
  assign closer_rise = delay_rise[0];
  assign closer_fall = delay_fall[0];
  assign #(closer_rise, closer_fall) phase[0] = !(run && phase[5]);

  // Stages: phase K follows phase K-1
  for (genvar k = 1; k < 6; k++) begin : g_stage
    real rise, fall;
    assign rise = delay_rise[k];
    assign fall = delay_fall[k];
    assign #(rise, fall) phase[k] = phase[k - 1];
  end

  // Start: run rises so that the closer's first fall comes start_delay after start. The closer's
  // delay from run is taken as its falling delay from phase 5.
  always @(posedge start)
    if (arm && !launched) begin
      launched = 1'b1;
      start_time = $realtime;
      laps = 0;
      crossings_after_stop = 0;
      #(start_delay - delay_fall[0]);
      if (launched) run = 1'b1;
    end

  // Stop: the first stop after start sets the stop latch. The latch also waits for launch, so a
  // stop with start or just after it sets the latch on launch rather than on its own edge. The
  // file has no delay for that path, so such a stop clocks the samplers in the middle of the
  // ring's first bin, where the close_stop bench reads code 0 for these stops, and halts the
  // ring as much later.
  always @(posedge stop)
    if (arm && launched && !stopped) begin
      latch_time = $realtime;
      if (latch_time < start_time + start_delay + earliest_sample - stop_delay)
        latch_time = start_time + start_delay + earliest_sample - stop_delay;
      sample_time = latch_time + stop_delay;
      stopped = 1'b1;
    end

  assign stop_out = stopped;

  // Clear the control while disarmed, which also switches run off
  always @(negedge arm) begin
    launched = 1'b0;
    stopped = 1'b0;
    run = 1'b0;
  end

  // Halt: run switches off halt_delay after the stop latch sets, and the closer then holds
  // phase 0 high
  always @(posedge stopped) begin
    #(latch_time + halt_delay - $realtime);
    if (stopped) run = 1'b0;
  end

  // Samplers: the prescaler states at the clock edge, the fine phases through their shifted views
  for (genvar k = 0; k < 6; k++) begin : g_sampler
    real rise, fall;
    assign rise = SAMPLER_GUARD + shift_rise[k];
    assign fall = SAMPLER_GUARD + shift_fall[k];
    assign #(rise, fall) seen[k] = phase[k];
  end

  always @(posedge stopped) begin
    #(sample_time - $realtime);
    s_stop = s_live;
    #(SAMPLER_GUARD);
    fine = seen;
  end

  // Prescalers: Johnson counters, A on rising and B on falling stage-3 crossings, each a state on
  // d after its crossing. The ring settles to its idle levels at time zero, which is no crossing.
  always @(posedge phase[3])
    if ($realtime > 0) state_a <= #(prescaler_delay) johnson_next(state_a);

  always @(negedge phase[3])
    if ($realtime > 0) state_b <= #(prescaler_delay) johnson_next(state_b);

  assign s_live = {state_b, state_a};

  // Count laps and the stage-3 crossings after the sampler clock
  always @(negedge phase[0])
    if (launched) laps++;

  always @(phase[3])
    if (stopped && $realtime > sample_time) crossings_after_stop++;

endmodule
