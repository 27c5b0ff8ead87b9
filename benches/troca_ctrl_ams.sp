.subckt troca_ctrl_ams vdd vss clk rst_n mode trim_load trim_in0 trim_in1 trim_in2 trim_in3
+ trim_in4 trim_in5 trim_in6 trim_in7 trim_in8 trim_in9 trim_in10 trim_in11 a_hi a_lo b_hi b_lo
+ sel_in cal_a cal_b cal_pol trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5 trim_b0 trim_b1
+ trim_b2 trim_b3 trim_b4 trim_b5 code0 code1 code2 code3 code4 code5 code6 code7 code8
+ code_valid rnd_bit rnd_valid cal_done escape
+ in_delay=10p clock_to_out=300p out_edge=100p

* INPUT BRIDGES
* Fixed 0.9 V threshold at every corner, so a 1.62 V or 1.98 V swing is read the same way.
.model troca_ctrl_in adc_bridge in_low=0.9 in_high=0.9 rise_delay={in_delay} fall_delay={in_delay}
ain [clk rst_n mode trim_load trim_in11 trim_in10 trim_in9 trim_in8 trim_in7 trim_in6 trim_in5
+ trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 a_hi a_lo b_hi b_lo] [d_clk d_rst_n d_mode
+ d_trim_load d_trim_in11 d_trim_in10 d_trim_in9 d_trim_in8 d_trim_in7 d_trim_in6 d_trim_in5
+ d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0 d_a_hi d_a_lo d_b_hi d_b_lo]
+ troca_ctrl_in

* CONTROLLER
* The Icarus image is built from the RTL and its single-vector wrapper under build/.
.model troca_ctrl_vvp d_cosim simulation="ivlng" delay={clock_to_out} sim_args=["$ROOT/build/troca_ctrl_cosim.vvp"]
actrl [d_clk d_rst_n d_mode d_trim_load d_trim_in11 d_trim_in10 d_trim_in9 d_trim_in8 d_trim_in7
+ d_trim_in6 d_trim_in5 d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0 d_a_hi d_a_lo
+ d_b_hi d_b_lo] [d_sel_in d_cal_a d_cal_b d_cal_pol d_trim_a5 d_trim_a4 d_trim_a3 d_trim_a2
+ d_trim_a1 d_trim_a0 d_trim_b5 d_trim_b4 d_trim_b3 d_trim_b2 d_trim_b1 d_trim_b0 d_code8
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_code_valid d_rnd_bit
+ d_rnd_valid d_cal_done d_escape] troca_ctrl_vvp

* OUTPUT BRIDGES
.model troca_ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={out_edge} t_fall={out_edge}
aout [d_sel_in d_cal_a d_cal_b d_cal_pol d_trim_a5 d_trim_a4 d_trim_a3 d_trim_a2 d_trim_a1
+ d_trim_a0 d_trim_b5 d_trim_b4 d_trim_b3 d_trim_b2 d_trim_b1 d_trim_b0 d_code8 d_code7 d_code6
+ d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_code_valid d_rnd_bit d_rnd_valid d_cal_done
+ d_escape] [sel_in_drive cal_a_drive cal_b_drive cal_pol_drive trim_a5_drive trim_a4_drive
+ trim_a3_drive trim_a2_drive trim_a1_drive trim_a0_drive trim_b5_drive trim_b4_drive
+ trim_b3_drive trim_b2_drive trim_b1_drive trim_b0_drive code8 code7 code6 code5 code4 code3
+ code2 code1 code0 code_valid rnd_bit rnd_valid cal_done escape] troca_ctrl_out

* DRIVERS TO THE ANALOG BLOCKS
xbuf_sel_in sel_in_drive vss vss vdd vdd sel_in sky130_fd_sc_hd__buf_2
xbuf_cal_a cal_a_drive vss vss vdd vdd cal_a sky130_fd_sc_hd__buf_2
xbuf_cal_b cal_b_drive vss vss vdd vdd cal_b sky130_fd_sc_hd__buf_2
xbuf_cal_pol cal_pol_drive vss vss vdd vdd cal_pol sky130_fd_sc_hd__buf_2
xbuf_trim_a0 trim_a0_drive vss vss vdd vdd trim_a0 sky130_fd_sc_hd__buf_2
xbuf_trim_a1 trim_a1_drive vss vss vdd vdd trim_a1 sky130_fd_sc_hd__buf_2
xbuf_trim_a2 trim_a2_drive vss vss vdd vdd trim_a2 sky130_fd_sc_hd__buf_2
xbuf_trim_a3 trim_a3_drive vss vss vdd vdd trim_a3 sky130_fd_sc_hd__buf_2
xbuf_trim_a4 trim_a4_drive vss vss vdd vdd trim_a4 sky130_fd_sc_hd__buf_2
xbuf_trim_a5 trim_a5_drive vss vss vdd vdd trim_a5 sky130_fd_sc_hd__buf_2
xbuf_trim_b0 trim_b0_drive vss vss vdd vdd trim_b0 sky130_fd_sc_hd__buf_2
xbuf_trim_b1 trim_b1_drive vss vss vdd vdd trim_b1 sky130_fd_sc_hd__buf_2
xbuf_trim_b2 trim_b2_drive vss vss vdd vdd trim_b2 sky130_fd_sc_hd__buf_2
xbuf_trim_b3 trim_b3_drive vss vss vdd vdd trim_b3 sky130_fd_sc_hd__buf_2
xbuf_trim_b4 trim_b4_drive vss vss vdd vdd trim_b4 sky130_fd_sc_hd__buf_2
xbuf_trim_b5 trim_b5_drive vss vss vdd vdd trim_b5 sky130_fd_sc_hd__buf_2

.ends troca_ctrl_ams
