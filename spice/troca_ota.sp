.subckt troca_ota vdd vss ibias inp inn outp outn vcm ps psb pa pab

* BIAS
* ibias is the gate of every PMOS current source, 10 uA at 0.25 uA/um, so the
* tops stay near weak inversion with 0.14 V saturation voltage at ss_hot
xmpd ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpn nb ibias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmnd nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS cascode gate, a weak diode so the sinks keep about 0.3 V across them
xmpc ncas ibias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmncd ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Input cascode gate, the tail's gate voltage plus one cascode's gate-source
* voltage, so the pair keeps about 0.4 V across it
xmpk kcas ibias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmkd kcas kcas kmid vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmkb kmid kmid vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS cascode gate
* Sized for about 0.28 V across the tops at ss_hot. At ss_cold it rests near vss,
* which still leaves the tops 0.17 V against 0.09 V saturation voltage.
xmpcd pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnpc pcas nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CMFB bias, a ninth-scale copy of one half circuit with its input at vcm
* Its sink is diode-connected through the cascode, so cmb is the gate voltage at
* which an output sink takes exactly the folded current. Widths stay at 2 um or
* more, and the wide devices are split into fingers of the copy's width,
* because narrow-width shifts spoil the copy otherwise.
xmrt frep ibias vdd vdd sky130_fd_pr__pfet_01v8 w=88 l=2 nf=4 ad=12.76 as=19.14 pd=89.16 ps=133.7
xmrk frep kcas rdrn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmri rdrn vcm rtail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmrl rtail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrp cmb pcas frep vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xmrc cmb ncas cmr vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrb cmr cmb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* INPUT PAIR
* lvt at moderate inversion for 1.3 mS each at 90 uA at ss_hot. The tail is
* eighteen separate copies of the CMFB copy's tail, because the kit's corner
* threshold shift follows each instance's total width, not its finger width.
xmtail0 tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail1 tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail2 tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail3 tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail4 tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail5 tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail6 tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail7 tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail8 tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail9 tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail10 tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail11 tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail12 tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail13 tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail14 tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail15 tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail16 tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail17 tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin1 drnn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=54 l=0.6 nf=9 ad=8.7 as=8.7 pd=62.9 ps=62.9
xmin2 drnp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=54 l=0.6 nf=9 ad=8.7 as=8.7 pd=62.9 ps=62.9
* Input cascodes keep the pair's output conductance off the fold nodes. The pair's
* drains have about 1 V to spare, so this costs no output swing.
xmkn foldn kcas drnn vss sky130_fd_pr__nfet_01v8_lvt w=54 l=0.5 nf=9 ad=8.7 as=8.7 pd=62.9 ps=62.9
xmkp foldp kcas drnp vss sky130_fd_pr__nfet_01v8_lvt w=54 l=0.5 nf=9 ad=8.7 as=8.7 pd=62.9 ps=62.9

* FOLDED CASCODE
* 215 uA tops leave 124 uA in each output branch at ss_hot. The regular-threshold
* PMOS cascodes keep their output resistance at 0.2 V across, where lvt ones don't.
xmtopn foldn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=792 l=2 nf=36 ad=114.84 as=121.22 pd=802.44 ps=847.02
xmtopp foldp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=792 l=2 nf=36 ad=114.84 as=121.22 pd=802.44 ps=847.02
xmpcn outn pcas foldn vdd sky130_fd_pr__pfet_01v8 w=288 l=1 nf=18 ad=41.76 as=46.4 pd=293.22 ps=325.8
xmpcp outp pcas foldp vdd sky130_fd_pr__pfet_01v8 w=288 l=1 nf=18 ad=41.76 as=46.4 pd=293.22 ps=325.8
xmncn outn ncas sinkn vss sky130_fd_pr__nfet_01v8 w=72 l=1 nf=9 ad=11.6 as=11.6 pd=82.9 ps=82.9
xmncp outp ncas sinkp vss sky130_fd_pr__nfet_01v8 w=72 l=1 nf=9 ad=11.6 as=11.6 pd=82.9 ps=82.9
* Seven of the nine units of each sink sit on the copy's bias and two on the CMFB.
* Each unit is the copy's sink.
xms0n sinkn cmb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms1n sinkn cmb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms2n sinkn cmb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms3n sinkn cmb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms4n sinkn cmb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms5n sinkn cmb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms6n sinkn cmb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms0p sinkp cmb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms1p sinkp cmb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms2p sinkp cmb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms3p sinkp cmb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms4p sinkp cmb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms5p sinkp cmb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms6p sinkp cmb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmf0n sinkn ctrl vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmf1n sinkn ctrl vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmf0p sinkp ctrl vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmf1p sinkp ctrl vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SWITCHED-CAPACITOR CMFB
* About 190 fF each, so the sense divides onto ctrl at about 0.73 against the gates of
* the ctrl sink units, and the output common-mode error over mismatch is about 1.7 times
* smaller than with 4.85 um plates (OTA notes).
xcsp outp ctrl sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7
xcsn outn ctrl sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7

* Minimum gates on ctrl so their charge injection stays near 1 mV. The NMOS is lvt
* because at ss_cold a regular one is nearly off with ctrl at 0.72 V, and the PMOS
* stays regular because an lvt one leaks enough at 125 C to move the AC benches'
* held control node.
xsrn ctrl ps cmb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsrp ctrl psb cmb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT RESET
xsopn outp ps vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsopp outp psb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsonn outn ps vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsonp outn psb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsshn outp ps outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsshp outp psb outn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends troca_ota
