* Phase driver. One wide device pair in place of the library's clock inverters, which
* are drawn as 40 parallel minimum devices and cost the loop benches most of their time.
.subckt troca_clockgen_driver a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=8 ad=2.1 as=2.5 pd=17.4 ps=20.6
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=48 l=0.15 nf=24 ad=7.2 as=7.6 pd=52 ps=55
.ends troca_clockgen_driver

* Predriver, the size of a clkinv_8
.subckt troca_clockgen_predriver a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.5 as=0.6 pd=4.6 ps=5.6
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 nf=6 ad=1.8 as=2.1 pd=14 ps=16
.ends troca_clockgen_predriver

.subckt troca_clockgen vdd vss clk p1 p1b p1e p1eb p2 p2b p2e p2eb

* CLOCK INPUT
xinb clk vss vss vdd vdd clkn sky130_fd_sc_hd__inv_2
xinp clkn vss vss vdd vdd clkp sky130_fd_sc_hd__inv_2

* CROSS-COUPLED NOR PAIR
* Each NOR hears the other phase's driven output, so a phase can only rise once
* the other has fallen at its 0.5 pF load, and the gap holds at any load.
xnor1 clkn p2 vss vss vdd vdd n1 sky130_fd_sc_hd__nor2_1
xnor2 clkp p1 vss vss vdd vdd n2 sky130_fd_sc_hd__nor2_1

* DELAY TO THE EARLY TAP
xd1a n1 vss vss vdd vdd e1 sky130_fd_sc_hd__clkdlybuf4s25_1
xd2a n2 vss vss vdd vdd e2 sky130_fd_sc_hd__clkdlybuf4s25_1

* DELAY TO THE LATE TAP
* This delay is the early phases' lead and must hold 0.3 ns at ff_cold.
xd1b e1 vss vss vdd vdd m1 sky130_fd_sc_hd__clkdlybuf4s50_1
xd1c m1 vss vss vdd vdd l1 sky130_fd_sc_hd__clkdlybuf4s25_1
xd2b e2 vss vss vdd vdd m2 sky130_fd_sc_hd__clkdlybuf4s50_1
xd2c m2 vss vss vdd vdd l2 sky130_fd_sc_hd__clkdlybuf4s25_1

* DRIVERS
* Two stages to each true output, three to each complement, so the complement lags
* by one predriver. Each driver is as wide as two clkinv_16, which keeps the edge
* within 0.5 ns into 0.5 pF at ss_cold.
xe1a e1 e1n vdd vss troca_clockgen_predriver
xe1b e1n p1e vdd vss troca_clockgen_driver
xe1c e1n e1p vdd vss troca_clockgen_predriver
xe1d e1p p1eb vdd vss troca_clockgen_driver

xl1a l1 l1n vdd vss troca_clockgen_predriver
xl1b l1n p1 vdd vss troca_clockgen_driver
xl1c l1n l1p vdd vss troca_clockgen_predriver
xl1d l1p p1b vdd vss troca_clockgen_driver

xe2a e2 e2n vdd vss troca_clockgen_predriver
xe2b e2n p2e vdd vss troca_clockgen_driver
xe2c e2n e2p vdd vss troca_clockgen_predriver
xe2d e2p p2eb vdd vss troca_clockgen_driver

xl2a l2 l2n vdd vss troca_clockgen_predriver
xl2b l2n p2 vdd vss troca_clockgen_driver
xl2c l2n l2p vdd vss troca_clockgen_predriver
xl2d l2p p2b vdd vss troca_clockgen_driver

.ends troca_clockgen
