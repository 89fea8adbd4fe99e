// TDC readout logic

module ripple_counter #(
  parameter int WIDTH = 12
) (
  input  logic             tick,
  input  logic             clear,
  output logic [WIDTH-1:0] count,
  output logic             carry
);

  logic [WIDTH:0] bit_clock;

  assign bit_clock[0] = tick;

  // Clock each bit from the inverted bit below
  for (genvar i = 0; i < WIDTH; i++) begin : g_bit
    always_ff @(posedge bit_clock[i] or posedge clear)
      if (clear) count[i] <= 1'b0;
      else       count[i] <= ~count[i];

    // Invert each bit in a kit cell of its own, where the flow defines the bit's divided clock.
    // Synthesis would otherwise share the inverter with the bit's toggle and the readout.
`ifdef SYNTHESIS
    sg13g2_inv_1 clock_inverter (.A(count[i]), .Y(bit_clock[i+1]));
`else
    assign bit_clock[i+1] = ~count[i];
`endif
  end

  // Hold a wrap of the top bit until the next clear
  always_ff @(posedge bit_clock[WIDTH] or posedge clear)
    if (clear) carry <= 1'b0;
    else       carry <= 1'b1;

endmodule


module clock_gate (
  input  logic clock,
  input  logic enable,
  output logic gated
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 gate_cell (.CLK(clock), .GATE(enable), .GCLK(gated));
`else
  logic enable_latched;

  // Latch the enable while the clock is low
  always_latch
    if (!clock) enable_latched = enable;

  assign gated = clock & enable_latched;
`endif

endmodule


module tdc_logic #(
  parameter int D = 7
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [5:0]  fine,
  input  logic [3:0]  s_stop,
  input  logic [3:0]  s_live,
  input  logic        stop_out,
  output logic        arm,
  output logic        ready,
  output logic [17:0] code,
  output logic        valid,
  output logic        overflow
);

  localparam int CLEAR_CYCLES = 4;
  localparam int RESET_STAGES = 2;
  localparam int SETTLE_CYCLES = 2;
  localparam int CROSSING_A = 9;
  localparam int CROSSING_B = 3;
  localparam logic [17:0] FULL_CODE = 18'h3FFFF;

  typedef enum logic [2:0] {
    CLEARING,
    RELEASING,
    ARMED,
    SETTLING,
    DECODING,
    REPORTING
  } state_t;

  logic [RESET_STAGES-1:0] reset_sync;
  logic        reset_n;
  logic        waiting, readout_clock;

  state_t      state;
  logic [2:0]  wait_count;
  logic        clear;
  logic [3:0]  s_init;

  logic [11:0] count_a, count_b;
  logic        carry_a, carry_b;

  logic [1:0]  stop_sync, carry_sync;
  logic        stop_seen, carry_seen;

  logic [5:0]  fine_q;
  logic [3:0]  s_stop_q, s_final_q;
  logic [11:0] count_a_q, count_b_q;
  logic        carry_a_q, carry_b_q;

  logic [3:0]  fine_index_q;
  logic signed [15:0] lap_q;
  logic        saturate_q;

  // Ripple counters on the prescalers' upper bits
  ripple_counter #(.WIDTH(12)) counter_a (
    .tick (s_live[1]),
    .clear(clear),
    .count(count_a),
    .carry(carry_a)
  );

  ripple_counter #(.WIDTH(12)) counter_b (
    .tick (s_live[3]),
    .clear(clear),
    .count(count_b),
    .carry(carry_b)
  );

  // Synchronise the release of reset
  // rst_n comes from outside with no relation to clk. Its release is retimed so that every
  // register leaves reset on the same clk edge, and its assertion still acts at once.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[RESET_STAGES-2:0], 1'b1};

  assign reset_n = reset_sync[RESET_STAGES-1];

  // Synchronise stop and overflow
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      stop_sync  <= '0;
      carry_sync <= '0;
    end else begin
      stop_sync  <= {stop_sync[0], stop_out};
      carry_sync <= {carry_sync[0], carry_a | carry_b};
    end

  assign stop_seen  = stop_sync[1];
  assign carry_seen = carry_sync[1];

  // Decode helpers
  function automatic logic [3:0] fine_decode(input logic [5:0] polarity);
    logic [3:0] ones;
    ones = 4'(polarity[0]) + 4'(polarity[1]) + 4'(polarity[2])
         + 4'(polarity[3]) + 4'(polarity[4]) + 4'(polarity[5]);
    return polarity[0] ? 4'd5 + ones : 4'd5 - ones;
  endfunction

  function automatic logic [1:0] johnson_state(input logic q1, input logic q0);
    case ({q1, q0})
      2'b11:   return 2'd0;
      2'b10:   return 2'd1;
      2'b00:   return 2'd2;
      default: return 2'd3;
    endcase
  endfunction

  typedef struct packed {
    logic               trusted;
    logic               counted;
    logic               saturate;
    logic signed [15:0] lap;
  } count_view_t;

  // Lap count as seen by one prescaler
  function automatic count_view_t prescaler_view(
    input logic [3:0]  index,
    input int          crossing,
    input logic        q1_stop,  input logic q0_stop,
    input logic        q1_final, input logic q0_final,
    input logic        q1_init,  input logic q0_init,
    input logic [11:0] count,
    input logic        carry
  );
    count_view_t        view;
    logic [1:0]         state_stop, state_final, state_init;
    logic               wrapped;
    logic [11:0]        ripple;
    logic signed [15:0] crossings;
    logic signed [7:0]  phase, phase_mod, phase_floor;

    state_stop  = johnson_state(q1_stop, q0_stop);
    state_final = johnson_state(q1_final, q0_final);
    state_init  = johnson_state(q1_init, q0_init);

    // Undo a counter wrap that came after the stop
    wrapped = state_final < state_stop;
    ripple  = count - 12'(wrapped);
    crossings = $signed({2'b00, ripple, 2'b00})
              + $signed({14'd0, state_stop}) - $signed({14'd0, state_init});

    // Place the index against this prescaler's crossing
    phase = $signed({4'd0, index}) - 8'(D) - 8'(crossing);
    if (phase >= 0) begin
      phase_floor = 8'sd0;
      phase_mod   = phase;
    end else if (phase >= -12) begin
      phase_floor = -8'sd1;
      phase_mod   = phase + 8'sd12;
    end else begin
      phase_floor = -8'sd2;
      phase_mod   = phase + 8'sd24;
    end

    view.trusted  = phase_mod >= 2 && phase_mod <= 9;
    view.counted  = crossings != 0 || carry;
    view.lap      = crossings - 16'sd1 - 16'(phase_floor);
    view.saturate = carry && !(wrapped && count == '0);
    return view;
  endfunction

  count_view_t view_a, view_b, view_used;
  logic        before_launch;

  assign view_a = prescaler_view(fine_decode(fine_q), CROSSING_A,
                                 s_stop_q[1], s_stop_q[0], s_final_q[1], s_final_q[0],
                                 s_init[1], s_init[0], count_a_q, carry_a_q);
  assign view_b = prescaler_view(fine_decode(fine_q), CROSSING_B,
                                 s_stop_q[3], s_stop_q[2], s_final_q[3], s_final_q[2],
                                 s_init[3], s_init[2], count_b_q, carry_b_q);
  assign view_used = view_b.trusted ? view_b : view_a;

  // Read index 11 with nothing counted by prescaler B as the lap before the first
  // At the fast corner a stop with start can clock the samplers before the closer's first
  // crossing. They then read the idle ring, whose all-high code is also index 11 of the first
  // lap, and A has not counted in either case. B changes state at phase 3 + d, so it has counted
  // by index 11 of the first lap as long as d stays under 8 LSB.
  assign before_launch = fine_decode(fine_q) == 4'd11 && !view_b.counted;

  // Stop the readout's clock while the converter waits
  // In ARMED with no stop or wrap seen, every register below holds its value, so its clock is
  // gated off for the whole conversion and only the synchronisers and the counters switch.
  assign waiting = state == ARMED && !stop_seen && !carry_seen;

  clock_gate readout_gate (
    .clock (clk),
    .enable(!waiting),
    .gated (readout_clock)
  );

  // Readout sequence
  // Reset leaves wait_count part-way, so that the counters are held clear for CLEAR_CYCLES
  // after rst_n rises, the synchroniser's cycles included.
  always_ff @(posedge readout_clock or negedge reset_n)
    if (!reset_n) begin
      state        <= CLEARING;
      wait_count   <= 3'(CLEAR_CYCLES - RESET_STAGES);
      clear        <= 1'b1;
      arm          <= 1'b0;
      ready        <= 1'b0;
      valid        <= 1'b0;
      overflow     <= 1'b0;
      code         <= '0;
      s_init       <= '0;
      fine_q       <= '0;
      s_stop_q     <= '0;
      s_final_q    <= '0;
      count_a_q    <= '0;
      count_b_q    <= '0;
      carry_a_q    <= 1'b0;
      carry_b_q    <= 1'b0;
      fine_index_q <= '0;
      lap_q        <= '0;
      saturate_q   <= 1'b0;
    end else begin
      valid <= 1'b0;

      case (state)
        // Hold the counters clear while the ring comes to rest
        CLEARING: begin
          clear      <= 1'b1;
          wait_count <= wait_count + 3'd1;
          if (wait_count == 3'(CLEAR_CYCLES - 1)) begin
            s_init <= s_live;
            clear  <= 1'b0;
            state  <= RELEASING;
          end
        end

        RELEASING: begin
          arm        <= 1'b1;
          ready      <= 1'b1;
          wait_count <= '0;
          state      <= ARMED;
        end

        // Wait for a stop or a counter wrap
        ARMED: begin
          if (stop_seen) begin
            state <= SETTLING;
          end else if (carry_seen) begin
            arm        <= 1'b0;
            ready      <= 1'b0;
            valid      <= 1'b1;
            overflow   <= 1'b1;
            code       <= FULL_CODE;
            clear      <= 1'b1;
            state      <= CLEARING;
          end
        end

        // Read the frozen core once the ring and the ripple have settled
        SETTLING: begin
          wait_count <= wait_count + 3'd1;
          if (wait_count == 3'(SETTLE_CYCLES - 1)) begin
            fine_q    <= fine;
            s_stop_q  <= s_stop;
            s_final_q <= s_live;
            count_a_q <= count_a;
            count_b_q <= count_b;
            carry_a_q <= carry_a;
            carry_b_q <= carry_b;
            state     <= DECODING;
          end
        end

        DECODING: begin
          fine_index_q <= fine_decode(fine_q);
          lap_q        <= before_launch ? -16'sd1 : view_used.lap;
          saturate_q   <= view_used.saturate;
          state        <= REPORTING;
        end

        // Assemble the code and rearm
        REPORTING: begin
          if (saturate_q)
            code <= FULL_CODE;
          else if (lap_q < 0)
            code <= '0;
          else
            code <= 18'(lap_q) * 18'd12 + 18'(fine_index_q);
          overflow   <= saturate_q;
          valid      <= 1'b1;
          arm        <= 1'b0;
          ready      <= 1'b0;
          clear      <= 1'b1;
          wait_count <= '0;
          state      <= CLEARING;
        end

        default: state <= CLEARING;
      endcase
    end

endmodule
