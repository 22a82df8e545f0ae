current_design tcam_march

# CLOCK
# The macro's bench clock, one search or one write a cycle
create_clock -name clk -period 5.0 [get_ports clk]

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

# RESET AND REPORTS
# 1.0 ns each is left to the chip's reset and status logic outside the block
set_input_delay -clock clk 1.0 [get_ports rst_n]
set_output_delay -clock clk 1.0 [get_ports {done pass fail_entry[*]}]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
