# Phase generator constraints

# The 1 MHz sampling clock is virtual, and the clk port is timed as data
# that rises at 0 and falls at 500 ns. Every node of the design is a latch
# built from gates, so a clock propagated from the port would turn all of
# them into clock pins and leave no data to check.
create_clock -name clk -period 1000
set_input_delay -rise 0 -clock clk [get_ports clk]
set_input_delay -fall 500 -clock clk [get_ports clk]
set_input_delay 0 -clock clk [get_ports rst_n]

# drive the inputs like the benches (1 ns edges, 0.6 ns from 20 to 80 %)
set_input_transition 0.6 [get_ports {clk rst_n}]

# load each output with a level-shifter input (8.4 fF at tt) and about 70 um of route
set_load 0.020 [get_ports {a b}]

# A changes on the rising edge and B on the falling edge. Each must settle
# 33 ns before the next edge, which leaves the level shifter its 3 ns and the
# switch network its 30 ns to order the switches.
set_output_delay -max 33 -clock clk -clock_fall [get_ports a]
set_output_delay -min 0 -clock clk -clock_fall [get_ports a]
set_output_delay -max 33 -clock clk [get_ports b]
set_output_delay -min 0 -clock clk [get_ports b]

# derate every cell and net delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# A gate that opens a latch when its clock input rises releases the latch
# again when it falls, and that rising output never changes the latch.
set_false_path -rise_through [get_pins {u_a_set/Y u_a_reset/Y u_b_set/Y u_b_reset/Y u_run_set/Y u_master_set/Y}]

# Releasing rst_n changes nothing until the synchroniser takes it, and run
# rises only while b is low, so neither edge moves a latch directly.
set_false_path -rise_from [get_ports rst_n]
set_false_path -rise_through [get_pins u_b_n/C]

# rst_n is asynchronous. Its assertion must reach the switch gates within
# 50 ns, a tenth of a sub-phase, of which the outside takes the 33 ns above.
set_max_delay 50 -from [get_ports rst_n] -to [get_ports {a b}]
set_false_path -hold -from [get_ports rst_n]
