set period 100.0

# CLOCK
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
# The comparators' SR latches are nor2_2 gates.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__nor2_2 -pin Y [get_ports {a_hi a_lo b_hi b_lo}]
set_load 0.02 [all_outputs]

# HOST PORTS
# The host launches and captures on the rising edge, and its registers and
# wiring take up to 30 % of the period. rst_n is asserted at any time, but the
# host must release it on a rising edge, so its release is timed like the other
# inputs (recovery and removal).
set host_inputs [get_ports {rst_n mode trim_load trim_in[*]}]
set host_outputs [get_ports {code[*] code_valid rnd_bit rnd_valid cal_done escape}]
set_input_delay -max [expr {0.3 * $period}] -clock clk $host_inputs
set_input_delay -min 0 -clock clk $host_inputs
set_output_delay -max [expr {0.3 * $period}] -clock clk $host_outputs
set_output_delay -min 0 -clock clk $host_outputs

# COMPARATOR INPUTS
# Stage A strobes at the rising edge and is read at the falling edge, stage B
# the other way round. The SR latches hold the old decision until the new one
# lands, so the delay counts from the strobing edge. 20 % of the period covers
# the slowest decision with room for the latch and the wires.
set_input_delay -max [expr {0.2 * $period}] -clock clk [get_ports {a_hi a_lo}]
set_input_delay -min 0 -clock clk [get_ports {a_hi a_lo}]
set_input_delay -max [expr {0.2 * $period}] -clock clk -clock_fall [get_ports {b_hi b_lo}]
set_input_delay -min 0 -clock clk -clock_fall [get_ports {b_hi b_lo}]

# STAGE CONTROLS
# A stage's control latches are open in its amplify phase (p1 for A, p2 for B)
# and close at its end, the falling edge for A and the rising edge for B. A
# control must land within a tenth of the period after the edge that opens its
# latch, so that the amplify phase settles with it, which leaves 40 % of the
# period before the closing edge. cal_pol goes to both stages.
set stage_a_controls [get_ports {sel_in cal_a cal_pol trim_a[*]}]
set stage_b_controls [get_ports {cal_b cal_pol trim_b[*]}]
set_output_delay -max [expr {0.4 * $period}] -clock clk -clock_fall $stage_a_controls
set_output_delay -min 0 -clock clk -clock_fall $stage_a_controls
set_output_delay -max [expr {0.4 * $period}] -clock clk -add_delay $stage_b_controls
set_output_delay -min 0 -clock clk -add_delay $stage_b_controls
