troca clockgen: non-overlap gap, early lead, edges and power

* SUPPLY AND CLOCK
vsup vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 20n 0.5n 0.5n 49.5n 100n)
rclk clk_src clk 50

xdut vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb troca_clockgen

* SWITCH LOADS OF BOTH STAGES
cp1 p1 0 0.5p
cp1b p1b 0 0.5p
cp1e p1e 0 0.5p
cp1eb p1eb 0 0.5p
cp2 p2 0 0.5p
cp2b p2b 0 0.5p
cp2e p2e 0 0.5p
cp2eb p2eb 0 0.5p

.control
set num_threads=1
save vdd clk p1 p1b p1e p1eb p2 p2b p2e p2eb i(vsup)
tran 20p 240n
let vsupply = v(vdd)[0]
let vh = vsupply / 2
let vlo = 0.1 * vsupply
let vhi = 0.9 * vsupply

* NON-OVERLAP AND EARLY LEAD
* Second cycle: clk rises at 120 ns and falls at 170 ns.
let g1 = -1
let g2 = -1
let e1 = -1
let e2 = -1
let s1 = -1
let s2 = -1
meas tran g1 trig v(p2) val=vh fall=1 td=110n targ v(p1) val=vh rise=1 td=110n
meas tran g2 trig v(p1) val=vh fall=1 td=160n targ v(p2) val=vh rise=1 td=160n
meas tran e1 trig v(p1e) val=vh fall=1 td=160n targ v(p1) val=vh fall=1 td=160n
meas tran e2 trig v(p2e) val=vh fall=1 td=110n targ v(p2) val=vh fall=1 td=110n
meas tran s1 trig v(p2) val=vh fall=1 td=110n targ v(p1e) val=vh rise=1 td=110n
meas tran s2 trig v(p1) val=vh fall=1 td=160n targ v(p2e) val=vh rise=1 td=160n
compose gaps values $&g1 $&g2
compose leads values $&e1 $&e2
compose early_gaps values $&s1 $&s2
if vecmin(gaps) > 0 & vecmax(gaps) < 20n
  let gap = 1e9 * vecmin(gaps)
  let gap_max = 1e9 * vecmax(gaps)
else
  echo "gap not measured:" $&gaps
  let gap = -1000
  let gap_max = 1000
end
if vecmin(leads) > -20n & vecmax(leads) < 20n
  let early = 1e9 * vecmin(leads)
else
  echo "early lead not measured:" $&leads
  let early = -1000
end
if vecmin(early_gaps) > -20n & vecmax(early_gaps) < 20n
  let early_gap = 1e9 * vecmin(early_gaps)
else
  echo "early gap not measured:" $&early_gaps
  let early_gap = -1000
end
echo "gap_ns = $&gap"
echo "gap_max_ns = $&gap_max"
echo "early_ns = $&early"
echo "early_gap_ns = $&early_gap"

* EDGES INTO 0.5 PF
let edge = 0
let bad = 0
foreach node p1 p1b p1e p1eb p2 p2b p2e p2eb
  let tr = -1
  let tf = -1
  meas tran tr trig v($node) val=vlo rise=1 td=115n targ v($node) val=vhi rise=1 td=115n
  meas tran tf trig v($node) val=vhi fall=1 td=115n targ v($node) val=vlo fall=1 td=115n
  if tr <= 0 | tf <= 0
    let bad = bad + 1
  else
    if tr > edge
      let edge = tr
    end
    if tf > edge
      let edge = tf
    end
  end
end
if bad > 0
  let edge = 1000
else
  let edge = 1e9 * edge
end
echo "edge_ns = $&edge"

* CLOCK POWER
let pw = 1
meas tran pw avg i(vsup) from=120n to=220n
if pw < 0
  let power = -1e6 * pw * vsupply
else
  let power = -1
end
echo "power_uw = $&power"
.endc

.end
