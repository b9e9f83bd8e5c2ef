current_design bessel_ctrl

set clk_period 125.0
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]

# Derate both ways, so that setup and hold are each judged 5% against us
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set_driving_cell -lib_cell sg13g2_buf_4 [get_ports {clk en rst_n}]
set_load 0.01 [all_outputs]

# en and rst_n are asynchronous to clk. This budget only keeps them from showing as
# unconstrained inputs, because their paths are false below.
set_input_delay [expr {$clk_period * $io_fraction}] -clock clk [get_ports {en rst_n}]

# The outputs feed the level shifters and the analog switches, which act on them without
# a clock. A fifth of the period covers the shifters and wires, so each output settles
# well inside the cycle in which it was launched.
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]

# en and rst_n reach only the clock gate's GATE pin and every flop's asynchronous reset.
# Both are false paths. A late gate opening costs a cycle, and on release every flop but
# the synchroniser's first stage already holds its reset value at D, so a metastable
# release settles without a wrong state. The synchroniser resolves the first stage.
set_false_path -from [get_ports {en rst_n}]
