* Transmission gate for every signal switch of the stage. lvt on both halves, because
* at 1.62 V and -40 C a standard-threshold gate is nearly off near 0.9 V. 8/16 um keeps
* Ron at 1.52 kOhm worst case at ss_cold over 0.65 to 1.15 V (switch bench).
.subckt troca_mdac_switch a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends troca_mdac_switch

* Mode and calibration-select switch, two signal switches in parallel. Both sit in
* series with the bottom-plate switch between the previous stage's output and Cs or
* Cf, and at ss_cold one 8/16 um gate each left that stage 0.2 % short of settling
* (loop notes).
.subckt troca_mdac_switch_pair a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends troca_mdac_switch_pair

* Trim unit switch. It carries 85 fF at most and sits behind the 21 fF bridge, so Ron
* near 6 kOhm costs nothing in settling.
.subckt troca_mdac_trim_switch a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends troca_mdac_trim_switch

* Static latch, transparent while g is high. A weak long-channel keeper holds the
* stored level and is simply overdriven by the input gate when transparent. The pass
* gate is lvt: with regular devices at ss_cold its NMOS is nearly off above 0.6 V and
* its PMOS weak, so the force latch, fed by the cal latch's output inverter, stalled
* at 0.65 V against the keeper and never forced the DAC to zero (loop notes).
.subckt troca_mdac_latch d g gb q qb vdd vss
xpn d g x vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpp d gb x vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi1n qb x vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xi1p qb x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkn x qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkp x qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2n q qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xi2p q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends troca_mdac_latch

.subckt troca_mdac vdd vss vinp vinn loopp loopn selp seln sump sumn outp outn refp refn vcm
+ ps psb pse pseb pa pab sel_in cal cal_pol trim5 trim4 trim3 trim2 trim1 trim0 hi lo

* CONTROL LATCHES
* Transparent in the stage's own amplify phase, so a control edge from the controller
* can never race the end of sampling.
xlsel sel_in pa pab sel sel_b vdd vss troca_mdac_latch
xlcal cal pa pab calon cal_b vdd vss troca_mdac_latch
xlpol cal_pol pa pab pol pol_b vdd vss troca_mdac_latch
xlt5 trim5 pa pab t5 t5_b vdd vss troca_mdac_latch
xlt4 trim4 pa pab t4 t4_b vdd vss troca_mdac_latch
xlt3 trim3 pa pab t3 t3_b vdd vss troca_mdac_latch
xlt2 trim2 pa pab t2 t2_b vdd vss troca_mdac_latch
xlt1 trim1 pa pab t1 t1_b vdd vss troca_mdac_latch
xlt0 trim0 pa pab t0 t0_b vdd vss troca_mdac_latch

* DAC-zero force for the amplify phase after a calibration sample
xlforce calon ps psb force force_b vdd vss troca_mdac_latch

* CALIBRATION SOURCE SELECT
* arrangement 0: Cs takes refp and Cf refn on the P side; arrangement 1 swaps them.
* Both decodes take the latched pol, so cal_pol can change in the stage's sampling phase.
xcal0 cal_b pol vss vss vdd vdd arr0 sky130_fd_sc_hd__nor2_2
xcal1 cal_b pol_b vss vss vdd vdd arr1 sky130_fd_sc_hd__nor2_2
xcal0i arr0 vss vss vdd vdd arr0_b sky130_fd_sc_hd__inv_2
xcal1i arr1 vss vss vdd vdd arr1_b sky130_fd_sc_hd__inv_2

* DAC DECODE
* D = +1 for hi = lo = 1, -1 for hi = lo = 0, 0 otherwise; the decision arrives after pa
* may already be high, and a late one near a threshold only costs settling.
xdhl hi lo vss vss vdd vdd both sky130_fd_sc_hd__and2_2
xdnl hi lo vss vss vdd vdd none sky130_fd_sc_hd__nor2_2
xdx hi lo vss vss vdd vdd mid sky130_fd_sc_hd__xor2_1
xdp pa both force_b vss vss vdd vdd dacp sky130_fd_sc_hd__and3_2
xdm pa none force_b vss vss vdd vdd dacm sky130_fd_sc_hd__and3_2
xdz force mid pa vss vss vdd vdd dacz sky130_fd_sc_hd__o21a_2
xdpi dacp vss vss vdd vdd dacp_b sky130_fd_sc_hd__inv_4
xdmi dacm vss vss vdd vdd dacm_b sky130_fd_sc_hd__inv_4
xdzi dacz vss vss vdd vdd dacz_b sky130_fd_sc_hd__inv_4

* P SIDE
* mode switch; its output selp is what the comparators watch
xmip vinp selp sel sel_b vdd vss troca_mdac_switch_pair
xmlp loopp selp sel_b sel vdd vss troca_mdac_switch_pair

* sampling sources of Cs and Cf
xsnp selp csrcp cal_b calon vdd vss troca_mdac_switch_pair
xsfp selp fsrcp cal_b calon vdd vss troca_mdac_switch_pair
xs0p refp csrcp arr0 arr0_b vdd vss troca_mdac_switch
xf0p refn fsrcp arr0 arr0_b vdd vss troca_mdac_switch
xs1p refn csrcp arr1 arr1_b vdd vss troca_mdac_switch
xf1p refp fsrcp arr1 arr1_b vdd vss troca_mdac_switch

* bottom plates sample in ps, top plates and bridge reset in the earlier pse
xbsp csrcp bsp ps psb vdd vss troca_mdac_switch
xbfp fsrcp bfp ps psb vdd vss troca_mdac_switch
xtop sump vcm pse pseb vdd vss troca_mdac_switch
xbrp brp vcm pse pseb vdd vss troca_mdac_trim_switch

* flip-around and DAC
xfbp bfp outp pa pab vdd vss troca_mdac_switch
xdpp bsp refp dacp dacp_b vdd vss troca_mdac_switch
xdmp bsp refn dacm dacm_b vdd vss troca_mdac_switch
xdzp bsp vcm dacz dacz_b vdd vss troca_mdac_switch

* Cs 300 fF as two 150 fF units, Cf fixed part as two 145.2 fF units (Cs less 32 trim
* steps, so code 32 gives Cf = Cs). Top plates on the summing node.
xcs1p sump bsp sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcs2p sump bsp sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcf1p sump bfp sky130_fd_pr__cap_mim_m3_1 w=8.37 l=8.37
xcf2p sump bfp sky130_fd_pr__cap_mim_m3_1 w=8.37 l=8.37

* trim bridge, 21 fF, gives a step of 2.65 x 21 / (167 + 21) = 0.296 fF (0.1 % of Cf)
xcbp sump brp sky130_fd_pr__cap_mim_m3_1 w=3.09 l=3.09

* trim bits; an unselected unit sits at vcm in both phases
xtsp5 tbp5 bfp t5 t5_b vdd vss troca_mdac_trim_switch
xtsp4 tbp4 bfp t4 t4_b vdd vss troca_mdac_trim_switch
xtsp3 tbp3 bfp t3 t3_b vdd vss troca_mdac_trim_switch
xtsp2 tbp2 bfp t2 t2_b vdd vss troca_mdac_trim_switch
xtsp1 tbp1 bfp t1 t1_b vdd vss troca_mdac_trim_switch
xtsp0 tbp0 bfp t0 t0_b vdd vss troca_mdac_trim_switch
xtvp5 tbp5 vcm t5_b t5 vdd vss troca_mdac_trim_switch
xtvp4 tbp4 vcm t4_b t4 vdd vss troca_mdac_trim_switch
xtvp3 tbp3 vcm t3_b t3 vdd vss troca_mdac_trim_switch
xtvp2 tbp2 vcm t2_b t2 vdd vss troca_mdac_trim_switch
xtvp1 tbp1 vcm t1_b t1 vdd vss troca_mdac_trim_switch
xtvp0 tbp0 vcm t0_b t0 vdd vss troca_mdac_trim_switch

* 63 units of 1 x 1 um, each its own instance so that each draws its own mismatch
xtup0_0 brp tbp0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup1_0 brp tbp1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup1_1 brp tbp1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup2_0 brp tbp2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup2_1 brp tbp2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup2_2 brp tbp2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup2_3 brp tbp2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup3_0 brp tbp3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup3_1 brp tbp3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup3_2 brp tbp3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup3_3 brp tbp3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup3_4 brp tbp3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup3_5 brp tbp3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup3_6 brp tbp3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup3_7 brp tbp3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup4_0 brp tbp4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup4_1 brp tbp4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup4_2 brp tbp4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup4_3 brp tbp4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup4_4 brp tbp4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup4_5 brp tbp4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup4_6 brp tbp4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup4_7 brp tbp4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup4_8 brp tbp4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup4_9 brp tbp4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup4_10 brp tbp4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup4_11 brp tbp4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup4_12 brp tbp4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup4_13 brp tbp4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup4_14 brp tbp4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup4_15 brp tbp4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup5_0 brp tbp5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup5_1 brp tbp5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup5_2 brp tbp5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup5_3 brp tbp5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup5_4 brp tbp5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup5_5 brp tbp5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup5_6 brp tbp5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup5_7 brp tbp5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup5_8 brp tbp5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup5_9 brp tbp5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup5_10 brp tbp5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup5_11 brp tbp5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup5_12 brp tbp5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup5_13 brp tbp5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup5_14 brp tbp5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup5_15 brp tbp5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup5_16 brp tbp5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup5_17 brp tbp5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup5_18 brp tbp5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup5_19 brp tbp5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup5_20 brp tbp5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup5_21 brp tbp5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup5_22 brp tbp5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup5_23 brp tbp5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup5_24 brp tbp5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup5_25 brp tbp5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup5_26 brp tbp5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup5_27 brp tbp5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup5_28 brp tbp5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup5_29 brp tbp5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup5_30 brp tbp5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtup5_31 brp tbp5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* N SIDE
* mode switch
xmin vinn seln sel sel_b vdd vss troca_mdac_switch_pair
xmln loopn seln sel_b sel vdd vss troca_mdac_switch_pair

* sampling sources of Cs and Cf
xsnn seln csrcn cal_b calon vdd vss troca_mdac_switch_pair
xsfn seln fsrcn cal_b calon vdd vss troca_mdac_switch_pair
xs0n refn csrcn arr0 arr0_b vdd vss troca_mdac_switch
xf0n refp fsrcn arr0 arr0_b vdd vss troca_mdac_switch
xs1n refp csrcn arr1 arr1_b vdd vss troca_mdac_switch
xf1n refn fsrcn arr1 arr1_b vdd vss troca_mdac_switch

* bottom plates sample in ps, top plates and bridge reset in the earlier pse
xbsn csrcn bsn ps psb vdd vss troca_mdac_switch
xbfn fsrcn bfn ps psb vdd vss troca_mdac_switch
xton sumn vcm pse pseb vdd vss troca_mdac_switch
xbrn brn vcm pse pseb vdd vss troca_mdac_trim_switch

* flip-around and DAC
xfbn bfn outn pa pab vdd vss troca_mdac_switch
xdpn bsn refn dacp dacp_b vdd vss troca_mdac_switch
xdmn bsn refp dacm dacm_b vdd vss troca_mdac_switch
xdzn bsn vcm dacz dacz_b vdd vss troca_mdac_switch

xcs1n sumn bsn sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcs2n sumn bsn sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcf1n sumn bfn sky130_fd_pr__cap_mim_m3_1 w=8.37 l=8.37
xcf2n sumn bfn sky130_fd_pr__cap_mim_m3_1 w=8.37 l=8.37

xcbn sumn brn sky130_fd_pr__cap_mim_m3_1 w=3.09 l=3.09

* trim bits; an unselected unit sits at vcm in both phases
xtsn5 tbn5 bfn t5 t5_b vdd vss troca_mdac_trim_switch
xtsn4 tbn4 bfn t4 t4_b vdd vss troca_mdac_trim_switch
xtsn3 tbn3 bfn t3 t3_b vdd vss troca_mdac_trim_switch
xtsn2 tbn2 bfn t2 t2_b vdd vss troca_mdac_trim_switch
xtsn1 tbn1 bfn t1 t1_b vdd vss troca_mdac_trim_switch
xtsn0 tbn0 bfn t0 t0_b vdd vss troca_mdac_trim_switch
xtvn5 tbn5 vcm t5_b t5 vdd vss troca_mdac_trim_switch
xtvn4 tbn4 vcm t4_b t4 vdd vss troca_mdac_trim_switch
xtvn3 tbn3 vcm t3_b t3 vdd vss troca_mdac_trim_switch
xtvn2 tbn2 vcm t2_b t2 vdd vss troca_mdac_trim_switch
xtvn1 tbn1 vcm t1_b t1 vdd vss troca_mdac_trim_switch
xtvn0 tbn0 vcm t0_b t0 vdd vss troca_mdac_trim_switch

xtun0_0 brn tbn0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun1_0 brn tbn1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun1_1 brn tbn1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun2_0 brn tbn2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun2_1 brn tbn2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun2_2 brn tbn2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun2_3 brn tbn2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun3_0 brn tbn3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun3_1 brn tbn3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun3_2 brn tbn3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun3_3 brn tbn3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun3_4 brn tbn3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun3_5 brn tbn3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun3_6 brn tbn3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun3_7 brn tbn3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun4_0 brn tbn4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun4_1 brn tbn4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun4_2 brn tbn4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun4_3 brn tbn4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun4_4 brn tbn4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun4_5 brn tbn4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun4_6 brn tbn4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun4_7 brn tbn4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun4_8 brn tbn4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun4_9 brn tbn4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun4_10 brn tbn4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun4_11 brn tbn4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun4_12 brn tbn4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun4_13 brn tbn4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun4_14 brn tbn4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun4_15 brn tbn4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun5_0 brn tbn5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun5_1 brn tbn5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun5_2 brn tbn5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun5_3 brn tbn5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun5_4 brn tbn5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun5_5 brn tbn5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun5_6 brn tbn5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun5_7 brn tbn5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun5_8 brn tbn5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun5_9 brn tbn5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun5_10 brn tbn5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun5_11 brn tbn5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun5_12 brn tbn5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun5_13 brn tbn5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun5_14 brn tbn5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun5_15 brn tbn5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun5_16 brn tbn5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun5_17 brn tbn5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun5_18 brn tbn5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun5_19 brn tbn5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun5_20 brn tbn5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun5_21 brn tbn5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun5_22 brn tbn5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun5_23 brn tbn5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun5_24 brn tbn5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun5_25 brn tbn5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun5_26 brn tbn5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun5_27 brn tbn5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun5_28 brn tbn5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun5_29 brn tbn5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun5_30 brn tbn5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xtun5_31 brn tbn5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

.ends troca_mdac
