OTA open-loop DC gain, amplify phase, flip-around with its real load

.param vcmv=0.9

* SUPPLY, REFERENCES, HELD PHASES
vsup vdd 0 {vdd}
vvcm vcm_s 0 {vcmv}
rvcm vcm_s vcm 50
vpa pa_s 0 {vdd}
rpa pa_s pa 50
vpab pab_s 0 0
rpab pab_s pab 50
vps ps_s 0 0
rps ps_s ps 50
vpsb psb_s 0 {vdd}
rpsb psb_s psb 50

* BIAS
* An ideal 10 uA sink stands in for troca_bias, so this row depends on the OTA alone.
ibias ibias 0 10u

* OTA AND LOOP BREAK
xota vdd 0 ibias xinp xinn outp outn vcm ps psb pa pab troca_ota
vbrp xinp sump dc 0 ac 0.5
vbrn xinn sumn dc 0 ac -0.5
rdcp sump vcm 1T noisy=0
rdcn sumn vcm 1T noisy=0

* CMFB HOLD
* The held phases leave the control node floating, so this source applies the switched
* CMFB's steady-state law through 1 GOhm and closes the common-mode loop at DC only.
.options gmin=1e-15
bcmfb cmset 0 v = v(xota.cmb) + 0.5*(v(outp) + v(outn)) - v(vcm)
rcmfb cmset xota.ctrl 1G noisy=0

* FEEDBACK AND SAMPLING CAPACITORS, P SIDE
xcf1p sump bfp sky130_fd_pr__cap_mim_m3_1 w=8.37 l=8.37
xcf2p sump bfp sky130_fd_pr__cap_mim_m3_1 w=8.37 l=8.37
xcftp sump bfp sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2.03
xfnp bfp pa outn 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfpp bfp pab outn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcs1p sump bsp sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcs2p sump bsp sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xdnp bsp pa vcm 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdpp bsp pab vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* FEEDBACK AND SAMPLING CAPACITORS, N SIDE
xcf1n sumn bfn sky130_fd_pr__cap_mim_m3_1 w=8.37 l=8.37
xcf2n sumn bfn sky130_fd_pr__cap_mim_m3_1 w=8.37 l=8.37
xcftn sumn bfn sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2.03
xfnn bfn pa outp 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfpn bfn pab outp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcs1n sumn bsn sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcs2n sumn bsn sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xdnn bsn pa vcm 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdpn bsn pab vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* NEXT STAGE SAMPLING, P OUTPUT
xlsnp outp pa lbp 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlspp outp pab lbp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlc1p lbp ltp sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xlc2p lbp ltp sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xlc3p lbp ltp sky130_fd_pr__cap_mim_m3_1 w=8.37 l=8.37
xlc4p lbp ltp sky130_fd_pr__cap_mim_m3_1 w=8.37 l=8.37
xlctp lbp ltp sky130_fd_pr__cap_mim_m3_1 w=6.37 l=6.37
xltnp ltp pa vcm 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xltpp ltp pab vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlk1p 0 outp 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlk2p 0 outp 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.6 ad=0.435 as=0.435 pd=3.58 ps=3.58

* NEXT STAGE SAMPLING, N OUTPUT
xlsnn outn pa lbn 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlspn outn pab lbn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlc1n lbn ltn sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xlc2n lbn ltn sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xlc3n lbn ltn sky130_fd_pr__cap_mim_m3_1 w=8.37 l=8.37
xlc4n lbn ltn sky130_fd_pr__cap_mim_m3_1 w=8.37 l=8.37
xlctn lbn ltn sky130_fd_pr__cap_mim_m3_1 w=6.37 l=6.37
xltnn ltn pa vcm 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xltpn ltn pab vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlk1n 0 outn 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlk2n 0 outn 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.6 ad=0.435 as=0.435 pd=3.58 ps=3.58

.control
set num_threads=1
save outp outn xinp xinn vcm
op
let cm_error_mv = 1000*(0.5*(v(outp) + v(outn)) - v(vcm))
print cm_error_mv
ac dec 10 10 1k
let aol = (v(outp) - v(outn))/(v(xinp) - v(xinn))
let dc_gain_db = db(aol[0])
print dc_gain_db
.endc

.end
