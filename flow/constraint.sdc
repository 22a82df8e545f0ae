current_design tcam_march

# MODES
# normal: match is captured at the next rising edge, 50 % duty cycle.
# at_speed: match is captured on the falling edge, 3.5 ns after the rising one.
# The flow itself builds and repairs one merged mode, at_speed with the mode
# pin left free, which holds every path of both. Sign-off timing reads this
# file once for each mode, with tcam_mode set before it.
if {![info exists ::tcam_mode]} {
  set ::tcam_mode merged
}
switch -- $::tcam_mode {
  normal   { set high_phase 2.5 }
  at_speed { set high_phase 3.5 }
  merged   { set high_phase 3.5 }
  default  { error "unknown mode $::tcam_mode" }
}

# CLOCK
# The macro's bench clock, one search or one write a cycle
create_clock -name clk -period 5.0 -waveform [list 0.0 $high_phase] [get_ports clk]

# 5% on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# MACRO INPUTS
# The macro's input latches close on a short pulse at the rising edge. They
# need se, we, addr, key, wdata and wcare 0.3 ns before the edge and held until
# 0.5 ns after it. The macro's clock is taken at the clk port, so the tree's
# latency counts against both.
set macro_inputs [get_ports {se we addr[*] key[*] wdata[*] wcare[*]}]
set_output_delay -clock clk -max 0.3 $macro_inputs
set_output_delay -clock clk -min -0.5 $macro_inputs

# MATCH
# Valid at most 3.0 ns after the edge (the search_time limit), and held for at
# least 0.5 ns after the next one
set_input_delay -clock clk -max 3.0 [get_ports {match[*]}]
set_input_delay -clock clk -min 0.5 [get_ports {match[*]}]

# RESET, MODE AND REPORTS
# 1.0 ns each is left to the chip's reset and status logic outside the block
set_input_delay -clock clk 1.0 [get_ports {rst_n at_speed}]
set_output_delay -clock clk 1.0 [get_ports {done pass fail_entry[*] fail_multiple fail_element[*] fail_bit[*]}]

# MODE PIN
# The falling-edge capture of match is used only at speed.
switch -- $::tcam_mode {
  normal {
    set_case_analysis 0 [get_ports at_speed]
    set_false_path -from [get_ports {match[*]}] -fall_to [get_clocks clk]
  }
  at_speed {
    set_case_analysis 1 [get_ports at_speed]
  }
}

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
