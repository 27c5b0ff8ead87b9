# Layout notes

## troca_ota

The OTA is drawn by layout/troca_ota.tcl, which places the kit's device generators (guard rings off) in ten rows and wires them with paint. `make build/gds/troca_ota.gds` runs it in build/gds, where it leaves troca_ota.gds and troca_ota.mag. The block is 110.1 um wide and 158.4 um tall (17,444 um2).

### Floorplan
Rows run from vss at the bottom to vdd at the top. Every row is centred on x = 0, with the N half of the circuit on the left and the P half mirrored on the right.

| Row | Devices | Arrangement |
|---|---|---|
| tail | 18 tail units, xmrl, xmnd, xmnpc, xmkb (all 2/1.25) | xmrl in the middle, nine tail units each side, a dummy at each end |
| pair | xmin1 and xmin2 as nine 6/0.6 units each, xmri | a b a b b a b a b r a a b a b b a a b, a dummy at each end |
| cascode | xmkn, xmkd, xmrk, xmkp | xmkn left, xmkp right |
| sink | xms0n to xms6p, xmf0n to xmf1p, xmrb (all 8/1) | common centroid about xmrb (below), a dummy at each end |
| ncascode | xmncn, xmrc, xmncp | mirrored |
| nswitch | xsrn, xsonn, xsshn, xsopn, xmncd | xsshn in the middle |
| pswitch | xsrp, xsonp, xsshp, xsopp, xmpcd | xsshp in the middle |
| pcascode | xmpcn, xmrp, xmpcp | mirrored |
| top_lower | half of each top (nf 18), xmpc, xmpk | mirrored halves |
| top | other half of each top, xmpd, xmrt, xmpn | mirrored halves |

The sink row reads dummy n p n p n p p fp fn r fn fp n n p n p n p dummy, where n and p are the cmb units of sinkn and sinkp and fn and fp the ctrl units. The units of each kind then have their centroid exactly on the copy's sink. Both CMFB sense capacitors sit side by side above the top row, the right one flipped so their bottom plates meet on metal4 in the middle.

The summing inputs enter the pair row's gates through a metal2 line each in the channel above the pair, with a 1 um metal3 stub carrying the port label. The outputs never come below the NMOS cascode row, so the extracted netlist has no capacitance between an input and an output.

### Wiring
- Sources and drains of a wide row are joined by metal2 lines across the devices, one line a net, with via1 only on that net's strips. Narrow switches run their strips down on metal1 to lines under their row.
- Gates are strapped on metal1 at the generator's pads and reach a metal2 line in the channel above the row (below it for the ctrl units of the sink row).
- Lines of one net in different rows are joined by one vertical metal3 trunk. Trunks of the pairs (inp and inn, outp and outn, foldn and foldp, drnn and drnp, sinkn and sinkp) are mirrored about x = 0. vss and vdd have a trunk near each edge.
- Each channel has a tap strip (ptap on vss outside the well, ntap on vdd inside it), and one nwell covers the three PMOS rows.
- Dummies have gate, source and drain on vss, so LVS drops them.

### Sizes the script fixes
Every size and count sits at the top of the script: tail_units (18), tail_size (2/1.25, also used for xmrl, xmnd, xmnpc and xmkb), sink_size (8/1, also xmrc), pair_size (6/0.6, also xmri), input_cascode_size (6/0.5, nine fingers), top_size (22/2, 36 fingers, drawn as two halves), pmos_cascode_size (16/1, 18 fingers, xmrp takes two), nmos_cascode_size (8/1, nine fingers), bias_pmos_size (20/2, two fingers) and cmfb_cap_size (9.7, from which the capacitors' place follows). The switches, xmncd and xmpcd have their sizes in their row lists. The sink and pair patterns are lists next to the sizes, so a change of the number of sink units needs a new pattern there. The number of tail units may change freely, and an odd number puts the extra unit on the right.

### Results
signoff/troca_ota.toml (kind analog) runs DRC, LVS, extraction and one row on the extracted netlist at the four corners. DRC (KLayout and Magic) finds no violation, LVS matches 73 devices and 12 ports, and the extracted wiring is 2,188 fF in all, most of it on vdd and vss (signoff run of 2026-12-21 with the 9.7 um sense capacitors).

| Corner | DC gain, layout (dB) | DC gain, schematic (dB) |
|---|---|---|
| tt | 79.03 | 78.58 |
| ss_hot | 76.73 | 76.39 |
| ss_cold | 78.04 | 77.53 |
| ff_cold | 78.99 | 78.41 |

The row uses benches/ota_gain.sp, the amplify-phase load of ota_loop.sp with an ideal 10 uA bias sink, so that it depends on troca_ota alone. A deck that instantiates troca_bias while troca_bias has no layout (`layout = ""`) is simulated on the schematics only, and its row fails with "troca_bias has no layout yet; met on the schematic".

| Net pair | Wiring to all nets (fF) |
|---|---|
| inp, inn | 18.7, 17.3 |
| outp, outn | 85.9, 83.0 |
| foldn, foldp | 176.4, 173.4 |
| drnn, drnp | 32.1, 32.5 |
| sinkn, sinkp | 37.7, 37.1 |

### Via enclosures on the trunks
- Seen: the first build had 267 Magic DRC errors (met3.4) on via2, and a few on via3 (via3.4, via3.5).
- Cause: the via regions were painted at the cut plus the lower metal's border only (0.32 um), which leaves too little metal3 and metal4 around the cut.
- Fix: via2 regions and the metal3 trunks are 0.36 um wide, and via3 regions 0.4 um.

### MIM capacitor next to the ctrl strap
- Seen: capm.11 errors (capacitor to unrelated metal3 under 1.34 um) between the two sense capacitors and at the output trunks' ends.
- Cause: the generator draws the capacitor off-centre on its bottom plate, so a metal3 strap between the plates came within reach of the right capacitor, and the output trunks stopped 1 um under the plates.
- Fix: the right capacitor is flipped, the bottom plates are joined on metal4 through the generator's own straps, and every trunk ends 1.8 um under the plates.

### Stale GDS after a failed script
- Seen: Magic exits with status 0 after an error in its script (checked with a one-line script), so `make build/gds/troca_ota.gds` would pass on the previous run's GDS.
- Cause: the rule checks only that the GDS exists and is not empty.
- Fix: the Makefile removes the GDS before Magic runs. The script writes the GDS only at its end, so a failure now shows.

### Open
- inp carries 1.4 fF more than inn, because the two gate lines sit at different heights in the channel.
- The block is mostly empty below the PMOS rows, which set its width. Folding the tops into three rows would bring it near 70 um wide.
- Antenna rules are not run, and wire resistance is not extracted.

## troca_mdac

The MDAC is drawn by layout/troca_mdac.tcl. It places the kit's transistor and MIM generators (guard rings off) and the kit's own sky130_fd_sc_hd cells, paints the 1 x 1 um trim units, and wires everything with paint. `make build/gds/troca_mdac.gds` runs it in build/gds and leaves troca_mdac.gds there. The block is 215.4 um wide and 141.5 um tall (30,474 um2).

### Floorplan
The block is built up from the bottom. The P half is on the left and the N half is mirrored on the right.

| Band | Contents |
|---|---|
| gate row | the decode and calibration gates in one row of kit cells, with three tap cells |
| pin levels | one metal2 level for each gate pin, where the pin steps sideways onto its own metal3 column |
| bottom channel | metal2 tracks for the nfet gates, the latch outputs, the gate pins and vss |
| switch row | one column per transmission gate (nfet below, pfet above, one nwell band), two side by side for each mode and calibration-select switch, the ten latches in the middle and tap columns between them |
| top channel | metal2 tracks for the pfet gates and vdd |
| capacitors | Cs and Cf with their dummy ring in the middle, the bridge and the trim array of each half outside |

Each half of Cs and Cf is a 2 x 2 common centroid, with Cs on one diagonal and Cf on the other, and the two halves sit side by side at a pitch of 12.5 by 11 um. A ring of sixteen 8.51 um dummies surrounds all eight units. Every dummy has its plates shorted and tied to vss, so LVS drops it.

Each trim array holds 8 x 8 slots of 1 x 1 um at a pitch of 2.7 um. Bit 5 takes rows 0 to 3, bit 4 rows 4 and 5, bit 3 row 6, and bits 2, 1 and 0 share row 7 with a dummy that is shorted to the bridge node. The 3.09 um bridge sits above its own reset switch between the trim array and the dummy ring.

### Wiring
- A switch column has its source and drain strips on metal1. Signal nets meet them on metal2 body tracks that run across the row at fixed heights, one height a net, with via1 only on that net's strips.
- Gates drop on metal1 to their track in the bottom (nfet) or top (pfet) channel. Tracks span only the columns that reach them. Vias closer than 0.7 um on one track are joined at pad height, which avoids metal2 notches.
- The gate pins rise on metal2, step sideways at their own level and climb on metal3 into the bottom channel. The levels fall from left to right, so no rise crosses a step.
- The five inverted DAC and calibration controls and vdd go between the channels on metal3 links over the latches, and vss rises the same way to the dummies' lines.
- The Cs and Cf top plates reach a metal4 bar between the two unit rows of each half. The bar runs out to the bridge, and the summing net drops from it on metal3 to the top-plate switch, which is the last big column of its half.
- Bottom plates leave on metal3 tabs at the outer edges of the units and run under the array on metal2 (Cs) and metal1 (Cf) to their switch columns.
- Every port is labelled on metal in the top cell.

### Results
signoff/troca_mdac.toml (kind analog) runs DRC, LVS, extraction and two rows from benches/mdac_ac.sp on the extracted netlist. DRC (KLayout and Magic) finds no violation. LVS matches 432 devices and 32 ports (signoff's count, in which parallel devices merge), once the schematic's four wire estimates on the bottom plates were taken out (a drawn block loses its estimates). The extracted wiring is 2,298 fF in all. The table comes from the signoff run of 2026-12-22 with the mode and calibration-select switches doubled, the schematic column from `signoff sim --schematic` the same day.

| Corner | Cs P (fF) | Cf P (fF) | Cf/Cs P | Cf/Cs N | Cf/Cs, schematic | Net coupling P, N (fF) |
|---|---|---|---|---|---|---|
| tt | 315.57 | 315.57 | 0.99998 | 1.00002 | 0.99901 | 0.00001, 0.00002 |
| ss_hot | 357.45 | 358.06 | 1.0017 | 1.0017 | 1.0009 | 0.0001, 0.0001 |
| ss_cold | 357.45 | 358.06 | 1.0017 | 1.0017 | 1.0009 | 0.0005, 0.0005 |
| ff_cold | 276.75 | 276.27 | 0.9982 | 0.9983 | 0.9970 | 0.000002, 0.000002 |

The cap corners move the MIM units and the trim array apart, so the ratio at code 32 moves with them (the schematic reads 0.9970 at ff_cold). The ratio row asks for 0.99 to 1.01, which leaves the trim two thirds of its range for mismatch at every corner. The coupling row (within 0.1 fF) holds at every corner.

### Inverter inputs too close on local interconnect
- Seen: 110 li.3 errors at the latch inverters' inputs.
- Cause: the input stub on local interconnect ran 0.11 um above the part of the nfet gate pad that the vertical gate strap did not cover.
- Fix: the stub covers the whole gate pad.

### Latch-up distance in the latch row
- Seen: 49 LU.2 and LU.3 errors in the middle of the latch row.
- Cause: the only taps of the switch row were at the ends of the latch row and in the switch columns, more than 15 um from the middle latches.
- Fix: tap columns after latches 0, 2, 5 and 7.

### Metal2 notches between close vias
- Seen: met2.2 errors where a latch drop and a gate-pin rise land 0.4 um apart on the vss track.
- Cause: the pads stand 0.06 to 0.09 um proud of the 0.2 um track, which leaves a notch under 0.14 um between them.
- Fix: vias closer than 0.7 um on one track are joined at pad height.

### Singular matrix on the extracted netlist
- Seen: the operating point of the extracted MDAC fell back to a transient start, with singular matrix warnings on unnamed nets.
- Cause: the shorted dummies of the ring were floating.
- Fix: the dummies are tied to vss by metal4 lines under and over the ring.

### Summing node beside an output
- Seen: C(sumn, outn) read 0.098 fF once the top-plate switch was moved two columns from the flip-around switch.
- Cause: the summing strip and the output strip ran side by side, 2.5 um apart, for their whole length.
- Fix: the flip-around switch sits next to the Cs switch, at the inner end of its group. The net coupling is now under 0.002 fF.

### Cf larger than Cs after extraction
- Seen: with the top-plate switch next to the Cs switch, Cf/Cs read 0.9884. With it moved away, 1.0020 (P) and 1.0023 (N).
- Cause: Magic adds about 7 fF of plate fringe to every unit, close to the same fraction of Cs and Cf. The bridge gains 2.5 fF of fringe too, which lifts the trim array's share of Cf at code 32 by about 0.9 fF. In the first arrangement the Cs feed ran 0.55 um from the summing feed for about 19 um, and moving the top-plate switch away took C(bsp, sump) from 18.5 to 14.9 fF.
- Fix: the summing feed is kept away from the Cs and Cf feeds, and a metal2 finger on Cs's bottom plate runs under the summing drop (14.2 um on P, 16.2 um on N) to make up the difference at tt.

### Open
- The summing net runs about 100 um from the bar to its switch, and the block is mostly empty around the gate row and above the switch ends.
- Antenna rules are not run, and wire resistance is not extracted.

### Layout fault
tests/faults/mdac_trim_unit_moved.patch, a deliberate test bug applied to a copy of layout/troca_mdac.tcl, paints one unit of trim bit 2 under bit 1's plate (three units each where the schematic has four and two). signoff/troca_mdac.toml lists it as a [[fault]] that LVS must catch, and it does.

### Calibration decode on the latched cal_pol
The arrangement-0 decode (xcal0) now takes the latched pol, like arrangement 1. In the script the latch's q output drops to the bottom channel and feeds the nor2 in place of the port.

### Latch pass gates in lvt
Every latch's pass gate is now drawn with nfet_01v8_lvt (0.84/0.15 um) and pfet_01v8_lvt (0.84/0.35 um, that device's shortest length) through the same tg procedure as the switches; the cause is in the loop notes (DAC-zero force stalled at ss_cold). signoff/troca_mdac.toml gave SIGNOFF PASS after the change (DRC, LVS, the layout fault caught), run of 2026-12-21.

### Mode and calibration-select switches doubled
Each of these switches is now two columns of the signal switch side by side, whose strips meet on the body tracks. The input and loop nets have tracks of their own (5.5 and 6.0 um above the row's base) to join the second column. The cause is in the loop notes (stage gain short at ss_cold). signoff/troca_mdac.toml gave SIGNOFF PASS after the change (DRC, LVS, both rows, the layout fault), run of 2026-12-22.

## Netlists that the loop benches simulate
- Seen: with Magic's extraction of both drawn blocks the loop benches ran about 1.6 times as long as on the schematics. On the generate deck cut to 2.6 us at tt (one run each, 2026-12-21, same number of time points within 2 %): 327 s extracted, 212 s schematic. Matrix load time went from 162 to 241 s and factor time from 18 to 35 s.
- Cause: Magic writes every gate finger as a transistor of its own (237 in the OTA, 296 in the MDAC, where the schematics write the same devices with nf), and 1,670 wiring capacitors in the MDAC, half of them under 0.1 fF.
- Fix: scripts/reduce_extracted.tcl turns Magic's netlist (signoff extract through the block's own analog configuration) into the one that signoff/troca.toml names under extracted: fingers with the same model, nets, length and finger width become one instance of one finger's width with m the count (237 to 43 in the OTA, 296 to 254 in the MDAC), and coupling under 0.1 fF goes to ground at both nets, except on the floating and residue nets (summing nodes, trim bridges, OTA inputs, outputs), so every net keeps its capacitance. The same cut deck then ran 202 to 217 s.
- A first version wrote each group as one wide transistor with nf, as the schematics write multi-finger devices. The kit's corner threshold shift depends on the instance's width, so the OTA's row of separately drawn tail and sink units no longer matched its one-unit bias copy at ss and ff: in the loop's transient the output common mode sat 30 mV below vcm at ss_cold (against 0.2 mV with m), the comparators then weighted their signal pair less and decided 0 out to 0.18 V, and generate mode read 0.735 at ss_cold in the clean-clone CI run of commit 6783eb4. Written with m, each finger keeps its width and the netlist simulates as Magic's; mult, by which the kit's mismatch draw divides, is set to the count. signoff matches the reduced netlist against the schematic and checks that it holds at least half of Magic's capacitance; the analog configurations keep Magic's own netlist, so the coupling row of design review R7 still reads every capacitor.
- A bypass option on the BSIM4 devices saved 4 % on the same deck and was not kept; dropping the time-step cap of 2 ns added 19 % time points.
