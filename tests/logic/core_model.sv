// Behavioural converter core

`timescale 1ps/1fs

module core_model (
  input  logic       start,
  input  logic       stop,
  input  logic       arm,
  output logic [5:0] fine,
  output logic [3:0] s_stop,
  output logic [3:0] s_live,
  output logic       stop_out
);

  real lsb_ps     = 18.0;
  real delay_lsb  = 3.0;
  real halt_lsb   = 4.0;
  real path_ps    = 30.0;

  logic       run = 1'b0;
  logic       stopped = 1'b0;
  logic [5:0] phase = 6'b111111;
  logic [1:0] state_a = 2'b11;
  logic [1:0] state_b = 2'b11;
  int         laps = 0;
  int         crossings_after_stop = 0;
  real        origin_ps = 0.0;
  event       launch;

  assign s_live   = {state_b, state_a};
  assign stop_out = stopped;

  initial begin
    fine   = 6'b111111;
    s_stop = 4'b1111;
  end

  // Preset the prescalers between shots
  task automatic preset(input logic [1:0] a, input logic [1:0] b);
    state_a = a;
    state_b = b;
  endtask

  // Wait until an absolute time, never a negative delay
  task automatic wait_until(input real time_ps);
    if (time_ps > $realtime) #(time_ps - $realtime);
  endtask

  function automatic logic [1:0] johnson_next(input logic [1:0] q);
    return {q[0], ~q[1]};
  endfunction

  // Start and stop flops
  always @(posedge start)
    if (arm && !stopped && !run) begin
      run = 1'b1;
      origin_ps = $realtime + path_ps;
      -> launch;
    end

  always @(posedge stop)
    if (arm && run && !stopped) begin
      stopped = 1'b1;
      #(path_ps);
      fine   = phase;
      s_stop = s_live;
      crossings_after_stop = 0;
      #(halt_lsb * lsb_ps);
      run = 1'b0;
    end

  // Clear both flops while arm is low
  always @(negedge arm) begin
    run = 1'b0;
    stopped = 1'b0;
  end

  // Run the ring a lap at a time while run holds
  always @(launch) begin
    laps = 0;
    while (run) begin
      for (int n = 0; n < 12; n++) begin
        wait_until(origin_ps + (12 * laps + n) * lsb_ps);
        if (n < 6) phase[n] = 1'b0;
        else       phase[n - 6] = 1'b1;
        if (n == 3) begin
          state_b <= #(delay_lsb * lsb_ps) johnson_next(state_b);
          if (stopped) crossings_after_stop++;
        end
        if (n == 9) begin
          state_a <= #(delay_lsb * lsb_ps) johnson_next(state_a);
          if (stopped) crossings_after_stop++;
        end
      end
      laps++;
      wait_until(origin_ps + 12 * laps * lsb_ps);
    end
  end

endmodule
