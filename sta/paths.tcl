# LIBRARY AND DESIGN
read_liberty $liberty_file
read_verilog $verilog_file
link_design $top

set time_scale [sta::unit_scale time]
set cap_scale [sta::unit_scale capacitance]
puts "UNIT time $time_scale"

# CONSTRAINTS
# The clock is propagated so that every CLK pin sees the port's input transition, and a gated
# clock carries the CLK to GCLK delay. An ideal clock would reach the flops with a zero slew.
set clock_period [expr {$period / $time_scale}]
create_clock -name clk -period $clock_period -waveform [list 0 [expr {$clock_period / 2}]] [get_ports $clock_port]
set_propagated_clock [all_clocks]
set_input_transition [expr {$clock_slew / $time_scale}] [get_ports $clock_port]
set_input_transition [expr {$data_slew / $time_scale}] [get_ports $data_ports]
set_input_delay 0 -clock clk [get_ports $data_ports]
set_output_delay 0 -clock clk [get_ports $output_ports]

# RESET_B is held high as in the SPICE run after its initial clear. This also disables the
# RESET_B to Q arcs, so every arrival comes from the clock. The other ports are the latch
# enable and the clock-gate enable, held where the SPICE run holds them.
foreach {port value} $case_values {
  set_case_analysis $value [get_ports $port]
}

foreach {net cap} $net_loads {
  set_load [expr {$cap / $cap_scale}] [get_nets $net]
}
foreach {port cap} $port_loads {
  set_load -pin_load [expr {$cap / $cap_scale}] [get_ports $port]
}

# ARRIVALS
foreach {endpoint launch} $endpoints {
  set object [get_pins -quiet $endpoint]
  if {[llength $object] == 0} {
    set object [get_ports $endpoint]
  }
  foreach edge {rise fall} {
    report_checks -${edge}_to $object -path_delay max -unconstrained -fields {slew cap input_pins} -digits 5 \
      -format full_clock_expanded
    set ends [find_timing_paths -${edge}_to $object -path_delay max -unconstrained]
    if {[llength $ends] != 1} {
      puts "MISSING $endpoint $edge"
      continue
    }
    set last [lindex [get_property $ends points] end]
    set origin [get_full_name [get_property $ends startpoint]]
    # A path launched by no clock has a NULL start clock, which get_name refuses.
    set start_clock [get_property $ends startpoint_clock]
    set clock [expr {$start_clock eq "NULL" ? "none" : [get_name $start_clock]}]
    puts "ARRIVAL $endpoint $edge [get_property $last arrival] $origin $clock"
  }
}

# CLOCK PINS
# A clock pin's arrival counts from time zero, so a fall includes the half period.
foreach pin $clock_endpoints {
  foreach edge {rise fall} {
    puts "CLOCK_ARRIVAL $pin $edge [get_property [get_pins $pin] arrival_max_$edge]"
  }
}
foreach pin $clock_pins {
  puts "CLOCK_SLEW $pin rise [get_property [get_pins $pin] slew_max_rise]"
}
puts "END"
