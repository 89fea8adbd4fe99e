# TDC logic constraints

# Readout clock, 200 MHz
set clock_period 5.0
create_clock -name clk -period $clock_period [get_ports clk]

# Prescaler upper bits, four ring periods of 12 LSB, 1.34 ns at the fast corner
set tick_period 1.34
foreach counter {a b} port {s_live[1] s_live[3]} {
  create_clock -name tick_$counter -period $tick_period [get_ports $port]

  # Divide by 2 at the kit inverter after each counter register
  # The clock goes on the inverter, because one on the register's own output crashes the clock
  # tree builder. Each inverter's output falls on its bit's first clock edge after a clear, hence
  # -invert.
  set master tick_$counter
  set source [get_ports $port]
  for {set bit 0} {$bit < 12} {incr bit} {
    set pin [get_pins "counter_$counter.g_bit\\\[$bit\\\].clock_inverter/Y"]
    if {[llength $pin] != 1} {
      error "no clock inverter after bit $bit of counter $counter"
    }
    create_generated_clock -name ripple_$counter$bit -source $source -master_clock $master \
      -divide_by 2 -invert $pin
    set master ripple_$counter$bit
    set source $pin
  }
}

# Counters apart from the readout
set_clock_groups -asynchronous -name counters_readout \
  -group [get_clocks clk] \
  -group [get_clocks {tick_a ripple_a*}] \
  -group [get_clocks {tick_b ripple_b*}]

# Cut the readout of the counts, the carries and the ticks' start states.
# The logic reads them two clk cycles after a stop, when the ring has halted and they are static.
set_false_path -from [get_clocks {tick_* ripple_*}] -to [get_clocks clk]

# Cut the counters' clear, which the logic releases only while the ring is halted
set_false_path -from [get_clocks clk] -to [get_clocks {tick_* ripple_*}]

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Ports against clk
set io_delay [expr {0.2 * $clock_period}]
set_input_delay -clock clk -max $io_delay [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]
set_output_delay -clock clk -max $io_delay [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Cut rst_n, which is asynchronous to clk
# It reaches only the reset synchroniser, whose second register retimes the release.
set_false_path -from [get_ports rst_n]

# Budget the core's unclocked outputs as clk inputs, with no hold check
# fine, s_stop and the prescalers' lower bits are static when the logic samples them, and stop_out
# enters a two-register synchroniser, so only a setup bound applies.
set core_outputs [get_ports {fine[*] s_stop[*] s_live[0] s_live[2] stop_out}]
set_input_delay -clock clk -max $io_delay $core_outputs
set_false_path -hold -from $core_outputs

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
