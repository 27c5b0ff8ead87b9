TROCA signal switch resistance across the residue range

* The MDAC's mode switch is the same troca_mdac_switch as its sampling, feedback and DAC
* switches, and both its ends are ports, so its resistance stands for all of them.
.param selected=1

* SUPPLY AND REFERENCES
vvdd vdd 0 {vdd}
vrefp refp_source 0 1.15
vrefn refn_source 0 0.65
vvcm vcm_source 0 0.9
rrefp refp_source refp 50
rrefn refn_source refn 50
rvcm vcm_source vcm 50

* AMPLIFY PHASE HELD, SO THE CONTROL LATCHES ARE TRANSPARENT
vpa pa 0 {vdd}
vpab pab 0 0
vps ps 0 0
vpsb psb 0 {vdd}
vpse pse 0 0
vpseb pseb 0 {vdd}
vsel sel_in 0 {vdd*selected}
vcal cal 0 0
vpol cal_pol 0 0
vhi hi 0 0
vlo lo 0 {vdd}

* TEST CURRENT
* 10 uA out of each selected node; the far end is swept across 0.65 to 1.15 V
vin vin 0 0.9
ibp selp 0 10u
ibn seln 0 10u
xdut vdd 0 vin vin vin vin selp seln sump sumn outp outn refp refn vcm
+ ps psb pse pseb pa pab sel_in cal cal_pol 0 0 0 0 0 0 hi lo troca_mdac

* OTA AND COMPARATOR INPUT LOAD
csump sump 0 30f
csumn sumn 0 30f
coutp outp 0 1p
coutn outn 0 1p

.dc vin 0.65 1.15 0.01
.control
run
let ron_p = (v(vin) - v(selp))/10u
let ron_n = (v(vin) - v(seln))/10u
meas dc ron_input_p max ron_p
meas dc ron_input_n max ron_n
echo "ron_ohm = $&ron_input_p"
echo "ron_ohm = $&ron_input_n"
alterparam selected=0
reset
run
let ron_lp = (v(vin) - v(selp))/10u
let ron_ln = (v(vin) - v(seln))/10u
meas dc ron_loop_p max ron_lp
meas dc ron_loop_n max ron_ln
echo "ron_ohm = $&ron_loop_p"
echo "ron_ohm = $&ron_loop_n"
.endc
.end
