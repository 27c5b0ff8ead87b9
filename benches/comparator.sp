troca comparator: decision time, decisions and threshold kickback

* SUPPLY AND STROBE
vsup vdd 0 {vdd}
vstb stb_src 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rstb stb_src strobe 50

* SIGNAL THROUGH 1 KOHM
* One x a cycle, changed while strobe is low. The order makes every measured
* 5 mV decision flip the held output.
.param vc = 0.9
vxp xp 0 pwl(0 {vc-0.125}
+ 110n {vc-0.125} 110.5n {vc+0.065}
+ 210n {vc+0.065} 210.5n {vc+0.060}
+ 310n {vc+0.060} 310.5n {vc+0.125}
+ 410n {vc+0.125} 410.5n {vc-0.065}
+ 510n {vc-0.065} 510.5n {vc-0.060}
+ 610n {vc-0.060} 610.5n {vc}
+ 710n {vc} 710.5n {vc+0.0725}
+ 810n {vc+0.0725} 810.5n {vc-0.0725}
+ 910n {vc-0.0725} 910.5n {vc+0.0525}
+ 1010n {vc+0.0525} 1010.5n {vc-0.0525})
vxn xn 0 pwl(0 {vc+0.125}
+ 110n {vc+0.125} 110.5n {vc-0.065}
+ 210n {vc-0.065} 210.5n {vc-0.060}
+ 310n {vc-0.060} 310.5n {vc-0.125}
+ 410n {vc-0.125} 410.5n {vc+0.065}
+ 510n {vc+0.065} 510.5n {vc+0.060}
+ 610n {vc+0.060} 610.5n {vc}
+ 710n {vc} 710.5n {vc-0.0725}
+ 810n {vc-0.0725} 810.5n {vc+0.0725}
+ 910n {vc+0.0725} 910.5n {vc-0.0525}
+ 1010n {vc-0.0525} 1010.5n {vc+0.0525})
rxp xp inp 1k
rxn xn inn 1k

* THRESHOLD TAPS
* Thevenin model of the ladder taps at 3/8 and 5/8, 50 kOhm each.
vtaph taph_src 0 0.9625
vtapl tapl_src 0 0.8375
rtaph taph_src taph 50k
rtapl tapl_src tapl 50k
ctaph taph 0 5f   $ wire estimate
ctapl tapl 0 5f   $ wire estimate

* COMPARATORS OF ONE STAGE
* xhi decides x > +Vref/4 and xlo decides x > -Vref/4 on the same taps.
xhi vdd 0 strobe inp inn taph tapl hhi hhib troca_comparator
xlo vdd 0 strobe inp inn tapl taph lhi lhib troca_comparator

* DAC DECODE LOADS
xl1 hhi 0 0 vdd vdd hl1 sky130_fd_sc_hd__inv_1
xl2 hhi 0 0 vdd vdd hl2 sky130_fd_sc_hd__inv_1
xl3 hhib 0 0 vdd vdd hl3 sky130_fd_sc_hd__inv_1
xl4 hhib 0 0 vdd vdd hl4 sky130_fd_sc_hd__inv_1
xl5 lhi 0 0 vdd vdd hl5 sky130_fd_sc_hd__inv_1
xl6 lhi 0 0 vdd vdd hl6 sky130_fd_sc_hd__inv_1
xl7 lhib 0 0 vdd vdd hl7 sky130_fd_sc_hd__inv_1
xl8 lhib 0 0 vdd vdd hl8 sky130_fd_sc_hd__inv_1
cb1 hhi 0 2f    $ controller bridge and wire estimate
cb2 hhib 0 2f   $ controller bridge and wire estimate
cb3 lhi 0 2f    $ controller bridge and wire estimate
cb4 lhib 0 2f   $ controller bridge and wire estimate

.control
set num_threads=1
save vdd strobe hhi hhib lhi lhib taph tapl i(vsup)
tran 20p 1150n
let vsupply = v(vdd)[0]
let vh = vsupply / 2

* DECISION TIME AT 5 MV
* Cycle 1: xhi +5 mV, cycle 2: xhi -5 mV, cycle 4: xlo -5 mV, cycle 5: xlo +5 mV.
* Each case takes the later of its two outputs.
let d1r = -1
let d1f = -1
let d2r = -1
let d2f = -1
let d3r = -1
let d3f = -1
let d4r = -1
let d4f = -1
meas tran d1r trig v(strobe) val=vh rise=2 targ v(hhi) val=vh rise=1 td=150n
meas tran d1f trig v(strobe) val=vh rise=2 targ v(hhib) val=vh fall=1 td=150n
meas tran d2r trig v(strobe) val=vh rise=3 targ v(hhib) val=vh rise=1 td=250n
meas tran d2f trig v(strobe) val=vh rise=3 targ v(hhi) val=vh fall=1 td=250n
meas tran d3r trig v(strobe) val=vh rise=5 targ v(lhib) val=vh rise=1 td=450n
meas tran d3f trig v(strobe) val=vh rise=5 targ v(lhi) val=vh fall=1 td=450n
meas tran d4r trig v(strobe) val=vh rise=6 targ v(lhi) val=vh rise=1 td=550n
meas tran d4f trig v(strobe) val=vh rise=6 targ v(lhib) val=vh fall=1 td=550n
compose delays values $&d1r $&d1f $&d2r $&d2f $&d3r $&d3f $&d4r $&d4f
if vecmin(delays) > 0 & vecmax(delays) < 40n
  let decision = 1e9 * vecmax(delays)
else
  echo "decision time not measured:" $&delays
  let decision = 1000
end
echo "decision_ns = $&decision"

* DECISIONS
* Expected hi of xhi and xlo at the end of each cycle 0 to 10.
compose exphi values 0 1 0 1 0 0 0 1 0 0 0
compose explo values 0 1 1 1 0 1 1 1 0 1 1
let errors = 0
let k = 0
while k < 11
  let tk = 100n * k + 148n
  let dh = -1
  let dl = -1
  meas tran dh find v(hhi) at=$&tk
  meas tran dl find v(lhi) at=$&tk
  if dh < 0 | dl < 0
    let errors = errors + 100
  else
    if (dh > vh) <> (exphi[k] > 0.5)
      let errors = errors + 1
    end
    if (dl > vh) <> (explo[k] > 0.5)
      let errors = errors + 1
    end
  end
  let k = k + 1
end
echo "decision_errors = $&errors"

* KICKBACK ON THE TAPS
let kh = abs(v(taph) - 0.9625)
let kl = abs(v(tapl) - 0.8375)
let kick = 1000 * max(vecmax(kh), vecmax(kl))
echo "kickback_mv = $&kick"

* POWER OF ONE COMPARATOR
let pw = -1
meas tran pw avg i(vsup) from=150n to=1150n
let power = -1e6 * pw * vsupply / 2
if pw >= 0
  let power = -1
end
echo "power_uw = $&power"
.endc

.end
