troca model: stage noise from .noise in the amplify and sampling phases

.param vcmv=0.9

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vvcm vcm_s 0 {vcmv}
rvcm vcm_s vcm 50
vrefp refp_s 0 1.15
vrefn refn_s 0 0.65
rrefp refp_s refp 50
rrefn refn_s refn 50

* AMPLIFY PHASE
vpa pa_s 0 {vdd}
rpa pa_s pa 50
vpab pab_s 0 0
rpab pab_s pab 50
vps ps_s 0 0
rps ps_s ps 50
vpsb psb_s 0 {vdd}
rpsb psb_s psb 50

* The second bias output sinks from a diode-connected PMOS like the other OTA's input.
xbias vdd 0 ibias ibias_b troca_bias
xlb ibias_b ibias_b vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

xota vdd 0 ibias xinp sumn outp outn vcm ps psb pa pab troca_ota
vnin xinp sump dc 0 ac 1   $ .noise input

* DC hold paths, silent and as in the loop-gain bench: the summing nodes through
* 100 MOhm, and the switched CMFB's steady-state law on the held control node.
rdcp sump vcm 100meg noisy=0
rdcn sumn vcm 100meg noisy=0
.options gmin=1e-15
bcmfb cmset 0 v = v(xota.cmb) + 0.5*(v(outp) + v(outn)) - v(vcm)
rcmfb cmset xota.ctrl 100meg noisy=0

.include $ROOT/benches/ota_network.sp

cwsump sump 0 3f   $ wire estimates
cwsumn sumn 0 3f
cwoutp outp 0 20f
cwoutn outn 0 20f

* SAMPLING PHASE
* A second MDAC, phases at their sampling levels and outputs at vcm as the OTA's
* reset holds them. It samples through the loop half of the mode switch, as the
* stage does in every cycle but a frame's first, and its inputs sit at vcm.
vsvcm svcm_s 0 {vcmv}
rsvcm svcm_s svcm 50
vsrefp srefp_s 0 1.15
rsrefp srefp_s srefp 50
vsrefn srefn_s 0 0.65
rsrefn srefn_s srefn 50
vsinp sinp_s 0 dc {vcmv + 0.025} ac 1
vsinn sinn_s 0 {vcmv - 0.025}
rsinp sinp_s sloopp 1k
rsinn sinn_s sloopn 1k
vson son 0 {vdd}
vsoff soff 0 0
xs vdd 0 svcm svcm sloopp sloopn sselp sseln ssump ssumn svcm svcm srefp srefn svcm
+ son soff son soff soff son soff soff soff
+ soff soff soff soff soff soff soff soff troca_mdac
cwssump ssump 0 3f   $ wire estimates
cwssumn ssumn 0 3f
cwsselp sselp 0 8f
cwsseln sseln 0 8f

* OPERATING POINT
* The direct solve fails at some corners and not at others, so gmin stepping starts
* at once and every corner takes one path. The sampling MDAC's closed latches are held
* in loop mode, no calibration and trim code 32 by the ties of ota_network.sp, as the
* next stage's are.
.options noopiter
xs_held_schematic xs.xlsel.x xs.xlcal.x xs.xlpol.x xs.xlforce.x xs.xlt5.x xs.xlt4.x
+ xs.xlt3.x xs.xlt2.x xs.xlt1.x xs.xlt0.x vdd 0 held_loop_code32
xs_held_extracted xs.xlsel_x xs.xlcal_x xs.xlpol_x xs.xlforce_x xs.xlt5_x xs.xlt4_x
+ xs.xlt3_x xs.xlt2_x xs.xlt1_x xs.xlt0_x vdd 0 held_loop_code32

* KEPT CHARGE
* Once the top-plate switch opens, the summing node keeps Cs (vsum - vbs) + Cf (vsum
* - vbf) + Cb (vsum - vbr), and the amplify phase turns exactly that charge into
* output. These sources give it in volts across Cs + Cf + Cb (300, 290.4 and 21 fF
* nominal), differential, so the .noise integral of keep is the sampled noise referred
* to the stage input. keep_next is the same for the next stage, which samples the
* amplifying OTA's outputs.
bkeep keep 0 v = (300 * (v(ssump) - v(xs.bsp)) + 290.4 * (v(ssump) - v(xs.bfp))
+ + 21 * (v(ssump) - v(xs.brp)) - 300 * (v(ssumn) - v(xs.bsn))
+ - 290.4 * (v(ssumn) - v(xs.bfn)) - 21 * (v(ssumn) - v(xs.brn))) / 611.4
bkeepnext keep_next 0 v = (300 * (v(next_sump) - v(xnext_mdac.bsp))
+ + 290.4 * (v(next_sump) - v(xnext_mdac.bfp)) + 21 * (v(next_sump) - v(xnext_mdac.brp))
+ - 300 * (v(next_sumn) - v(xnext_mdac.bsn)) - 290.4 * (v(next_sumn) - v(xnext_mdac.bfn))
+ - 21 * (v(next_sumn) - v(xnext_mdac.brn))) / 611.4
btemp kelvin 0 v = temper + 273.15

.control
set num_threads=1
op
let sampled_cs = v(xs.bsp) - v(xs.bsn)
let sampled_cf = v(xs.bfp) - v(xs.bfn)
set kelvin = $&v(kelvin)
set state_error = 0
if abs(sampled_cs - 0.05) > 1m | abs(sampled_cf - 0.05) > 1m
  echo "ERROR: Cs and Cf sample $&sampled_cs V and $&sampled_cf V, not the 0.05 V input"
  set state_error = 1
end
foreach held xs xnext_mdac
.include $ROOT/benches/held_latches.inc
  if held_code ne 32 or held_controls ne 0
    echo "ERROR: $held holds trim code $&held_code with $&held_controls controls high"
    set state_error = 1
  end
end

* SAMPLED NOISE
* 1 kHz to 100 GHz, well past the sampling network's poles, so the integral of its
* flat spectrum is complete.
noise v(keep) vsinp dec 10 1k 100g
let noise_sampled_uv = 1e6 * onoise_total
let ktc_uv = 1e6 * sqrt(2 * 1.380649e-23 * $kelvin / 611.4f)
echo "log: 2kT/C for 611.4 fF at $kelvin K is $&ktc_uv uV"
set sampled = $&noise_sampled_uv

* AMPLIFY-PHASE NOISE
* The OTA's output noise as the next stage keeps it: the next stage's kept charge,
* less that stage's own kT/C, which its noise_sampled carries. Taken at the outputs
* instead, the integral keeps growing with the upper band edge, by switch noise on
* the node capacitance that the next stage's sampling never keeps. The band starts
* at 1 kHz. Slower noise acts over a thousand conversions as a drifting offset, and
* the bench's 100 MOhm hold paths shape the loop there.
noise v(keep_next) vnin dec 10 1k 100g
let kept_uv = 1e6 * onoise_total
let noise_amplify_uv = sqrt(kept_uv^2 - $sampled^2)
echo "log: next stage keeps $&kept_uv uV in all"
set amplify = $&noise_amplify_uv

* FIGURES
let noise_sampled_uv = $sampled
let noise_amplify_uv = $amplify
let noise_input_uv = sqrt(noise_sampled_uv^2 + (noise_amplify_uv / 2)^2)
if $state_error = 0
  if noise_sampled_uv > 0 & noise_sampled_uv < 1e4
    echo "noise_sampled_uv = $&noise_sampled_uv"
  else
    echo "ERROR: sampled noise reads $&noise_sampled_uv"
  end
  if kept_uv > noise_sampled_uv & kept_uv < 1e4
    echo "noise_amplify_uv = $&noise_amplify_uv"
    echo "noise_input_uv = $&noise_input_uv"
  else
    echo "ERROR: next stage keeps $&kept_uv uV, sampled noise $&noise_sampled_uv uV"
  end
end
.endc

.end
