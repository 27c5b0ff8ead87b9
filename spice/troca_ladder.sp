.subckt troca_ladder refp refn tap3 tap5 vss

* 8 x 31 kOhm of res_high_po across refp and refn, 210 kOhm at low res. Its 2 uA through
* the 50 Ohm reference sources moves the on-chip Vref by 0.04 %, which the trim formula
* reads back anyway.
xr0 refn l1 vss sky130_fd_pr__res_high_po w=0.35 l=30
xr1 l1 l2 vss sky130_fd_pr__res_high_po w=0.35 l=30
xr2 l2 tap3 vss sky130_fd_pr__res_high_po w=0.35 l=30
xr3 tap3 l4 vss sky130_fd_pr__res_high_po w=0.35 l=30
xr4 l4 tap5 vss sky130_fd_pr__res_high_po w=0.35 l=30
xr5 tap5 l6 vss sky130_fd_pr__res_high_po w=0.35 l=30
xr6 l6 l7 vss sky130_fd_pr__res_high_po w=0.35 l=30
xr7 l7 refp vss sky130_fd_pr__res_high_po w=0.35 l=30

* WIRE ESTIMATES
cwtap3 tap3 vss 10f
cwtap5 tap5 vss 10f

.ends troca_ladder
