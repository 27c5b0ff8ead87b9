OTA common-mode loop gain, amplify phase, flip-around with its real load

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
* The second output sinks from a diode-connected PMOS like the other OTA's bias input.
xbias vdd 0 ibias ibias_b troca_bias
xlb ibias_b ibias_b vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* OTA AND LOOP BREAK
xota vdd 0 ibias xinp xinn outp outn vcm ps psb pa pab troca_ota
vbrp xinp sump dc 0
vbrn xinn sumn dc 0

* COMMON-MODE LOOP BREAK
* The break sits where the two sense capacitors meet the control node. A current
* source across a capacitor is a voltage source in series with it (value I/sC),
* so the voltage injection needs no extra node inside the block. senseff repeats
* the sense capacitors' size (9.7 um square MIM) for this corner.
.param senseff = {1e15*sw_cap_mim_ca*(9.7 + sw_cap_mim_dw*1e6)*(9.7 + sw_cap_mim_dw*1e6)}
vsenseff senseff 0 {senseff}
icmvp outp xota.ctrl dc 0 ac 0
icmvn outn xota.ctrl dc 0 ac 0
icmi 0 xota.ctrl dc 0 ac 0
* The summing nodes carry the top-plate switches' junctions, whose leakage at 125 C
* would move them through 1 TOhm, so they hold vcm through 100 MOhm (a corner near 2 kHz).
rdcp sump vcm 100meg noisy=0
rdcn sumn vcm 100meg noisy=0

* CMFB HOLD
* With the phases held the control node floats, so this source applies the switched
* CMFB's steady-state law and closes the common-mode loop at DC only. It goes through
* 100 MOhm, not 1 TOhm, because at 125 C the junction leakage of the control node's
* switches times 1 TOhm moves the node by about 0.3 V, and times 1 GOhm still by 10 mV.
* The path fades out near 10 kHz, far below either loop's crossover.
* The high-ohmic paths need gmin well below 1e-12 S, or junction gmin pulls the nodes.
.options gmin=1e-15
bcmfb cmset 0 v = v(xota.cmb) + 0.5*(v(outp) + v(outn)) - v(vcm)
rcmfb cmset xota.ctrl 100meg noisy=0

* FEEDBACK NETWORK AND LOAD
vrefp refp_s 0 1.15
vrefn refn_s 0 0.65
rrefp refp_s refp 50
rrefn refn_s refn 50
.include $ROOT/benches/ota_network.sp

* WIRE ESTIMATES
cwsump sump 0 3f
cwsumn sumn 0 3f
cwoutp outp 0 20f
cwoutn outn 0 20f

.control
save outp outn vcm ibias senseff xota.cmb xota.ctrl i(vsup)
save xnext_mdac.sel xnext_mdac.calon xnext_mdac.pol xnext_mdac.force xnext_mdac.t5 xnext_mdac.t4
save xnext_mdac.t3 xnext_mdac.t2 xnext_mdac.t1 xnext_mdac.t0
op
set held = xnext_mdac
.include $ROOT/benches/held_latches.inc
if held_code ne 32 or held_controls ne 0
  echo "ERROR: the next stage's MDAC holds trim code $&held_code with $&held_controls controls high"
  quit 1
end
let cm_error_mv = 1000*(0.5*(v(outp) + v(outn)) - v(vcm))
let supply_ua = i(vsup)*(-1e6)
let csense = v(senseff)*1e-15
print supply_ua v(xota.ctrl) v(xota.cmb) csense
print cm_error_mv

* Voltage and current injection, combined as in Middlebrook's double injection.
* The sweep starts at 100 kHz because below a few kHz the 1 GOhm hold path closes
* its own common-mode loop around the break.
alter icmvp acmag=1
alter icmvn acmag=1
ac dec 40 100k 10g
let tv = -(v(xota.ctrl) - 1/(2*pi*j(frequency)*op1.csense))/v(xota.ctrl)
alter icmvp acmag=0
alter icmvn acmag=0
alter icmi acmag=1
ac dec 40 100k 10g
let iy = 2*pi*j(frequency)*op1.csense*(v(outp) + v(outn) - 2*v(xota.ctrl))
let ti = -iy/(iy + 1)
let tl = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let npts = length(tdb)
if tdb[0] < 0 or tdb[npts - 1] > 0
  echo "ERROR: common-mode loop gain does not cross 0 dB inside the sweep"
else
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph at=fc
  let phase_margin_deg = 180 + phc
  let unity_gain_mhz = fc/1e6
  print phase_margin_deg unity_gain_mhz
end
.endc

.end
