# sar_logic: 2 MHz bit clock, comparator and CDAC driver interface, host pins
current_design sar_logic

# bit clock, 1 ns edges from the host
create_clock -name clk -period 500 [get_ports clk]
set_input_transition 1.0 [get_ports clk]
# Hold keeps a small uncertainty, because the tree's skew is timed and jitter does not
# move one edge against itself.
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Ripple frame counter: bit 0 on the root clock behind the root gate, each further bit clocked
# by the Q_N of the bit below, which drives that clock pin only. Each is a generated clock of
# half the rate of the one before. The source is the clk port: with the register's own clock
# pin behind the root gate as the source, OpenSTA did not return from propagating the clocks.
create_generated_clock -name frame_1 -source [get_ports clk] -divide_by 2 [get_pins {count_flop.kit_flop/Q_N}]
foreach stage {1 2 3} {
    create_generated_clock -name frame_[expr {$stage + 1}] -source [get_ports clk] \
        -divide_by [expr {2 << $stage}] [get_pins "ripple\\\[$stage\\\].stage.kit_flop/Q_N"]
}

# 5% derate on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Host pins, launched by host registers on the rising edge. PD also reaches the falling-edge
# register of sample, so the host keeps 200 ns and leaves 50 ns before that edge.
set host_inputs [get_ports {rst_n start pd msb_first}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $host_inputs
set_input_delay -clock clk -max 200 $host_inputs
set_input_delay -clock clk -min 0 $host_inputs

# Comparator decision: it fires on the falling edge and is settled 150 ns later at ss_cold.
# Its output NOR holds the result until the next firing edge. nor2_1 is the nearest kit cell.
set_driving_cell -lib_cell sky130_fd_sc_hd__nor2_1 -pin Y [get_ports decision]
set_input_delay -clock clk -clock_fall -max 150 [get_ports decision]
set_input_delay -clock clk -clock_fall -min 0 [get_ports decision]

# CDAC lines, comp_en and vcm_fast feed kit gates of the analog part (inv_1 and buf_1 on
# dac[15:0], one of them on the rest, 2.2 fF each at ss) with about 10 fF of route.
# The bottom plates need 150 ns to settle before the falling edge that fires the comparator,
# and the lines must stay put while it decides, 150 ns after that edge.
set analog_lines [get_ports {dac[*] comp_en vcm_fast}]
set_load 0.015 $analog_lines
set_output_delay -clock clk -clock_fall -max 150 $analog_lines
set_output_delay -clock clk -clock_fall -min -150 $analog_lines

# Sample leaves a falling-edge register for the bootstrapped switches (buf_1), which must be
# open before the bottom plates move on the next rising edge. 150 ns are kept for them.
set_load 0.015 [get_ports sample]
set_output_delay -clock clk -max 150 [get_ports sample]
set_output_delay -clock clk -min 0 [get_ports sample]

# result pins, read by host registers on the rising edge; the host keeps half the period
set result_pins [get_ports {code[*] valid cycles[*]}]
set_load 0.020 $result_pins
set_output_delay -clock clk -max 250 $result_pins
set_output_delay -clock clk -min 0 $result_pins
