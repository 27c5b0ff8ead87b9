.subckt troca_loop vdd vss clk vinp vinn refp refn vcm sel_in cal_a cal_b cal_pol
+ trim_a5 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ a_hi a_lo b_hi b_lo

xclock vdd vss clk p1 p1b p1e p1eb p2 p2b p2e p2eb troca_clockgen
xbias vdd vss ibias_a ibias_b troca_bias

* THRESHOLD LADDER
* taps at 3/8 and 5/8 of Vref, vcm -+ 62.5 mV
xladder refp refn tap3 tap5 vss troca_ladder

* STAGES
* A samples in p2 and amplifies in p1, B the reverse; each stage's loop input is the
* other's output
xsa vdd vss ibias_a vinp vinn boutp boutn aoutp aoutn refp refn vcm tap3 tap5
+ p2 p2b p2e p2eb p1 p1b sel_in cal_a cal_pol trim_a5 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0
+ a_hi a_lo troca_stage
xsb vdd vss ibias_b vcm vcm aoutp aoutn boutp boutn refp refn vcm tap3 tap5
+ p1 p1b p1e p1eb p2 p2b vss cal_b cal_pol trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ b_hi b_lo troca_stage

* WIRE ESTIMATES
cwp1 p1 vss 40f
cwp1b p1b vss 40f
cwp1e p1e vss 40f
cwp1eb p1eb vss 40f
cwp2 p2 vss 40f
cwp2b p2b vss 40f
cwp2e p2e vss 40f
cwp2eb p2eb vss 40f

.ends troca_loop
