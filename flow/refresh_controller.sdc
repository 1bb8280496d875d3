# refresh_controller constraints
create_clock -name clk -period 20.0 [get_ports clk]
set period [get_property [get_clocks clk] period]

# 5% derate on cell and net delays
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Port budgets
# The client's registers and the macro's input registers run on our clock, so each side gets 30% of
# the period. The macro's Q settles about 8 ns after the edge at ss_cold (RWL at 1.6 ns, SE 5 ns later,
# then the sense amplifier), so Q gets half the period instead.
set_input_delay -max [expr {0.3 * $period}] -clock clk [all_inputs -no_clocks]
set_input_delay -max [expr {0.5 * $period}] -clock clk [get_ports {Q[*]}]
set_input_delay -min 0.0 -clock clk [all_inputs -no_clocks]
set_output_delay -max [expr {0.3 * $period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# The macro's input window (datasheet, Ports) asks A, RE and WE to hold for 0.2 ns and D for 0.4 ns past
# the edge at its pins, so all four hold for 0.4 ns.
set_output_delay -min -0.4 -clock clk [get_ports {A[*] RE WE D[*]}]
