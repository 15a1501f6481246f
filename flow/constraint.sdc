# Eurza controller constraints

current_design eurza_controller

# 8 MHz bench clock
create_clock -name clk -period 125.0 [get_ports CLK]
set_clock_uncertainty 0.2 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Derate every path by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Comparator decision
# D changes after the strobe on the falling edge and has settled, timeout
# included, 35 ns after it.
set_input_delay -clock clk -max 98.0 [get_ports D]
set_input_delay -clock clk -min 62.5 [get_ports D]

# Tester pins, held a whole frame around frame start
set_input_delay -clock clk -max 20.0 [get_ports {MODE[*] TRIM[*] RST_N}]
set_input_delay -clock clk -min 0.0 [get_ports {MODE[*] TRIM[*] RST_N}]
set_input_transition 1.0 [all_inputs]

# Selector and phase-generator controls
# The phase generator closes ENHI and ENLO at most 0.67 ns after the rising
# edge, so these outputs must not move before 1.0 ns, or the selectors catch
# the next level while still enabled. They must have settled before the
# falling edge, 62.5 ns later.
set selector_controls [get_ports {LO[*] HI[*] JOIN SAMPLE LOOP SHORT}]
set_output_delay -clock clk -max 65.0 $selector_controls
set_output_delay -clock clk -min -1.0 $selector_controls

# Tester outputs and the trim code
set tester_outputs [get_ports {CODE[*] OVER COARSE[*] FINE[*] DONE BIT BIT_VALID TRIM_Q[*]}]
set_output_delay -clock clk -max 60.0 $tester_outputs
set_output_delay -clock clk -min 0.0 $tester_outputs

set_load 0.05 [all_outputs]
