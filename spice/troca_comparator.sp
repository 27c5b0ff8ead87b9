.subckt troca_comparator vdd vss strobe inp inn thp thn hi hib

* CLOCKED TAIL
* A narrow, long tail stretches the integration to near 1 ns. The pairs' channel
* charge, drawn at the strobe edge through the 1 kOhm signal source, then
* averages out before the latch commits. A fast tail decided during the kick and
* read 10 mV of systematic offset.
xtail tail strobe vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.75 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SIGNAL AND THRESHOLD PAIRS
* Both pairs share the drains, so the latch compares (inp - inn) against (thp - thn).
* The pairs are lvt because the sum only tracks the difference of the two pairs
* in strong inversion. With standard devices at ss_cold they sit near weak
* inversion and the larger gate of the four wins, whatever the difference.
* 3 x 0.5 um keeps each gate near 13 fF and the kick small.
xinp dp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.870 as=0.870 pd=6.580 ps=6.580
xinn dn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.870 as=0.870 pd=6.580 ps=6.580
xthn dp thn tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.870 as=0.870 pd=6.580 ps=6.580
xthp dn thp tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.870 as=0.870 pd=6.580 ps=6.580

* CROSS-COUPLED LATCH
xlnp op on dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnn on op dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpp op on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpn on op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET
* The pair drains are reset as well as the outputs, so no charge is left from the
* last decision.
xrop op strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xron on strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrdp dp strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrdn dn strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT INVERTERS
* op and on drive equal inverters, not the SR latch, because a NAND input's load
* depends on the held state and gave some 12 mV of hysteresis.
xinvp op vss vss vdd vdd sp sky130_fd_sc_hd__inv_1
xinvn on vss vss vdd vdd sn sky130_fd_sc_hd__inv_1

* SR LATCH
* sp rises for a high decision. Both inputs sit low while strobe is low, so the
* latch holds.
xsrhib sp hi vss vss vdd vdd hib sky130_fd_sc_hd__nor2_2
xsrhi sn hib vss vss vdd vdd hi sky130_fd_sc_hd__nor2_2

* THRESHOLD RESERVOIRS
* The pair's channel charge at each strobe edge would pull a 50 kOhm ladder tap
* by some 300 mV and squeeze the threshold difference. A local 240 fF MIM cap on
* each threshold pin absorbs it. The ladder sees no DC load.
xcthp thp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcthn thn vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* WIRE ESTIMATES
cwop op vss 1f
cwon on vss 1f

.ends troca_comparator
