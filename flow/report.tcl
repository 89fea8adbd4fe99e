# Reports of the routed logic

set step $::env(REPORT_STEP)
set reports $::env(REPORT_DIR)
set spef $reports/tdc_logic.spef

proc note {file line} {
  set handle [open $file a]
  puts $handle $line
  close $handle
}

# Load one corner's library and the routed design
if {$step ne "extract"} {
  read_liberty $::env(REPORT_LIBERTY)
}
read_db $::env(REPORT_ODB)

# Check antennas and extract the wiring
if {$step eq "extract"} {
  check_antennas -verbose -report_file $reports/antennas.rpt
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $::env(RCX_RULES)
  write_spef $spef
  exit
}

read_sdc $::env(REPORT_SDC)
read_spef $spef
set_propagated_clock [all_clocks]

# Report slack and unconstrained endpoints at this corner
if {$step eq "timing"} {
  set out $reports/timing_$::env(REPORT_CORNER).rpt
  report_clock_properties > $out
  note $out "check_setup begin"
  check_setup -verbose -unconstrained_endpoints -no_clock -generated_clocks >> $out
  note $out "check_setup end"
  report_parasitic_annotation -report_unannotated >> $out
  report_worst_slack -max -digits 4 >> $out
  report_worst_slack -min -digits 4 >> $out
  report_checks -path_delay max -format full_clock_expanded -digits 4 >> $out
  report_checks -path_delay min -format full_clock_expanded -digits 4 >> $out
  exit
}

# Report power at a conversion's activity, an estimate
# From start to stop the logic waits in ARMED. clk runs at 200 MHz into the reset and stop
# synchronisers and the readout's clock gate, whose enable stays low, so the readout's registers
# get no clock edge. The counters count the ring and the core's other outputs hold still. The ticks
# and the prescalers' lower bits run at the SDC's fast-corner ring rate, the highest that the ring
# gives. Each ripple bit and its clock inverter switch once a period of their divided clock. The
# densities are set from the periods by hand, because a generated clock's period reads 0 until the
# timer has run. OpenSTA takes the rates of clk's and the ticks' own networks from their clocks,
# which the lines below restate.
if {$step eq "power"} {
  set clock_period [get_property [get_clocks clk] period]
  set tick_period [get_property [get_clocks tick_a] period]
  set_power_activity -input -density 0
  set_power_activity -input_ports rst_n -density 0 -duty 1
  set_power_activity -pins [get_property [get_clocks clk] sources] \
    -density [expr {2.0 / $clock_period}]
  set_power_activity -input_ports {s_live[0] s_live[2]} -density [expr {2.0 / $tick_period}]
  foreach counter {a b} {
    set_power_activity -pins [get_property [get_clocks tick_$counter] sources] \
      -density [expr {2.0 / $tick_period}]
    for {set bit 0} {$bit < 12} {incr bit} {
      set density [expr {1.0 / ($tick_period * 2 ** $bit)}]
      set inverter [get_cells "counter_$counter.g_bit\\\[$bit\\\].clock_inverter"]
      set bit_net [get_nets -of_objects [get_pins -of_objects $inverter -filter "direction == input"]]
      set register_output [get_pins -of_objects $bit_net -filter "direction == output"]
      set inverter_output [get_pins -of_objects $inverter -filter "direction == output"]
      set_power_activity -pins [concat $register_output $inverter_output] -density $density
    }
  }

  # Hold the readout's clock gate shut
  set gate_enable [get_pins -quiet readout_gate.gate_cell/GATE]
  if {[llength $gate_enable] != 1} {
    error "no enable pin on the readout clock gate"
  }
  set_power_activity -pins $gate_enable -density 0 -duty 0

  report_power -digits 4 > $reports/power.rpt
  report_activity_annotation -report_annotated >> $reports/power.rpt
  report_power -instances [get_cells *] -digits 4 > $reports/power_instances.rpt
  exit
}

error "unknown report step $step"
