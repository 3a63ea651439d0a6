# misabref_tac at 10 MHz
current_design misabref_tac

set clk_period 100.0
create_clock -name tck -period $clk_period [get_ports tck]
set_clock_uncertainty -setup 0.2 [get_clocks tck]
set_clock_uncertainty -hold 0.05 [get_clocks tck]

# The tester changes TDI, TLD and RST_N up to 10 ns after the falling edge of TCK and
# reads TDO at the next rising edge.
set tester_inputs [get_ports {tdi tld rst_n}]
set_input_delay -clock tck -clock_fall -max 10.0 $tester_inputs
set_input_delay -clock tck -clock_fall -min 0.0 $tester_inputs
set_output_delay -clock tck -max 20.0 [all_outputs]
set_output_delay -clock tck -min 0.0 [all_outputs]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# 5 percent derate, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
