OTA differential loop gain, amplify phase, flip-around with its real load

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
* the OTA's own supply current, its bias input's 10 uA included
vota vdd vdd_ota 0
xota vdd_ota 0 ibias xinp xinn outp outn vcm ps psb pa pab troca_ota
vbrp xinp sump dc 0 ac 0
vbrn xinn sumn dc 0 ac 0
ibrp 0 xinp dc 0 ac 0
ibrn 0 xinn dc 0 ac 0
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
save outp outn sump sumn xinp xinn vcm ibias xota.cmb xota.ctrl i(vbrp) i(vbrn) i(vsup) i(vota)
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
let ota_supply_ua = i(vota)*1e6
print supply_ua ota_supply_ua v(ibias) v(xota.ctrl) v(xota.cmb)
print cm_error_mv

* Two injections at the OTA inputs, combined as in Middlebrook's double injection,
* so the finite input impedance of the OTA does not bias the result.
alter vbrp acmag=0.5
alter vbrn acmag=-0.5
ac dec 40 10 10g
let tv = -(v(sump) - v(sumn))/(v(xinp) - v(xinn))
let aol = (v(outp) - v(outn))/(v(xinp) - v(xinn))
alter vbrp acmag=0
alter vbrn acmag=0
alter ibrp acmag=0.5
alter ibrn acmag=-0.5
ac dec 40 10 10g
let iy = -(i(vbrp) - i(vbrn))
let ti = -iy/(iy + 1)
let tl = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let npts = length(tdb)
if tdb[0] < 0 or tdb[npts - 1] > 0
  echo "ERROR: loop gain does not cross 0 dB inside the sweep"
else
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph at=fc
  let phase_margin_deg = 180 + phc
  let unity_gain_mhz = fc/1e6
  let dc_gain_db = db(ac1.aol[0])
  print phase_margin_deg unity_gain_mhz
  * dc_gain_db is the OTA's own open-loop gain at 10 Hz, taken between its input and output pins
  print dc_gain_db
end

* NOISE
* Output noise of the amplify phase over 1 kHz to 10 GHz, referred back to the OTA
* input by the in-band closed-loop gain from the P-side input (about 1/beta), read at
* 1 MHz, above the corners of the bench's DC hold paths.
alter ibrp acmag=0
alter ibrn acmag=0
alter vbrp acmag=1
* the save list above would leave .noise with no vectors
delete all
noise v(outp, outn) vbrp dec 20 1k 10g
setplot previous
let inverse_gain = inoise_spectrum[60]/onoise_spectrum[60]
set inverse_gain = $&inverse_gain
setplot next
let input_noise_uv = 1e6*onoise_total*$inverse_gain
print input_noise_uv
.endc

.end
