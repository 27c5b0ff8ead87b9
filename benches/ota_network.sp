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
* Its latches are closed in its sampling phase, so the operating point is pointed at
* loop mode, no calibration and trim code 32.
xnext_mdac vdd 0 net_in net_in outp outn next_selp next_seln next_sump next_sumn next_outp
+ next_outn refp refn vcm net_on net_off net_on net_off net_off net_on net_off net_off net_off
+ net_on net_off net_off net_off net_off net_off net_off net_on troca_mdac
xnext_ota vdd 0 net_bias next_sumn next_sump next_outp next_outn vcm net_on net_off net_off
+ net_on troca_ota
xnext_hi vdd 0 net_off next_selp next_seln net_tap5 net_tap3 next_hi next_hib troca_comparator
xnext_lo vdd 0 net_off next_selp next_seln net_tap3 net_tap5 next_lo next_lob troca_comparator
.nodeset v(xnext_mdac.xlsel.x)=0 v(xnext_mdac.xlcal.x)=0 v(xnext_mdac.xlpol.x)=0
.nodeset v(xnext_mdac.xlforce.x)=0 v(xnext_mdac.xlt5.x)={vdd} v(xnext_mdac.xlt4.x)=0
.nodeset v(xnext_mdac.xlt3.x)=0 v(xnext_mdac.xlt2.x)=0 v(xnext_mdac.xlt1.x)=0
.nodeset v(xnext_mdac.xlt0.x)=0

* NEXT STAGE BIAS AND THRESHOLDS
* The next OTA's bias input takes 10 uA, as from the reference, and the thresholds
* sit at the ladder's taps.
inet_bias net_bias 0 10u
vnet_tap3 net_tap3 0 0.8375
vnet_tap5 net_tap5 0 0.9625
