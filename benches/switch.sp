TROCA signal switch resistance across the residue range

* The top-plate switch is one troca_mdac_switch, as are the sampling, feedback and DAC
* switches, and both its ends are ports, so its resistance stands for all of them. The
* mode and calibration-select switches are two of them in parallel.

* SUPPLY AND REFERENCES
vvdd vdd 0 {vdd}
vrefp refp_source 0 1.15
vrefn refn_source 0 0.65
rrefp refp_source refp 50
rrefn refn_source refn 50

* TOP PLATES HELD ON
vpa pa 0 0
vpab pab 0 {vdd}
vps ps 0 {vdd}
vpsb psb 0 0
vpse pse 0 {vdd}
vpseb pseb 0 0
vsel sel_in 0 0
vcal cal 0 0
vpol cal_pol 0 0
vhi hi 0 0
vlo lo 0 {vdd}

* TEST CURRENT
* 10 uA out of each summing node; vcm, the switch's far end, is swept across 0.65 to
* 1.15 V
vvcm vcm 0 0.9
ibp sump 0 10u
ibn sumn 0 10u
xdut vdd 0 vcm vcm vcm vcm selp seln sump sumn outp outn refp refn vcm
+ ps psb pse pseb pa pab sel_in cal cal_pol 0 0 0 0 0 0 hi lo troca_mdac

* OTA AND COMPARATOR INPUT LOAD
csump sump 0 30f
csumn sumn 0 30f
cselp selp 0 40f
cseln seln 0 40f
coutp outp 0 1p
coutn outn 0 1p

.dc vvcm 0.65 1.15 0.01
.control
set num_threads=1
run
let ron_p = (v(vcm) - v(sump))/10u
let ron_n = (v(vcm) - v(sumn))/10u
meas dc ron_top_p max ron_p
meas dc ron_top_n max ron_n
echo "ron_ohm = $&ron_top_p"
echo "ron_ohm = $&ron_top_n"
.endc
.end
