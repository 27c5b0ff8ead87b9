TROCA stage bench: trim search and gain after trim

.include $ROOT/spice/troca_stage.sp
.include $ROOT/spice/troca_loop.sp

* Stage A samples the input every cycle and is loaded by stage B, whose output goes
* only to A's idle loop input, so B's settling here is that of a light load. Each
* amplification gives out = G in - D VD + offset, and a least-squares fit over six
* cycles gives G and VD of each stage at one trim code. After four cycles of warm-up the
* fits take cycles 4 to 9 at code_search and 12 to 17 at the code found from it.
* Cycle c starts at the rising edge at (c + 1) period.
.param period=100n code_search=32
.csparam code_search={code_search}
.include $ROOT/benches/fixture.sp

* KLU solves the loop about twice as fast as the default sparse solver.
.options klu

* INPUT
* Half the differential input, set at the start of A's sampling phase. The pattern of
* seven cycles repeats, so each segment's fit sees both decisions in both stages, and
* decisions of 0 over at least 150 mV, which holds G apart from VD. B's residues reach
* 0.2 V, 75 mV beyond its thresholds, so a comparator offset over 75 mV leaves B's fits
* without spread, and the run is void (loop notes).
.func mid(c) {(c + 1.5)*period}
vinc inc 0 0.9
vinh inp_source inc pwl(0 0 {mid(2)} 0 {mid(2)+1n} 0.05 {mid(3)} 0.05 {mid(3)+1n} -0.05
+ {mid(4)} -0.05 {mid(4)+1n} 0.1 {mid(5)} 0.1 {mid(5)+1n} -0.1 {mid(6)} -0.1 {mid(6)+1n} 0.025
+ {mid(7)} 0.025 {mid(7)+1n} -0.025 {mid(8)} -0.025 {mid(8)+1n} 0 {mid(9)} 0) r={mid(2)}
vinl inc inn_source pwl(0 0 {mid(2)} 0 {mid(2)+1n} 0.05 {mid(3)} 0.05 {mid(3)+1n} -0.05
+ {mid(4)} -0.05 {mid(4)+1n} 0.1 {mid(5)} 0.1 {mid(5)+1n} -0.1 {mid(6)} -0.1 {mid(6)+1n} 0.025
+ {mid(7)} 0.025 {mid(7)+1n} -0.025 {mid(8)} -0.025 {mid(8)+1n} 0 {mid(9)} 0) r={mid(2)}
rinp inp_source vinp 1k
rinn inn_source vinn 1k

* CONTROLS
vsel sel_source 0 {vdd}
vcala cal_a_source 0 0
vcalb cal_b_source 0 0
vpol cal_pol_source 0 0

* TRIM WORD
* Each bit is code_search's bit up to the second half of cycle 10 from a PWL source, in
* series with the found code's bit from a DC source that .control sets while the
* transient is stopped just after. Only B's latches are open then, and B's cycle 10 and
* A's cycle 11 are not fitted.
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
.param code_change={11.55*period}
vts0 trim_source0 tf0 pwl(0 {vdd*bit(code_search,0)} {code_change} {vdd*bit(code_search,0)}
+ {code_change+0.5n} 0)
vtf0 tf0 0 dc 0
vts1 trim_source1 tf1 pwl(0 {vdd*bit(code_search,1)} {code_change} {vdd*bit(code_search,1)}
+ {code_change+0.5n} 0)
vtf1 tf1 0 dc 0
vts2 trim_source2 tf2 pwl(0 {vdd*bit(code_search,2)} {code_change} {vdd*bit(code_search,2)}
+ {code_change+0.5n} 0)
vtf2 tf2 0 dc 0
vts3 trim_source3 tf3 pwl(0 {vdd*bit(code_search,3)} {code_change} {vdd*bit(code_search,3)}
+ {code_change+0.5n} 0)
vtf3 tf3 0 dc 0
vts4 trim_source4 tf4 pwl(0 {vdd*bit(code_search,4)} {code_change} {vdd*bit(code_search,4)}
+ {code_change+0.5n} 0)
vtf4 tf4 0 dc 0
vts5 trim_source5 tf5 pwl(0 {vdd*bit(code_search,5)} {code_change} {vdd*bit(code_search,5)}
+ {code_change+0.5n} 0)
vtf5 tf5 0 dc 0
vts6 trim_source6 tf6 pwl(0 {vdd*bit(code_search,0)} {code_change} {vdd*bit(code_search,0)}
+ {code_change+0.5n} 0)
vtf6 tf6 0 dc 0
vts7 trim_source7 tf7 pwl(0 {vdd*bit(code_search,1)} {code_change} {vdd*bit(code_search,1)}
+ {code_change+0.5n} 0)
vtf7 tf7 0 dc 0
vts8 trim_source8 tf8 pwl(0 {vdd*bit(code_search,2)} {code_change} {vdd*bit(code_search,2)}
+ {code_change+0.5n} 0)
vtf8 tf8 0 dc 0
vts9 trim_source9 tf9 pwl(0 {vdd*bit(code_search,3)} {code_change} {vdd*bit(code_search,3)}
+ {code_change+0.5n} 0)
vtf9 tf9 0 dc 0
vts10 trim_source10 tf10 pwl(0 {vdd*bit(code_search,4)} {code_change} {vdd*bit(code_search,4)}
+ {code_change+0.5n} 0)
vtf10 tf10 0 dc 0
vts11 trim_source11 tf11 pwl(0 {vdd*bit(code_search,5)} {code_change} {vdd*bit(code_search,5)}
+ {code_change+0.5n} 0)
vtf11 tf11 0 dc 0

* control drivers, as the controller's
xbsel sel_source 0 0 vdd vdd sel_in sky130_fd_sc_hd__buf_2
xbcala cal_a_source 0 0 vdd vdd cal_a sky130_fd_sc_hd__buf_2
xbcalb cal_b_source 0 0 vdd vdd cal_b sky130_fd_sc_hd__buf_2
xbpol cal_pol_source 0 0 vdd vdd cal_pol sky130_fd_sc_hd__buf_2
xbta0 trim_source0 0 0 vdd vdd trim_a0 sky130_fd_sc_hd__buf_2
xbta1 trim_source1 0 0 vdd vdd trim_a1 sky130_fd_sc_hd__buf_2
xbta2 trim_source2 0 0 vdd vdd trim_a2 sky130_fd_sc_hd__buf_2
xbta3 trim_source3 0 0 vdd vdd trim_a3 sky130_fd_sc_hd__buf_2
xbta4 trim_source4 0 0 vdd vdd trim_a4 sky130_fd_sc_hd__buf_2
xbta5 trim_source5 0 0 vdd vdd trim_a5 sky130_fd_sc_hd__buf_2
xbtb0 trim_source6 0 0 vdd vdd trim_b0 sky130_fd_sc_hd__buf_2
xbtb1 trim_source7 0 0 vdd vdd trim_b1 sky130_fd_sc_hd__buf_2
xbtb2 trim_source8 0 0 vdd vdd trim_b2 sky130_fd_sc_hd__buf_2
xbtb3 trim_source9 0 0 vdd vdd trim_b3 sky130_fd_sc_hd__buf_2
xbtb4 trim_source10 0 0 vdd vdd trim_b4 sky130_fd_sc_hd__buf_2
xbtb5 trim_source11 0 0 vdd vdd trim_b5 sky130_fd_sc_hd__buf_2

* LOOP
xloop vdd 0 clk vinp vinn refp refn vcm sel_in cal_a cal_b cal_pol
+ trim_a5 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ a_hi a_lo b_hi b_lo troca_loop

.control
set num_threads=1
save v(xloop.aoutp) v(xloop.aoutn) v(xloop.boutp) v(xloop.boutn) v(refp) v(refn) v(vdd)
+ v(vinp) v(vinn) v(a_hi) v(a_lo) v(b_hi) v(b_lo)
let failures = 0
let fit_residual_limit = 2m
let gains = vector(4)
let steps = vector(4)
let vref = 0
let load_a = 0
let load_b = 0
let p = 100n
let segment = 0

* SEARCH AND LOADED CODE
* The transient stops after the first segment, the found code is set on the trim word,
* and it goes on.
stop when time = 1160n
tran 1n 1902n

while segment < 2
  if segment eq 1
.include $ROOT/benches/trim_code.inc
    resume
  end

* The fits take cycles 4 to 9 and 12 to 17. A amplifies in cycle c the input sampled in
* the cycle before, and B amplifies A's residue half a cycle later.
  let vi = v(vinp) - v(vinn)
  let va = v(xloop.aoutp) - v(xloop.aoutn)
  let vb = v(xloop.boutp) - v(xloop.boutn)
  let vr = v(refp) - v(refn)
  let da = (v(a_hi) gt 0.9) + (v(a_lo) gt 0.9) - 1
  let db = (v(b_hi) gt 0.9) + (v(b_lo) gt 0.9) - 1
  let first = 4 + 8 * (segment eq 1)
  let stage = 0
  while stage < 2
    let fit_sampled = (first + 1 + vector(6)) * p + stage * p / 2
    let fit_amplified = fit_sampled + p / 2
    if stage eq 0
      set fit_in_wave = vi
      set fit_out_wave = va
      set fit_d_wave = da
    else
      set fit_in_wave = va
      set fit_out_wave = vb
      set fit_d_wave = db
    end
.include $ROOT/benches/fit_points.inc
    set fit_label = "stage $&stage, segment $&segment"
.include $ROOT/benches/stage_fit.inc
    let gains[2 * segment + stage] = fit_gain
    let steps[2 * segment + stage] = fit_step
    let stage = stage + 1
  end

* Vref as the MDAC's DAC switches see it, at the ends of A's amplify phases
  if segment eq 0
    let vref = 0
    let k = 0
    while k < 6
      let level = -10
      let at = (first + k + 1.5) * p - 1n
      meas tran level find vr at=$&at
      if level lt -5
        let failures = failures + 1
      end
      let vref = vref + level / 6
      let k = k + 1
    end
  end
  let segment = segment + 1
end

echo "vref_v = $&vref"
echo "loaded_code = $&load_a"
echo "loaded_code = $&load_b"
let g = gains[2]
echo "gain = $&g"
let g = gains[3]
echo "gain = $&g"
if failures gt 0
  echo "ERROR: $&failures measures found nothing"
end
echo "measure_failures = $&failures"
.endc
.end
