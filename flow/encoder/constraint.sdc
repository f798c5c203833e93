current_design encoder

# the clock pin of a register on clk rising whose arrival is nearest the mean over those registers (the
# Gray registers' pins see the clock inverted)
proc encoder_reference_pin { clock } {
  set pins [all_registers -rise_clock $clock -clock_pins]
  set total 0.0
  foreach pin $pins {
    set total [expr { $total + [get_property $pin arrival_max_rise] }]
  }
  set mean [expr { $total / [llength $pins] }]
  set nearest [lindex $pins 0]
  foreach pin $pins {
    if { abs([get_property $pin arrival_max_rise] - $mean) < abs([get_property $nearest arrival_max_rise] - $mean) } {
      set nearest $pin
    }
  }
  return $nearest
}

set clk_period 4.0
# the power estimate runs at 200 MS/s
if { [info exists ::env(ENCODER_PERIOD_NS)] } {
  set clk_period $::env(ENCODER_PERIOD_NS)
}
set clk_port [get_ports clk]
# clk high 55 % of the period, the longest the pins allow: the Gray code crosses to the output register
# in the low phase, which is then the shortest
create_clock -name clk -period $clk_period -waveform [list 0 [expr 0.55 * $clk_period]] $clk_port

# clk carries 1 ps rms of jitter at the pin and the buffers' jitter from clkgen; tree skew is in the timing
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set data_inputs [get_ports {t[*] rst_n}]
set_driving_cell -lib_cell sg13g2_nand2_1 -pin Y $data_inputs
set_input_transition 0.05 $clk_port
set_load 0.02 [all_outputs]

# port delays count from the clock at the registers once the tree is built
set outside [list -clock clk]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
  set reference [encoder_reference_pin clk]
  lappend outside -reference_pin $reference
}

# latch lines: the latches evaluate on clk falling and the sr latches hold each sample until the next
# falling edge, which is also the Gray registers' edge, so the duty drops out of this path; they settle
# within 1.0 ns of the edge (the latch decides 0.58 ns after CLKL rises at slow), and change no earlier
# than it
set_input_delay {*}$outside -clock_fall -max 1.0 [get_ports {t[*]}]
set_input_delay {*}$outside -clock_fall -min 0.0 [get_ports {t[*]}]

# reset from a register of the host clocked by clk
set_input_delay {*}$outside -max 1.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.1 [get_ports rst_n]

# d is sampled by the host at the next clk rising edge
set_output_delay {*}$outside -max 1.0 [get_ports {d[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {d[*]}]
