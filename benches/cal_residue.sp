TROCA calibration residue of stage A in one arrangement at trim code 22

.include $ROOT/spice/troca_stage.sp
.include $ROOT/spice/troca_loop.sp

* Code 22 sets Cf ten steps (1 %) below Cs, so the residue m Vref is near +5 mV. A DAC
* left unforced would add a full reference step (0.5 V) to it.
.param period=100n code=22
.include $ROOT/benches/fixture.sp

* KLU solves the loop about twice as fast as the default sparse solver.
.options klu

* INPUT
* 0.2 V differential, over the upper threshold, so the comparators ask for D = +1 in
* the calibration sample's amplify phase and only the DAC-zero force keeps it at 0.
vinp inp_source 0 1.0
vinn inn_source 0 0.8
rinp inp_source vinp 1k
rinn inn_source vinn 1k

* CONTROLS
* cal_a in cycle 5 only, after the four cycles of warm-up that the stage bench also
* takes; A samples the references in its second half and amplifies with the DAC forced
* to zero in the first half of cycle 6
.func rise(c) {(c + 1)*period + 1n}
vsel sel_source 0 {vdd}
vcala cal_a_source 0 pwl(0 0 {rise(5)} 0 {rise(5)+0.5n} {vdd} {rise(6)} {vdd} {rise(6)+0.5n} 0)
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
vt5 trim5_source 0 {vdd*bit(code, 5)}
vt4 trim4_source 0 {vdd*bit(code, 4)}
vt3 trim3_source 0 {vdd*bit(code, 3)}
vt2 trim2_source 0 {vdd*bit(code, 2)}
vt1 trim1_source 0 {vdd*bit(code, 1)}
vt0 trim0_source 0 {vdd*bit(code, 0)}
xbsel sel_source 0 0 vdd vdd sel_in sky130_fd_sc_hd__buf_2
xbcala cal_a_source 0 0 vdd vdd cal_a sky130_fd_sc_hd__buf_2
xbt5 trim5_source 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2
xbt4 trim4_source 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbt3 trim3_source 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbt2 trim2_source 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbt1 trim1_source 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbt0 trim0_source 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2

* LOOP
* B keeps its reset trim code and takes no calibration sample
xloop vdd 0 clk vinp vinn refp refn vcm sel_in cal_a 0 0
+ trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 0 0 0 0
+ a_hi a_lo b_hi b_lo troca_loop

.control
save v(xloop.aoutp) v(xloop.aoutn)
tran 1n 0.8u
let va = v(xloop.aoutp) - v(xloop.aoutn)
let level = -10
meas tran level find va at=0.749u
if level lt -5
  echo "ERROR: residue measure failed"
end
let residue = 1000 * level
echo "residue_mv = $&residue"
.endc
.end
