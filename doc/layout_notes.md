# SIG-DAC array layout

The SIG-DAC array (cells/sigdac_array.spice) is drawn by layout/sigdac_array.tcl in Magic, from the kit's device generators for the MIM units and every MOSFET. `make layout` writes build/layout/sigdac_array.gds, and `make layout-png` draws doc/sigdac_array.png from it. The script takes the group table, driver widths, the count of whole fixed units and the trim size from `python3 -m sar7.arrays --layout-params`, so a retrim of Cp_top in the generator moves the layout with it.

![SIG-DAC array](sigdac_array.png)

## Arrangement

The P array sits on the left and the N array on the right. The N side is the mirror image of the P side about the centre line of the drivers, so the two sides see the same wiring. Each side is a grid of 14 by 15 unit slots at a pitch of 5.0 by 5.4 um:

- The 144 switched units form a 12 by 12 block. The upper six rows follow a fixed pattern of unit pairs (falling half left, rising half right), and the lower six rows are the same pattern turned by 180 degrees about the array centre. Every half of every group therefore has its centroid exactly at the array centre.
- A middle row between the two halves holds the fixed units and the trim capacitor around the centre, with dummies on either side.
- A ring of dummy units surrounds the block. Dummies have both plates on VSS, so LVS drops them.

| Item | Per side |
|---|---|
| Switched units | 144 |
| Fixed units, whole and trim | 3 and one of 2.54 um (F_S of 3.73 units, from the retrimmed Cp_top of 5.4 fF) |
| Dummies, ring and middle row | 54 and 10 |
| Bottom-plate nets | 12, one band of drivers each |

The top plate runs in metal4 along each row and joins a metal5 trunk down the array centre, which carries the TOPP or TOPN label. Each bottom plate is a metal3 plate wider than its capacitor, reached from below by a via2 on a metal2 track under its row. A row carries at most ten tracks, and each track runs to a metal3 bus column between the array and the drivers. The generator's own bottom-plate via3 and metal4 tab are erased from the unit cell, because that metal4 would run under the top-plate strip.

The drivers sit in bands, one per bottom-plate net, each in the metal2 channel between two unit rows so that its output bar reaches its bus column without crossing a track. A band holds the NMOS, the VREF rail, the driver PMOS in a common n-well at VREF and, for B2 and A3, the input transmission gate with its pfet in an n-well at VDD. SMP, SMPB and VDD rails are shared by both sides between the two driver columns. The input nfet's guard ring is a substrate tap with no metal of its own.

## Results

The layout measures 222.6 by 80.0 um (17,805 um2). Figures below are from `signoff run signoff/sigdac.toml` on the extracted array (Magic, capacitance only), with the bootstrapped switches and decaps as schematic neighbours.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | 0 errors |
| LVS, netgen | match |
| Cp_top, TOPP and TOPN to every net that does not move with a group | 25.5 fF each |
| Top plate to bottom-plate wiring | about 1.3 fF a unit, which moves with its group |

| Corner | Largest weight error | Move | Unit step |
|---|---|---|---|
| tt | 0.036 LSB | A1 | 16.30 mV |
| ss_cold | 0.031 LSB | A1 | 16.32 mV |
| ff_hot | 0.043 LSB | A1 | 16.28 mV |

The weight row (sigdac_weights) moves each group down and up in turn (the falling half on one side with the rising half on the other), undoes the move 8 ns later, and takes the step of each top plate as the mean of the move and its undo, which removes a linear hold drift. Weights are scaled to the mean unit of all twelve moves, so a common error in every unit, such as the 1.3 fF of wiring, does not count. The bound of 0.2 LSB holds because cycles 3 and 4 absorb no error, so a weight error reaches the code directly.

Cp_top is printed with the weights at every corner (cp_top_p_ff and cp_top_n_ff) by sar7/parasitics.py, which sums the extracted capacitors between a top plate and every net other than its own side's bottom plates. The MIM units are devices, not wiring, so they are not counted, and wiring from a top plate to a bottom plate moves with its group.

A1 reads low by about 0.04 LSB at every corner. Its units carry slightly less top-plate to bottom-plate wiring than the average in the extraction (1.29 fF against 1.32 fF a unit), and B2 slightly more (1.40 fF), which gives the largest positive error of about 0.02 LSB.

## Converter on the extracted array

signoff/sar7.toml gives sigdac_array its layout, so the converter benches simulate the extracted array. One dac_ratio run at tt (`signoff sim signoff/sar7.toml dac_ratio --corner tt`) shows the shift against the schematic run of the same bench (`--schematic`):

| Figure | Schematic | Extracted array |
|---|---|---|
| Unit move at the comparator | 14.81 mV | 14.86 mV |
| sampled_gain | -1.10 % | -0.57 % |
| ref_ratio_p1 | 1.93 % | 1.53 % |
| ref_ratio_p2 | 0.02 % | -0.31 % |
| ref_ratio_p3 | -0.64 % | -0.94 % |
| ref_ratio_p4 | -1.12 % | -1.33 % |

These figures are from the first extraction, with the fixed units still on the schematic's Cp_top of 41 fF. The generator's Cp_top was then retrimmed to 5.4 fF from the sampled gain on the extracted array, and the REF-DAC with it (README, Results). The trim is much smaller than the array's own 25.5 fF because the isolation switches' boost charge, drawn in proportion to the top-plate level, acts as a gain term of about 1 %.

The whole `signoff run signoff/sigdac.toml` passes in 66 to 100 s of wall time and 185 to 290 s of CPU, depending on the load of the machine, with its three corners run side by side. Each weight run takes about a minute.

## Planted fault

tests/faults/unit_on_wrong_track.patch puts the bottom-plate via of one A1 falling-half unit on the B1 falling-half track. LVS reports A1U with 31 units and B1U with 17 on each side, so the fault is caught by the lvs check.

## Failures met

**Stale views doubled every instance.** The second build reported 11,492 DRC errors, most of them subcells that overlap. Magic loads a saved .mag of the same name before the script draws into it, so every device and unit was placed twice. The script now deletes the sigdac_*.mag views in build/layout before it draws.

**Fingers of 2 and 3 um where 2.56 was meant.** LVS found the A1 driver pfet at W = 51 against 64 (and B1 at 27, A2 at 21). Tcl divides integers as integers, so 64/25 gave 2 and the finger search picked the wrong count. Widths are now divided as doubles.

**Metal1 notches at the via pads.** Magic reported 320 met1.2 errors where a 0.26 um via1 pad met the generator's 0.23 um source or drain strip. Every strip is now widened to the via metal over its whole length, and the gate link moved out to keep 0.14 um from the wider strip.

**Tap distance of the input nfet.** The input nfet was first drawn without a guard ring, and Magic reported LU.2 (more than 15 um from a p-tap). Its ring is now drawn as a bare substrate tap.

**Measures not visible to echo.** The first weight bench used `.meas` in the netlist, whose results ngspice does not keep as vectors, so `echo $&name` failed, and `v(topp,topn)` is not a saved vector. The measures now run in the control block, one per top plate.

**Neighbours without layout.** With the bootstrapped switches and decaps listed as cells, signoff judged the weight row on the schematic. They are now included by the deck as schematic neighbours, and the converter's own configuration judges them.
