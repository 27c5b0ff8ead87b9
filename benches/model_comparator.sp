troca model: systematic trip points of one stage's comparators on the ladder

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vrefp refp_source 0 1.15
vrefn refn_source 0 0.65
rrefp refp_source refp 50
rrefn refn_source refn 50

* STROBES
* Stage A's pseb rises just after each rising clock edge at k x 100 ns and stage B's
* half a period later. Both are high for a moment around each edge, as the early
* phases are low across the non-overlap gap. The clock generator is left out because
* it would nearly triple the CPU time.
vstba stba_source 0 pulse(0 {vdd} 101n 0.5n 0.5n 50.5n 100n)
rstba stba_source pseb_a 50
vstbb stbb_source 0 pulse(0 {vdd} 51n 0.5n 0.5n 50.5n 100n)
rstbb stbb_source pseb_b 50

* THRESHOLD LADDER
xladder refp refn tap3 tap5 0 troca_ladder

* SEARCHED INPUT THROUGH 1 KOHM
* Decision k searches hi for odd k and lo for even k. The input is +Vref/4 + acc_hi
* or -Vref/4 + acc_lo at the nominal 0.5 V, and sel changes while stage A's strobe
* is low. Positive acc means that the input must exceed the threshold.
vsel sel 0 pulse(0 1 74.5n 1n 1n 99n 200n)
bxp xp 0 v = 0.9 + 0.5 * (0.125 * (2 * v(sel) - 1) + v(sel) * v(acc_hi) + (1 - v(sel)) * v(acc_lo))
bxn xn 0 v = 0.9 - 0.5 * (0.125 * (2 * v(sel) - 1) + v(sel) * v(acc_hi) + (1 - v(sel)) * v(acc_lo))
rxp xp selp 1k
rxn xn seln 1k

* OTHER STAGE INPUT
* held at zero, so B's hi decides 0 and its lo 1 every cycle
vother other 0 0.9
rotherp other otherp 1k
rothern other othern 1k

* COMPARATORS OF BOTH STAGES
xahi vdd 0 pseb_a selp seln tap5 tap3 a_hi a_hib troca_comparator
xalo vdd 0 pseb_a selp seln tap3 tap5 a_lo a_lob troca_comparator
xbhi vdd 0 pseb_b otherp othern tap5 tap3 b_hi b_hib troca_comparator
xblo vdd 0 pseb_b otherp othern tap3 tap5 b_lo b_lob troca_comparator

* WIRE ESTIMATES OF THE STAGES
cwselp selp 0 8f
cwseln seln 0 8f
cwotherp otherp 0 8f
cwothern othern 0 8f
cwahi a_hi 0 5f
cwalo a_lo 0 5f
cwbhi b_hi 0 5f
cwblo b_lo 0 5f
cwahic a_hi 0 5f   $ to the controller
cwaloc a_lo 0 5f
cwbhic b_hi 0 5f
cwbloc b_lo 0 5f

* DAC DECODE LOADS
xl1 a_hi 0 0 vdd vdd dl1 sky130_fd_sc_hd__inv_1
xl2 a_hib 0 0 vdd vdd dl2 sky130_fd_sc_hd__inv_1
xl3 a_lo 0 0 vdd vdd dl3 sky130_fd_sc_hd__inv_1
xl4 a_lob 0 0 vdd vdd dl4 sky130_fd_sc_hd__inv_1
xl5 b_hi 0 0 vdd vdd dl5 sky130_fd_sc_hd__inv_1
xl6 b_hib 0 0 vdd vdd dl6 sky130_fd_sc_hd__inv_1
xl7 b_lo 0 0 vdd vdd dl7 sky130_fd_sc_hd__inv_1
xl8 b_lob 0 0 vdd vdd dl8 sky130_fd_sc_hd__inv_1
cb1 a_hib 0 2f
cb2 a_lob 0 2f
cb3 b_hib 0 2f
cb4 b_lob 0 2f

* BINARY SEARCHES
* After each searched decision, while stage A's strobe is low and the SR latches
* hold, that comparator's acc moves by the step against its decision. Four idle
* decisions come first, so the taps carry a kick history. The steps shrink by 0.55
* from 72 mV, not by half, so a wrong early decision is taken back later, and fifteen
* steps end within 21 uV. Their sum of 160 mV covers a tap one segment off, which
* moves a trip point by some 130 mV, not 62.5 mV, because the threshold pair's common
* mode then sits 31 mV above the signal's and the pair gains weight.
vstephi stephi 0 pwl(0 0
+ 560n 0 561n 72m 570n 72m 571n 0
+ 760n 0 761n 39.6m 770n 39.6m 771n 0
+ 960n 0 961n 21.78m 970n 21.78m 971n 0
+ 1160n 0 1161n 11.979m 1170n 11.979m 1171n 0
+ 1360n 0 1361n 6.5885m 1370n 6.5885m 1371n 0
+ 1560n 0 1561n 3.6236m 1570n 3.6236m 1571n 0
+ 1760n 0 1761n 1.993m 1770n 1.993m 1771n 0
+ 1960n 0 1961n 1.0962m 1970n 1.0962m 1971n 0
+ 2160n 0 2161n 0.60288m 2170n 0.60288m 2171n 0
+ 2360n 0 2361n 0.33159m 2370n 0.33159m 2371n 0
+ 2560n 0 2561n 0.18237m 2570n 0.18237m 2571n 0
+ 2760n 0 2761n 0.1003m 2770n 0.1003m 2771n 0
+ 2960n 0 2961n 0.055168m 2970n 0.055168m 2971n 0
+ 3160n 0 3161n 0.030342m 3170n 0.030342m 3171n 0
+ 3360n 0 3361n 0.016688m 3370n 0.016688m 3371n 0)
vsteplo steplo 0 pwl(0 0
+ 660n 0 661n 72m 670n 72m 671n 0
+ 860n 0 861n 39.6m 870n 39.6m 871n 0
+ 1060n 0 1061n 21.78m 1070n 21.78m 1071n 0
+ 1260n 0 1261n 11.979m 1270n 11.979m 1271n 0
+ 1460n 0 1461n 6.5885m 1470n 6.5885m 1471n 0
+ 1660n 0 1661n 3.6236m 1670n 3.6236m 1671n 0
+ 1860n 0 1861n 1.993m 1870n 1.993m 1871n 0
+ 2060n 0 2061n 1.0962m 2070n 1.0962m 2071n 0
+ 2260n 0 2261n 0.60288m 2270n 0.60288m 2271n 0
+ 2460n 0 2461n 0.33159m 2470n 0.33159m 2471n 0
+ 2660n 0 2661n 0.18237m 2670n 0.18237m 2671n 0
+ 2860n 0 2861n 0.1003m 2870n 0.1003m 2871n 0
+ 3060n 0 3061n 0.055168m 3070n 0.055168m 3071n 0
+ 3260n 0 3261n 0.030342m 3270n 0.030342m 3271n 0
+ 3460n 0 3461n 0.016688m 3470n 0.016688m 3471n 0)
bacchi 0 acc_hi i = 0.1p * v(stephi) / 10n * (v(vdd) - 2 * v(a_hi)) / v(vdd)
bacclo 0 acc_lo i = 0.1p * v(steplo) / 10n * (v(vdd) - 2 * v(a_lo)) / v(vdd)
cacchi acc_hi 0 0.1p
cacclo acc_lo 0 0.1p
.ic v(acc_hi)=0 v(acc_lo)=0

* At the default reltol the trip points move by 0.7 mV between a 1 ns and a 0.05 ns
* time step. At 1e-4 a 1 ns step lands within 0.15 mV of the fine steps, at a third of
* the CPU time of a 0.1 ns step.
.options reltol=1e-4

.control
set num_threads=1
save vdd refp refn a_hi a_hib a_lo a_lob acc_hi acc_lo
tran 1n 3490n
let vh = v(vdd)[0] / 2

* DECISIONS
* Both outputs of each comparator are read from 25 to 45 ns after decision k, while
* the SR latches hold. Vectors are used, not meas, so only the figures are printed.
* Every decision must be settled, and the comparator not searched at k must hold its
* sure state (lo high at odd k, hi low at even k).
let bad_hi = 0
let bad_lo = 0
let k = 1
while k < 35
  let window = (time gt 100n * k + 25n) * (time lt 100n * k + 45n)
  let outside = 10 * (1 - window)
  let hi_one = (vecmin(v(a_hi) + outside) gt vh) and (vecmax(v(a_hib) - outside) lt vh)
  let hi_zero = (vecmax(v(a_hi) - outside) lt vh) and (vecmin(v(a_hib) + outside) gt vh)
  let lo_one = (vecmin(v(a_lo) + outside) gt vh) and (vecmax(v(a_lob) - outside) lt vh)
  let lo_zero = (vecmax(v(a_lo) - outside) lt vh) and (vecmin(v(a_lob) + outside) gt vh)
  if mean(window) = 0 | (hi_one = hi_zero)
    let bad_hi = bad_hi + 1
  end
  if mean(window) = 0 | (lo_one = lo_zero)
    let bad_lo = bad_lo + 1
  end
  if k - 2 * floor(k / 2) > 0.5
    if lo_one = 0
      let bad_lo = bad_lo + 1
    end
  else
    if hi_zero = 0
      let bad_hi = bad_hi + 1
    end
  end
  let k = k + 1
end

* REFERENCE ON CHIP
let comparator_vref_v = mean(v(refp) - v(refn))
echo "comparator_vref_v = $&comparator_vref_v"

* TRIP POINTS
* The last step ends at 3471 ns, so the final point holds each search's result.
let last = length(time) - 1
let search_hi = acc_hi[last]
let search_lo = acc_lo[last]
if bad_hi > 0 | abs(search_hi) > 150m
  echo "ERROR: hi search failed, $&bad_hi bad decisions, search at $&search_hi V"
else
  let offset_hi_mv = 1000 * (0.125 + search_hi - comparator_vref_v / 4)
  echo "offset_hi_mv = $&offset_hi_mv"
end
if bad_lo > 0 | abs(search_lo) > 150m
  echo "ERROR: lo search failed, $&bad_lo bad decisions, search at $&search_lo V"
else
  let offset_lo_mv = 1000 * (-0.125 + search_lo + comparator_vref_v / 4)
  echo "offset_lo_mv = $&offset_lo_mv"
end
.endc

.end
