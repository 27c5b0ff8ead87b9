.subckt troca_bias vdd vss ibias_a ibias_b

* BETA MULTIPLIER
* M2 is eight unit devices against one for M1 (K = 8). At W/L = 8 the pair runs
* near moderate inversion, where the current follows n Ut ln(K) / R. That grows
* with T and falls with R, which keeps the res_high_po and temperature corners
* within the +-35 % budget. A strong-inversion design goes as 1/(mu R^2) and
* spans about 2:1 over the same corners.
xm1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2a vp vn src vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2b vp vn src vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2c vp vn src vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2d vp vn src vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2e vp vn src vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2f vp vn src vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2g vp vn src vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2h vp vn src vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr src vss vss sky130_fd_pr__res_high_po w=1 l=23.5   $ about 8 kOhm

* PMOS MIRROR
xm3 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OUTPUT SINKS
xouta ibias_a vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoutb ibias_b vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* START-UP
* A weak long pull-up holds kick high while vn is low, so xkick pulls vp to vss
* and the mirror floods vn. Once the core runs, xsense pulls kick to vss and xkick
* turns off. The pull-up then draws under 1 uA.
xpull kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsense kick vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkick vp kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE ESTIMATES
cwvn vn vss 20f
cwvp vp vss 20f

.ends troca_bias
