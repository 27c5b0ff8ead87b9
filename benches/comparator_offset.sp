troca comparator: input-referred offset at the upper threshold

* SUPPLY AND STROBE
vsup vdd 0 {vdd}
vstb stb_src 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rstb stb_src strobe 50

* SIGNAL THROUGH 1 KOHM
* The differential input is the nominal threshold plus the search node acc.
* The offset is signed, positive when the input must exceed the threshold.
.param vc = 0.9
.param vth = 0.125
bxp xp 0 v = {vc} + 0.5 * ({vth} + v(acc))
bxn xn 0 v = {vc} - 0.5 * ({vth} + v(acc))
rxp xp inp 1k
rxn xn inn 1k

* THRESHOLD TAPS
vtaph taph_src 0 0.9625
vtapl tapl_src 0 0.8375
rtaph taph_src taph 50k
rtapl tapl_src tapl 50k
ctaph taph 0 5f   $ wire estimate
ctapl tapl 0 5f   $ wire estimate

* COMPARATORS OF ONE STAGE
xhi vdd 0 strobe inp inn taph tapl hhi hhib troca_comparator
xlo vdd 0 strobe inp inn tapl taph lhi lhib troca_comparator

* BINARY SEARCH
* Once a cycle, while strobe is low and the SR latch holds, acc moves by the
* cycle's step against the last decision. Three idle decisions come first, so the
* taps carry the same kick history as in the stage. The steps shrink by 0.6 from
* 32 mV, not by half, so a wrong early decision is taken back later; sixteen
* steps end within 15 uV.
vstep step 0 pwl(0 0
+ 310n 0 311n 32m 320n 32m 321n 0
+ 410n 0 411n 19.2m 420n 19.2m 421n 0
+ 510n 0 511n 11.52m 520n 11.52m 521n 0
+ 610n 0 611n 6.912m 620n 6.912m 621n 0
+ 710n 0 711n 4.1472m 720n 4.1472m 721n 0
+ 810n 0 811n 2.4883m 820n 2.4883m 821n 0
+ 910n 0 911n 1.493m 920n 1.493m 921n 0
+ 1010n 0 1011n 0.8958m 1020n 0.8958m 1021n 0
+ 1110n 0 1111n 0.53748m 1120n 0.53748m 1121n 0
+ 1210n 0 1211n 0.32249m 1220n 0.32249m 1221n 0
+ 1310n 0 1311n 0.19349m 1320n 0.19349m 1321n 0
+ 1410n 0 1411n 0.1161m 1420n 0.1161m 1421n 0
+ 1510n 0 1511n 0.069657m 1520n 0.069657m 1521n 0
+ 1610n 0 1611n 0.041794m 1620n 0.041794m 1621n 0
+ 1710n 0 1711n 0.025077m 1720n 0.025077m 1721n 0
+ 1810n 0 1811n 0.015046m 1820n 0.015046m 1821n 0)
bacc 0 acc i = 0.1p * v(step) / 10n * (v(vdd) - 2 * v(hhi)) / v(vdd)
cacc acc 0 0.1p
.ic v(acc)=0

* DAC DECODE LOADS
xl1 hhi 0 0 vdd vdd hl1 sky130_fd_sc_hd__inv_1
xl2 hhib 0 0 vdd vdd hl2 sky130_fd_sc_hd__inv_1
xl3 lhi 0 0 vdd vdd hl3 sky130_fd_sc_hd__inv_1
xl4 lhib 0 0 vdd vdd hl4 sky130_fd_sc_hd__inv_1
cb1 hhi 0 2f    $ controller bridge and wire estimate
cb2 hhib 0 2f   $ controller bridge and wire estimate
cb3 lhi 0 2f    $ controller bridge and wire estimate
cb4 lhib 0 2f   $ controller bridge and wire estimate

.control
set num_threads=1
save vdd hhi hhib acc
tran 0.1n 1925n
let vh = v(vdd)[0] / 2

* Every step must follow a settled decision.
let bad = 0
let k = 1
while k < 19
  let tk = 100n * k + 5n
  let dh = -1
  let db = -1
  meas tran dh find v(hhi) at=$&tk
  meas tran db find v(hhib) at=$&tk
  if abs(dh - db) < vh
    let bad = bad + 1
  end
  let k = k + 1
end

let off = -1
meas tran off find v(acc) at=1924n
* The steps add up to 80 mV, so a figure near that edge is out of range.
if bad > 0 | abs(off) > 75m
  echo "offset not measured: $&bad unsettled decisions, search at $&off V"
else
  let offset = 1000 * off
  echo "offset_mv = $&offset"
end
.endc

.end
