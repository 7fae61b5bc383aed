current_design sram_selftest

# CLOCK
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# MACRO PINS
# The macro's interface at Va 0.7 V (2 ns setup, 1 ns hold, CEN setup equal to the wake time of at
# most 20 ns, Q valid at most 20 ns after CLK) is divided by the fivefold slow-down that stretches
# this period to the tester's 100 ns. Every pin keeps CEN's larger budget, and Q is taken one clock
# after its read. Q keeps its old word until the read's latch enable, which the macro's timing
# chain holds back by several nanoseconds at Va 0.7 V, hence its minimum of 0.5 ns.
set macro_inputs [get_ports {mem_cen mem_wen mem_a[*] mem_d[*] mem_assist_off}]
set_output_delay -max 4.0 -clock clk $macro_inputs
set_output_delay -min -0.2 -clock clk $macro_inputs
set_input_delay -max 4.0 -clock clk [get_ports {mem_q[*]}]
set_input_delay -min 0.5 -clock clk [get_ports {mem_q[*]}]

# TESTER AND FUNCTIONAL SIDE
# Registers on this clock drive these inputs, so none changes within 0.2 ns of the edge.
set outside_inputs [get_ports {rst_n test_mode start assist_off_mode func_*}]
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk $outside_inputs
set_input_delay -min 0.2 -clock clk $outside_inputs
set tester_outputs [get_ports {done pass fail_count[*]}]
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk $tester_outputs
set_output_delay -min 0.0 -clock clk $tester_outputs

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.015 [all_outputs]
