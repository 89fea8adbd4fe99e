// Probe of the real-number core alone

`timescale 1fs/1fs

module core_probe_tb;

  logic       start = 1'b0;
  logic       stop = 1'b0;
  logic       arm = 1'b0;
  logic [5:0] fine;
  logic [3:0] s_stop, s_live;
  logic       stop_out;

  tdc_core_model core (
    .start   (start),
    .stop    (stop),
    .arm     (arm),
    .fine    (fine),
    .s_stop  (s_stop),
    .s_live  (s_live),
    .stop_out(stop_out)
  );

  real stop_after;
  real start_time;
  int  falls = 0;
  real first_fall, last_fall;
  real fall3 = 0.0, rise3 = 0.0, change_a = 0.0, change_b = 0.0;

  // Time phase 0's falls and the first stage-3 crossings and prescaler changes
  always @(negedge core.phase[0])
    if (core.run) begin
      if (falls == 0) first_fall = $realtime;
      last_fall = $realtime;
      falls++;
    end

  always @(negedge core.phase[3]) if (fall3 == 0.0 && core.run) fall3 = $realtime;
  always @(posedge core.phase[3]) if (rise3 == 0.0 && core.run) rise3 = $realtime;
  always @(core.state_a) if (change_a == 0.0 && $realtime > 0) change_a = $realtime;
  always @(core.state_b) if (change_b == 0.0 && $realtime > 0) change_b = $realtime;

  initial begin
    if (!$value$plusargs("stop_after=%f", stop_after)) $fatal(1, "no +stop_after=FS given");
    #1000000 arm = 1'b1;
    #1000000 start = 1'b1;
    start_time = $realtime;
    #(stop_after) stop = 1'b1;
    #5000000;
    $display("first_crossing_fs = %0.0f", first_fall - start_time);
    $display("period_fs = %0.0f", falls > 1 ? (last_fall - first_fall) / (falls - 1) : 0.0);
    $display("fine = %b", fine);
    $display("b_delay_fs = %0.0f", change_b - fall3);
    $display("a_delay_fs = %0.0f", change_a - rise3);
    $display("halted_phases = %b", core.phase);
    $display("run = %b", core.run);
    $display("stop_out = %b", stop_out);
    $finish;
  end

endmodule
