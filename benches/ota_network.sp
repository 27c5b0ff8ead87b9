* The OTA's feedback network and load in the amplify phase, held: its own stage's MDAC
* with the phases at their amplify levels, trim code 32 and D = 0, and the next stage's
* MDAC, OTA and comparators at their sampling levels with the next MDAC in loop mode, so
* its Cs, Cf and selected trim units sample this OTA's outputs. The including deck
* provides vdd, vcm, refp, refn and the nets sump, sumn, outp and outn.

* HELD PHASES AND CONTROLS
vnet_on net_on 0 {vdd}
vnet_off net_off 0 0
vnet_vcm net_in 0 0.9

* OWN STAGE
* The decks take sump as the OTA's non-inverting input, so the MDAC's P side flips to outn.
xnet_mdac vdd 0 net_in net_in net_in net_in net_selp net_seln sump sumn outn outp refp refn vcm
+ net_off net_on net_off net_on net_on net_off net_on net_off net_off
+ net_on net_off net_off net_off net_off net_off net_off net_on troca_mdac

* NEXT STAGE
* Its control latches are closed in its sampling phase, so the operating point could
* take either state of each (see HELD LATCHES).
xnext_mdac vdd 0 net_in net_in outp outn next_selp next_seln next_sump next_sumn next_outp
+ next_outn refp refn vcm net_on net_off net_on net_off net_off net_on net_off net_off net_off
+ net_on net_off net_off net_off net_off net_off net_off net_on troca_mdac
xnext_ota vdd 0 net_bias next_sumn next_sump next_outp next_outn vcm net_on net_off net_off
+ net_on troca_ota
xnext_hi vdd 0 net_off next_selp next_seln net_tap5 net_tap3 next_hi next_hib troca_comparator
xnext_lo vdd 0 net_off next_selp next_seln net_tap3 net_tap5 next_lo next_lob troca_comparator
xnext_held_schematic xnext_mdac.xlsel.x xnext_mdac.xlcal.x xnext_mdac.xlpol.x
+ xnext_mdac.xlforce.x xnext_mdac.xlt5.x xnext_mdac.xlt4.x xnext_mdac.xlt3.x
+ xnext_mdac.xlt2.x xnext_mdac.xlt1.x xnext_mdac.xlt0.x vdd 0 held_loop_code32
xnext_held_extracted xnext_mdac.xlsel_x xnext_mdac.xlcal_x xnext_mdac.xlpol_x
+ xnext_mdac.xlforce_x xnext_mdac.xlt5_x xnext_mdac.xlt4_x xnext_mdac.xlt3_x
+ xnext_mdac.xlt2_x xnext_mdac.xlt1_x xnext_mdac.xlt0_x vdd 0 held_loop_code32

* HELD LATCHES
* A .nodeset is dropped by the gmin stepping that some corners fall back to, and then
* every closed latch settled at 0 (trim code 0). These ties hold each latch's storage
* node in loop mode, no calibration and trim code 32, and carry no current in that
* state. Each MDAC gets one set of ties under the schematic's node names and one under
* the extraction's, and the names that the netlist lacks become nodes of their own.
* benches/held_latches.inc reads the state back at the latch outputs.
.subckt held_loop_code32 sel cal pol force t5 t4 t3 t2 t1 t0 vdd vss
rsel sel vss 10k
rcal cal vss 10k
rpol pol vss 10k
rforce force vss 10k
rt5 t5 vdd 10k
rt4 t4 vss 10k
rt3 t3 vss 10k
rt2 t2 vss 10k
rt1 t1 vss 10k
rt0 t0 vss 10k
.ends held_loop_code32

* NEXT STAGE BIAS AND THRESHOLDS
* The next OTA's bias input takes 10 uA, as from the reference, and the thresholds
* sit at the ladder's taps.
inet_bias net_bias 0 10u
vnet_tap3 net_tap3 0 0.8375
vnet_tap5 net_tap5 0 0.9625
