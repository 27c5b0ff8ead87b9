TROCA MDAC capacitor ratio and summing-node coupling, AC at 1 MHz

* Both summing nodes sit on ideal 0.9 V sources, and their currents give the capacitances.
* In the amplify phase (amplify=1) the latches are transparent at trim code 32 with
* D = +1, so Cs is driven from refp and Cf from outp. In the sampling phase (amplify=0)
* Cf's bottom plate sits on its source switches, away from the output, so a drive on an
* output reaches a summing node only through wiring.
.param amplify=1 arefp=0 arefn=0 aoutp=0 aoutn=0

* SUPPLY, REFERENCES AND INPUTS
vvdd vdd 0 {vdd}
vrefp refp 0 dc 1.15 ac {arefp}
vrefn refn 0 dc 0.65 ac {arefn}
vvcm vcm 0 0.9
vvinp vinp 0 0.9
vvinn vinn 0 0.9
vloopp loopp 0 0.9
vloopn loopn 0 0.9

* PHASES AND CONTROLS
vpa pa 0 {vdd*amplify}
vpab pab 0 {vdd*(1-amplify)}
vps ps 0 {vdd*(1-amplify)}
vpsb psb 0 {vdd*amplify}
vpse pse 0 {vdd*(1-amplify)}
vpseb pseb 0 {vdd*amplify}
vsel sel_in 0 {vdd}
vcal cal 0 0
vpol cal_pol 0 0
vhi hi 0 {vdd}
vlo lo 0 {vdd}
vt5 trim5 0 {vdd}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

xdut vdd 0 vinp vinn loopp loopn selp seln sump sumn outp outn refp refn vcm
+ ps psb pse pseb pa pab sel_in cal cal_pol trim5 trim4 trim3 trim2 trim1 trim0 hi lo troca_mdac

* VIRTUAL GROUNDS AND OUTPUT DRIVES
vsump sump 0 0.9
vsumn sumn 0 0.9
voutp outp 0 dc 0.9 ac {aoutp}
voutn outn 0 dc 0.9 ac {aoutn}

* The force latch is transparent only in the sampling phase, so its stored state is
* set here (force low), as are the other latches for the sampling-phase runs.
.nodeset v(xdut.xlforce.x)=0 v(xdut.xlcal.x)=0 v(xdut.xlpol.x)=0 v(xdut.xlsel.x)=1.6
.nodeset v(xdut.xlt5.x)=1.6 v(xdut.xlt4.x)=0 v(xdut.xlt3.x)=0 v(xdut.xlt2.x)=0
.nodeset v(xdut.xlt1.x)=0 v(xdut.xlt0.x)=0

.control
set num_threads=1
let omega = 2*pi*1e6
set omega_v = "$&omega"

* Cs of the P side, driven through the DAC switch from refp. Vectors live in their own
* plot, so each result is kept in a variable.
alterparam amplify=1
alterparam arefp=1
reset
op
let dac_v = v(xdut.dacp)
echo "dacp_v = $&dac_v"
ac lin 1 1meg 1meg
let c = imag(i(vsump))/$omega_v*1e15
set cs = "$&c"

* Cf of the P side at code 32, driven through the flip-around switch from outp
alterparam arefp=0
alterparam aoutp=1
reset
ac lin 1 1meg 1meg
let c = imag(i(vsump))/$omega_v*1e15
set cf = "$&c"

* the same for the N side, whose DAC switch takes refn for D = +1
alterparam aoutp=0
alterparam arefn=1
reset
ac lin 1 1meg 1meg
let c = imag(i(vsumn))/$omega_v*1e15
set cs_n = "$&c"
alterparam arefn=0
alterparam aoutn=1
reset
ac lin 1 1meg 1meg
let c = imag(i(vsumn))/$omega_v*1e15
set cf_n = "$&c"

* Sampling phase: each output in turn, both summing nodes
alterparam aoutn=0
alterparam aoutp=1
alterparam amplify=0
reset
ac lin 1 1meg 1meg
let c = imag(i(vsump))/$omega_v*1e15
set sp_op = "$&c"
let c = imag(i(vsumn))/$omega_v*1e15
set sn_op = "$&c"
alterparam aoutp=0
alterparam aoutn=1
reset
ac lin 1 1meg 1meg
let c = imag(i(vsump))/$omega_v*1e15
set sp_on = "$&c"
let c = imag(i(vsumn))/$omega_v*1e15
set sn_on = "$&c"

let ratio = $cf/$cs
let ratio_n = $cf_n/$cs_n
let coupling_p = $sp_op - $sp_on
let coupling_n = $sn_on - $sn_op
echo "cs_ff = $cs"
echo "cf_ff = $cf"
echo "cs_n_ff = $cs_n"
echo "cf_n_ff = $cf_n"
echo "cf_cs = $&ratio"
echo "cf_cs = $&ratio_n"
echo "sump_outp_ff = $sp_op"
echo "sump_outn_ff = $sp_on"
echo "sumn_outn_ff = $sn_on"
echo "sumn_outp_ff = $sn_op"
echo "sum_coupling_ff = $&coupling_p"
echo "sum_coupling_ff = $&coupling_n"
.endc
.end
