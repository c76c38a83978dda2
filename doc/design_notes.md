# Design notes

Failures met while building the converter, with their cause and fix. Figures come from the schematic, run with `signoff sim signoff/sar7.toml BENCH --corner CORNER`, and name the bench. The comparator in these runs was a first cut, which later work replaced.

## Bottom-plate pull-ups too slow

The first SIG-DAC and REF-DAC drivers had a PMOS of 0.4 um a unit in an n-well at VDD. A 20-unit REF group then took 1.8 ns to rise at tt (debug run of the whole converter), so the REF-DAC had reached 0.77 of its 32-step when P1 rose.

- A PMOS whose source is VREF has only 1.2 V of gate drive. It carries 38 uA/um at tt against 400 uA/um for an NMOS at 1.8 V (operating-point run of single devices), and a well at VDD adds 0.6 V of back bias.
- Fix: the driver PMOS sits in a well at VREF and is ten times wider than the NMOS (2 um a unit in the SIG-DAC, 4 um in the REF-DAC).

## CMP_LOW decided the wrong way at large residues

With a residue of -54 LSB against a threshold of -32 LSB, CMP_LOW reported "above" (dc_codes64 chunk 0 at tt, codes 22 for ideal 6 to 14).

- The comparator gates on CMPP and CMPN sit behind the isolation switches. A 2 um switch left the buses isolated for hundreds of ps while the latch kicked them, and at large residues the kick was larger than the 0.35 V margin.
- Fix: isolation switches of about 100 ohm, which hand the kick to the 3 pF top plate within 20 ps.

## Isolation switch nearly off at ss_cold

At 1.62 V and -40 C a regular-threshold transmission gate passing about 1 V had under 0.2 V of overdrive on both devices. CMPN reached only 0.87 V for a top plate at 0.92 V, 1.5 ns after the switch closed (debug run at ss_cold).

- Fix: low-threshold devices in the isolation switches and in the B2/A3 input switches.

## REF-DAC 32-step late at ss_cold

The hand-over bench at ss_cold showed the REF step starting 1.16 ns after P0 fell, and `dac_ratio` read the threshold at only 48 % of its final value at the P1 edge.

- The steps were gated after the buffered ISO net, four gates behind the hand-over decision, and the REF drivers were weak.
- Fix: the inverted steps, which drive the slow REFP pull-ups, come from a NAND one gate after the hand-over, and complementary step buffers replace the drivers' own inverters. The threshold now reaches 99 % by the P1 edge at every corner (`dac_ratio`, ref_ratio_p1_pct).

## Track and hold overlapped when track started

After the ISOB buffer took on 0.5 pF of switch and driver-enable gates, ISOB reached its off level 350 ps after the input switches had closed (hand-over bench at ss_cold, track_gap_ps of -351).

- Only ISO was sensed before track could start.
- Fix: track waits for both ISO and ISOB, through two extra gates that cost nothing on this edge, and ISO and ISOB have eight-fold inverters.

## REF-DAC unit drifting from the SIG-DAC unit over corners

The REF threshold against the SIG-DAC unit moved from -3.8 % at ss_cold to +6.1 % at ff_hot (`dac_ratio`), beyond the 3 % budget at any trim.

- The SIG top plate carries three comparator gates, the isolation switch and the sampling-switch drain, which do not move with the MIM corner of about 17 %. The REF top plates carried two comparator gates and no switch.
- Fix: a fourth comparator hangs its SIG gates on REFP and REFN, and the REF-DAC carries a replica of the isolation switch and of the sampling-switch drain. The ratio then stays within -2.2 to +2.2 % at the three corners before trimming.

## VCM dragged by the comparator references

With the final comparator, dc_codes64 at tt read 2 LSB low on the last input of several chunks (x = 95.2 read 93). Over nine conversions VCM fell by 12 mV in the first conversion and recovered by 1 to 3 mV a conversion (debug deck with VCM probed, tt).

- CMP_MID's REF pair and the REF-bus dummy sat on VCM and kicked it at every decision, and the 24k divider with 3.6 pF recovered slowly. The REF-DAC buses reset to VCM, while the SIG buses follow the input common mode, and the comparator pairs sit near weak inversion, so a few mV between the two moved the P2 threshold by LSBs.
- A bench that held VCM at 0.6 V through 1 ohm read the same chunk within 1 LSB, which confirmed the cause.
- Fix: the comparator references sit on VCMC, an RC of about 30 ns from VCM, and the divider is 2 x 6k with 10 pF, so VCM recovers within a conversion. This costs 0.12 mW from VREF. Milestone 2 replaced VCMC by the MID hold node and a MIM-decoupled VCM (see "VCM pulled down by the REF resets").

## Converter started from a floating operating point

With P0 low at the operating point, the top plates and REF buses floated at 0.9 V. The first reset dumped their charge into VCM, which then recovered with the divider's 170 ns time constant and shifted every conversion of the run.

- Fix: the benches start with P0 high, so the operating point finds each top plate on its input and each bus on VCM. The first conversion is still discarded.

## Measured ratios biased by unsettled residues

At ss_cold the residue was still moving by 20 mV in the nanosecond before P1, while the B2/A3 start levels and VREF settled, so a sampled gain read at P1 came out 6 % high.

- Cycle 1 absorbs this, so it is no fault of the converter, but it made the bench wrong.
- Fix: `dac_ratio` reads the residues before P2 and P3 and takes the unit from the two 6-unit moves of cycle 2, near VCM, where the comparator gates are nearly linear.

## Measures evaluated twice

A deck whose control block ran `run` evaluated its `.meas` lines twice, and the second pass printed `failed` for every `param` measure, which voided the run.

- Fix: decks that only measure keep `set num_threads=1` in the control block and no `run`. Decks that write waveforms keep `run` and have no `.meas` lines.

## Wrong first-cycle decisions at ss_cold

dc_codes32 at ss_cold read 22 for the ideal codes 16 and 20 (chunk 0), and 105 for 109, 113 and 117 (chunk 3), in milestone 1's full `signoff run`. A debug deck of two conversions at x = 20.66 showed two causes that add up in cycle 1: the falling halves of B2 and A3 still climbing through their stacked pull-ups when P1 rose (130 mV of differential residue between 8.25 ns and P1), and CMP_LOW's SIG gates kicking CMPN by 134 mV through a 370 ohm pass gate.

- Fix: every SIG-DAC pull-up is one PMOS from VREF whose gate logic (`sigdac_logic`) combines the register bit and the driver enable, the isolation switches are bootstrapped, and the REF side mirrors the SIG side.
- dc_codes32 at ss_cold now reads at most 1 LSB on all four chunks with the SIG-DAC array extracted (results in the README).

## VCM pulled down by the REF resets

With the REF-DAC top plates reset through copies of the sampling switch, VCM from a 2 x 30k divider fell from 0.600 to 0.547 V over eight conversions at tt and was still falling (debug deck of nine conversions with VCM probed).

- A bootstrapped switch draws its boost charge from the node its boot capacitor follows, and in the REF reset that charge comes back from VCM. The isolation switches and the comparator kicks also pull both REF top plates about 9 mV low during a conversion, and the next reset restores them from VCM. Together that is about 2 uA at 30 MS/s.
- Fix: the divider is 2 x 10k (60 uA from VREF) with 10 pF of MIM, and its top leg is shorter, so that the REF common mode at the compares sits near the SIG common mode. The remaining difference is the common_mode row (README). The short top leg was later replaced by a return of the resets' charge from VREF, with equal legs ("Codes moved as VCM settled under load").

## Hand-over gap at ff_hot once junctions and wires were added

With junction areas on the phase logic's own gates and estimated wire loads on ISO, ISOB, CLKC, SMP and the REF steps, `handover` read 37 ps at ff_hot against the 100 ps row.

- RSTB, the last of the track switches to open, was not sensed, and the new bootstrapped switch's gate falls about 150 ps after SMP.
- Fix: hold waits for RSTB as well as SMP, the bench reads every switch at its own gate (bootstrapped gates against the lower of their two sides, driver gates against the rail they switch from), and the B2/A3 drivers are enabled by DRV, two gates after ISO. The gap is now 194 ps at ff_hot and 332 ps at ss_cold.

## Isolation switches late at ss_cold

The bootstrapped switch's unboosted lead of 1.2 to 1.8 ns, which the sampling use needs for full-scale steps, left the isolation switches unboosted at P1 at ss_cold. CMPN sat 125 mV below TOPN when CLKC rose (debug deck of four conversions at ss_cold).

- Fix: the isolation instances take a short, strong lead (pull-down 3/0.15 um in place of 0.42/1 um), and their boost follows the 3 pF top plate instead of the bus.

## REF thresholds low at P3 and P4

`dac_ratio` read the P4 threshold 9 to 13 % low and P3 2 to 3 % low at every corner, after the retrim of the REF units.

- The REF isolation switches take their boost charge from the REF-DAC top plates while the 32-step is still moving, so the two sides lose unequal charge. This leaves about 0.1 V_u off every later threshold, which acts as an offset, not as a ratio. It is a fixed threshold error of the kind that design review M11 points at, because cycles 3 and 4 absorb nothing. The milestone 1 sine record was not rerun on the milestone 1 cells, so it is not known whether it was the cause there.
- Starting the REF steps from DRV, after the isolation switches, removed the offset, but left the 32-step at a quarter of its value at the P1 edge at ss_cold, so that timing was dropped.
- Fix: five 2.1 um MIMs in series (0.102 unit) beside the 1-unit group, which takes part in every threshold from P1 to P4. The ratios are now within 2.4 % at every corner.

## Ratios read before the compare at ss_cold

`dac_ratio` read the REF levels at the bench's P edges, 0.4 ns before CLKC rises at ss_cold, and so reported a P1 threshold far from its value at the compare.

- Fix: the bench reads the residues and REF levels where CLKC crosses half supply.

## Sign-off run over its CPU budget

The full `signoff run signoff/sar7.toml` of the milestone 2 circuit took 401 CPU minutes on 8 cores, against a budget of 180 for the whole of CI. Four causes were found with ngspice's `rusage` on copies of the run decks.

- Set-up. SKY130's MOS subcircuits hold every W and L bin, and ngspice expanded them for every instance at a cost that grew with the square of the device count: about 50 s of each converter run went to subcircuit expansion (a test deck of 1000 nfets took 18 s, one of 100 took 0.5 s). ngspice's HSPICE mode keeps only the bins in use and cut this to about 7 s. `dac_ratio` and `cm_check` at tt printed the same figures to every digit.
- Operating point. The series MIM nodes of the REF offset trim have no DC path, so gmin and source stepping failed and every run started from a transient operating point (4 s a run in the offset bench, longer at ss_cold). A 1e12 ohm shunt on every node lets gmin stepping converge in under a second. The shunt leaks 1 pA per volt, below the junction leakage at 125 C. cm_check at tt (`signoff sim`, schematic with the array extracted) moved from 8.23 to 8.05 mV with the different starting state, and dc_codes32 chunk 3 at ss_cold read the same codes.
- Extraction. Magic extracts every finger of the array's drivers and switches as its own device, 300 transistors where the schematic has 64. The converter benches now simulate an extraction of the flattened array with the parallel fingers merged (`make layout`), which has the same capacitances as signoff's own and a fifth fewer transistors in the converter; cm_check at tt read the same 8.05 mV.
- metastable re-read its deck for each of its 21 runs. The bisection now runs as one transient, one conversion a step, and the second search runs only when the first leaves the DREG2 edge open: 6.8 CPU minutes at tt on a loaded machine, against 17.

The time step stays at 50 ps. dc_codes32 chunk 3 at tt read the same codes with 25 ps and changed three codes with 100 ps, and a looser `trtol` of 12 (default 7) changed one code at ss_cold, so the default tolerances stay too.

Later changes, measured on the offset bench and on clean-clone CI runs:

- Operating point. In HSPICE mode the direct solution of the operating point needs about 125 Newton iterations, one over ngspice's default limit of 100, so every run fell back to gmin stepping (about 1,700 iterations, 9 s at tt on the offset front end) and the offset bench paid it on each of its 11 to 13 trials a sample. `itl1=400` in both configurations lets the direct solution converge; dc_codes32, dac_ratio, cm_check, handover, bootstrap_switch, forced_nce, metastable and power at tt, four offset samples and sigdac_weights at ss_cold read the same figures to the last printed digit or within 1 in the fourth.
- Offset trials. The nominal imbalance slopes of the search were 6.7 (P3, P4) and 25 (P1), where the 30 samples of the last full run read about 16 and 40 within 2 mV of the trips, and the step that seeks a bracket overshot by a third of the estimate and 1 mV. With the measured slopes and an overshoot of 15 % and 0.4 mV, four paired samples took 10 to 11 runs in place of 11 to 13 (549 against 623 CPU seconds) and read the same offsets within the 0.4 mV bracket.
- `.ci/run` then took 30.2 minutes and 220 CPU minutes on a clean clone (README), against 36 and 260. Two other clean-clone runs of nearly the same revision took 31.5 and 231, and 27.6 and 209, so runs on this machine vary by about 10 %. The converter benches cost about 20 CPU seconds a conversion, almost all of it in the device evaluation of about 1,000 transistors at 50 ps steps. The 180-minute budget needs fewer devices: the eight bootstrapped switches hold about 380 of them, and each pair on one clock (sampling, REF reset, SIG and REF isolation) could share one clock generator, which would also save power.

## A make target overwrote the sign-off run

`make sampling` called `signoff sim` without `--out`, so it used build/signoff/sar7, the folder of `signoff run`, and emptied it first. Started beside a full sign-off run, it would have deleted that run's decks; the run was stopped and restarted.

- Fix: `make sampling`, `make convert` and `make corners` now write to build/sampling, build/convert and build/corners, as the crossing, sine and mismatch targets already did.

## Sampler bench lost its probes on the merged extraction

`make sampling` at tt stopped with "no such vector xdut.xdac.bp_b2u": the merged extraction named every internal node after Magic's coordinates, so the B2 and A3 bottom plates that the bench reads were gone.

- Fix: `sar7/pex.py` names each extracted net that one device pins down (a device of one model, gated by a port, from that net to another port) as the schematic does, which covers all 24 bottom plates. The connectivity is unchanged, and the bench then ran at both bins.

## Sampler read before the compare

`make sampling` at ss_cold (commit f26715c, schematic with the array extracted) read a sampling gain of 0.585, 4.0 LSB of error and a residue moving at 244 LSB/ns, at both bins. The script read the buses 0.1 ns before P1 crossed half supply, and at ss_cold the SIG isolation switches only close about 0.3 ns before that edge, so the read caught the buses halfway up.

- Fix: `sar7/sampling.py` reads the residue where CLKC first rises through 10 % of VDD, the start of the P1 compare, as `dac_ratio` does since "Ratios read before the compare at ss_cold". With the read at the compare, ss_cold reads 0.24 and 0.29 LSB on the final cells (doc/sampling_notes.md).

## Mismatch draws reassigned by a subcircuit parameter

With the output sizes of dreg made parameters (for the phase-done flags), the full sign-off run on a clean clone of commit 3b530e0 (schematic) read CMP_HIGH's P4 offset sigma at 6.64 mV against the locked 6 mV (5.05 mV in the run before), and one CMP_LOW P1 search of sample 24 ended at its range edge, the trip beyond -52.9 mV. The per-sample offsets had changed sign and size (sample 1 from +7.38 to -7.42 mV, sample 4 from +0.19 to -3.51 mV), far beyond what the circuit changes of the same run moved in paired samples (0.35 mV).

- Cause: ngspice draws each sample's mismatch in the order it expands the devices, and a subcircuit with parameters is expanded apart from the others. The same seeds then land on other devices, so the 30 samples are a new set of draws. With dreg back to fixed sizes and every other change kept, samples 1, 3 and 4 read +7.44, -4.25 and +0.19 mV again.
- Both sets are valid draws of the same comparator. Over the two, the sigmas at P4 read 4.21 and 5.79 mV (CMP_LOW), 4.59 and 4.82 (CMP_MID), 5.05 and 6.52 (CMP_HIGH, population sigma), so the comparator's margin on the 6 mV row is thin, and a larger input pair or a smaller latch-drain contribution is needed for a margin that does not depend on the draws.
- Fix: dreg keeps fixed sizes (the flags' 5.5 uW is given up), and the offset trials range 40 mV from their start in place of 24 mV, so a P1 trip three sigma from nominal is still bracketed.

## Kick bench drove the SIG-DAC logic from ISO

`comparator_kick` wired ISO and ISOB to the DRV and DRVB inputs of `sigdac_logic`, where the converter takes DRV and DRVB from the phase logic, two gates after ISO. The B2/A3 drivers then started two gates early in the bench, and ISO carried their gate logic as an extra load. With the converter's wiring the bench read (`signoff sim` at ss_cold, commit a492b66, schematic with the array extracted) a calibration gain of 0.931 (0.615 before), one wrong decision (CMP_HIGH at +0.96 V_u beyond its P1 threshold, the residue still falling as B2 and A3 settle) and a net kick of 81.2 mV at the +15.8 V_u case.

- Fix: the bench takes DRV and DRVB. The dummy comparator's outputs, which carried two registers in the bench and nothing in the converter, are unloaded. The wrong decision was removed in the circuit by starting DRV from iso_pre ("B2 and A3 still moving at the P1 compare").

## SIG and REF common modes apart at the far-end P1 compares (open)

cm_check reads 8.2 mV at tt, 9.0 at ss_cold and 8.3 at ff_hot against the 3 mV row (`signoff sim`, schematic, with the 2 um decap fingers, against 8.23, 9.03 and 8.34 before them). With B2 and A3 at their start levels before P1 (see "B2 and A3 still moving at the P1 compare", a change that was not kept) it read 7.3 mV at tt and 8.0 at ff_hot, both at the x = 3.6 P1 edge, and 3.6 mV at ss_cold at the P3 edge of x = 124.4. A copy of the bench that also writes the top plates, VCM, the B2/A3 bottom plates and the currents through each isolation and reset switch splits the worst edge into the difference of the top plates 250 ps before the CLKC crossing, how far each side's top plates moved in the next 230 ps, and the difference of the drops across the isolation switches at the read point (mV):

| Corner, edge | top plates 250 ps before | SIG top moves | REF top moves | drop across the switches | read |
|---|---|---|---|---|---|
| tt, P1 of x = 3.6 | -0.5 | -4.5 | -0.9 | -4.2 | -8.2 |
| ff_hot, P1 of x = 3.6 | +0.8 | -12.8 | -5.7 | -1.9 | -8.3 |
| ss_cold, P1 of x = 124.4 | +14.2 | -4.3 | +1.2 | +0.3 | +9.0 |

Four causes add up.

- Kick through the isolation switches. At a far-end residue only one SIG gate conducts when the tails fire. At tt the bus at 1.07 V carries 860 uA of kick at the CLKC crossing against 612 uA on REFP at 0.85 V and 32 to 70 uA on the other two buses, and each switch is 63 ohm, so CMPN sits 55 mV below its top plate and REFP 38 mV below its own. The mean of the two SIG drops is then larger than the mean of the two REF drops (-4.2 mV at the read point at tt, -1.9 at ff_hot, nil at ss_cold, where the kick starts later).
- Top plates of unequal stiffness. 144 of the about 148 units on a SIG top plate reach ground only through their bottom-plate drivers (RC of about 100 ps at tt), while 114 units of each REF top plate are tied to VSS. As CLKC rises, the SIG top plates fall by 1.7 to 2.9 mV at tt (7.5 to 9.9 at ff_hot) against 0 to 0.7 (3.2 to 4.8) on the REF side, at every edge.
- B2 and A3 still moving at P1. At ss_cold the pull-down gates of B2 and A3 are still rising through 1.19 V 250 ps before the P1 edge. The rising halves are then halfway to VREF and the falling halves have not yet left the input level. The pull-ups (3 um a unit) lead the pull-downs (0.2 um a unit), so at mid-scale the SIG common mode is 21 mV high and falling at 65 mV/ns when CLKC rises (+5.8 mV at the read point). At tt the falling halves of the N side start from 1.166 V at x = 3.6 and are still 65 mV above ground 250 ps before P1, which together with the larger kick adds about 1.7 mV at the far ends.
- VCM drifting through the bench. The REF resets draw about 48 fC a conversion from VCM (1.4 uA), and VCM relaxes from its operating-point value with a time constant near 100 ns. The REF top plates follow it from 598.1 to 595.1 mV between the first and third measured conversions at tt, while the SIG top plates stay between 596.8 and 597.8 mV at the same edges, so the later edges of the third conversion read about 5 mV higher than those of the first.

Attempts, each in a scratch copy of the bench (worst edge, schematic):

| Change | tt | ss_cold | ff_hot |
|---|---|---|---|
| none | 8.2 | 9.0 | 8.3 |
| fixed REF units on two bottom plates held at VREF and VSS by devices of SIG-DAC strength | 6.5 | 12.0 | 4.7 |
| the same through 100 ohm of poly | not run | 11.3 | 6.5 |
| VCM decoupling cut from 10 pF to 2.5 pF | 5.9 | 12.0 | 6.0 |
| both of the above, MOS holds | 5.6 | not run | not run |
| MOS holds with 20 pF on VCM | 8.5 | not run | not run |
| a second isolation switch in parallel on every bus | 9.6 | 31.2 | not run |
| B2/A3 drivers at 10 and 0.8 um a unit, DRV and DRVB from 4-fold taps on iso_pre | 7.6 | 3.7 | 7.7 |
| the same drivers, DRV from a 2-fold tap on iso_pre and DRVB after it (not kept, see below) | 7.3 | 3.6 | 8.0 |
| fixed REF units on one bottom plate a side, held on VSS by an always-on NMOS of 0.2 um a unit (`signoff sim`) | 6.78 | 8.91 | 5.51 |
| the same with 57 of the 113 units on VREF through 2 um of PMOS a unit (`signoff sim`) | not run | 11.52 | not run |
| the hold at 0.8 um a unit (`signoff sim`, not kept, see "REF top plates held through an always-on NMOS") | 7.54 | 9.25 | 6.62 |

- The softer REF top plates do follow the SIG ones at the CLKC edge (-2.9 against -2.9 mV at tt), but they also lengthen the tail of the 32-step at ss_cold, where the REF common mode then rises by 2.5 to 4 mV into the P1 edge. No hold value that we tried helps at all three corners, so none of these was kept, and neither was the hold on VSS alone (next section).
- A smaller VCM capacitor recovers VCM within a conversion but leaves the REF top plates' own memory, and the drift grows. A larger one slows the drift without changing where VCM settles.
- A second isolation switch doubles the boost charge drawn from the top plates, lowers VCM further, and leaves the buses 44 mV from their top plates at the far-end P1 edges at ss_cold.
- What is left needs changes outside these blocks: less kick at the conducting SIG gate, a VCM whose loaded level does not depend on the recent conversions, and a VREF that has recovered from the B2/A3 hand-over draw by the P1 compare.

## B2 and A3 still moving at the P1 compare

At ss_cold the B2 and A3 bottom plates were far from their start levels when CLKC rose for P1, which put about 6 mV into the common_mode row and used up part of cycle 1's redundancy. We ran copies of cm_check that also write the eight B2/A3 bottom plates, their pull-up and pull-down gates, DRV, DRVB, ISO and VREF (schematic, SIG-DAC array extracted). Times are taken against the P1 CLKC crossing, at mid-scale (x = 64.3) and at the far ends (x = 3.6 and 124.4, halves with more than 0.3 V to move). A half counts as settled once it is within 1 % of its step of its level at the compare (VREF or ground), and within 3 mV if it starts less than 0.3 V away.

| Corner | Event | Before | After |
|---|---|---|---|
| ss_cold | DRV at half supply | -775 ps | -1114 ps |
| ss_cold | pull-up gates at half supply | -641 ps | -1019 ps |
| ss_cold | pull-down gates at half supply | -359 ps | -888 ps |
| ss_cold | rising halves settled, mid-scale, far ends | +1025, +776 ps | -173, -257 ps |
| ss_cold | falling halves settled, mid-scale, far ends | +925, +726 ps | -531, -498 ps |
| tt | rising halves settled, mid-scale, far ends | -125, -275 ps | -597, -743 ps |
| tt | falling halves settled, mid-scale, far ends | +2, +1 ps | -997, -946 ps |
| ff_hot | rising halves settled, mid-scale, far ends | -407, -601 ps | -829, -929 ps |
| ff_hot | falling halves settled, mid-scale, far ends | -237, -239 ps | -1129, -1079 ps |

- Cause: DRV followed ISO by two gates, and the pull-down gates came one NOR after DRVB, from NORs of minimum size. The pull-downs were 0.2 um a unit. The pull-ups (3 um a unit) have only VREF of gate drive, and at ss_cold a pfet from VREF carries 13 uA/um at 0.3 V across, against 280 uA/um for the nfet at 1.62 V (operating point of single devices). The rising halves then settled with a time constant near 0.3 ns.
- Attempt: DRV starts from iso_pre, in step with ISO, through a small tap and a 16-fold inverter, and DRVB follows DRV. The B2/A3 drivers are 10 um (pull-up) and 0.8 um (pull-down) a unit, and each pull-down NOR is sized for four times its driver nfet. The array and its extraction are regenerated from the same table.
- A first cut hung two 4-fold inverters on iso_pre, one for DRVB and one for DRV. That delayed the REF steps and their overlap with the REF isolation switches' boost, and `dac_ratio` at tt read the P4 threshold at +3.71 % (against +2.09 % before the change, and +1.86 % with the new array alone). With the 2-fold tap it reads +2.41 %.
- At ss_cold the halves with more than 0.3 V to move are within 1 % of the VREF of the same instant by -408 ps at mid-scale and -357 ps at the far ends. VREF itself dips 23 mV about 700 ps before the compare as they draw their charge, and is still 7 to 8 mV under its P1 level at -300 ps, so the rising halves meet the 1 % mark against their level at the compare only at -173 ps (mid-scale) and -257 ps (far ends). The 300 ps aim is therefore met at tt and ff_hot and missed at ss_cold by VREF's recovery, which the pending reference decoupling item covers. The U halves that start near VREF at the far ends are pulled down as the opposite halves fall and sit 13 mV under their P1 level at -300 ps. They come within 3 mV of VREF at -215 ps and of their P1 level at -121 ps.
- The REF steps start 20 ps later at ss_cold with the tap on iso_pre, and they are still the first hold-side control to switch at every corner. The hand-over gap reads 235 ps at tt, 351 at ss_cold and 195 at ff_hot (`handover`, against 331 at ss_cold and 194 at ff_hot before, and 223 at tt in the README's full run).
- Other rows on these cells (`signoff sim`, schematic with the array extracted): `dac_ratio` at tt reads a sampled gain of +0.59 % and P1 to P4 ratios of -1.23, +0.09, +1.90 and +2.41 % (+0.49, -1.25, +0.10, +1.86 and +2.09 % before), and at ss_cold +0.07 % and +0.89, +0.68, +1.22 and +2.47 % (-0.57 % and 0.8, 0.7, 1.2 and 2.4 % in the README's full run). dc_codes32 chunk 3 reads at most 1 LSB at tt and ss_cold, as before (x = 121.45 reads 122 at both, and the input of ideal code 109 reads 110 at ss_cold). `signoff run signoff/sigdac.toml` passes (doc/layout_notes.md).
- Costs: `power` at tt reads 1.18 mW (0.92 from VDD, 0.25 from VREF) against 1.10 mW in the last full run. The B2/A3 pull-up gates now hold about 0.6 pF of gate, which VDD charges once a conversion (about 0.06 mW at 30 MS/s). `forced_nce` at ss_cold still reads 0 LSB and no miss.
- `comparator_kick` at tt reads a net kick of 13.4 mV against 27.0 mV on the base cells (a hand-run copy of the bench), but not because the kick fell. The P1 decision of CMP_HIGH that set the old figure now sits 17.18 V_u beyond its threshold instead of 16.58, outside the bench's 17 V_u window, and its own kick is 25.0 mV against 27.0. The row should not be read as met on this run.
- `comparator_kick` at ss_cold reads a net kick of 97.9 mV, against 40.8 mV on the base cells (hand-run copy). The bench calibrates its cases from the residue at the first P1 edge, and its gain there fell from 0.79 to 0.63 (0.84 at tt on both), so the case meant for +16 V_u sits at +8.9 V_u, where the kick is larger. The decision time reads 1.037 ns (1.034 before), and at ff_hot the bench reads 16.1 mV. A 9.8 ns copy of the calibration run shows the first conversion after the operating point: ISO reaches half supply at 9.01 ns against 8.83 ns on the base cells, after DRV (8.68 ns), so the SIG buses read 387 mV against 470 mV on the top plates at the calibration edge. In the later conversions of cm_check, ISO moves by only 12 ps. Why the first hand-over is slower is not yet traced, and it is open.
- Not kept. On the merged cells, with the kick bench calibrating on conversion 1, `comparator_kick` at ss_cold still read a calibration gain of 0.615 (0.831 at tt) and a net kick of 132.6 mV at the +11.7 V_u case, against 34.9 mV before the change. The same run with the old DRV timing and the new drivers read 131.8 mV and a cm_check of 41.0 mV at ss_cold, so the larger drivers are what slow the P1 settling of the buses behind the isolation switches at ss_cold, and the DRV timing is what brings the common mode in. Together with the power cost on a locked row already over its limit, the converter keeps the 3 and 0.2 um drivers and the old DRV, and the settling of B2 and A3 at ss_cold stays open.

- The first hand-over was not slower in the converter. The kick bench fed ISO and ISOB to the SIG-DAC gate logic where the converter feeds DRV and DRVB ("Kick bench drove the SIG-DAC logic from ISO"), so in that bench the larger drivers loaded ISO itself and the DRV timing never reached them. The rejection above rests on that bench and on the power cost.
- Kept: DRV from a 2-fold tap on iso_pre through a 16-fold inverter, DRVB after DRV, with the 3 and 0.2 um drivers (no change to the array or its layout). On the corrected kick bench (`signoff sim`, SIG-DAC array extracted): cm_check reads 7.87, 3.93 and 7.93 mV at tt, ss_cold and ff_hot (8.25, 9.71 and 7.99 before), comparator_kick reads no wrong decision at any corner with net kicks of 27.4, 33.5 and 31.6 mV (27.9, 81.2 with one wrong decision, and 32.0 before), power at tt 1.122 mW (1.117), hand-over 194 ps at ff_hot and 342 ps at ss_cold, and dc_codes32 at ss_cold at most 1 LSB.
- The P4 threshold moves up with the earlier drivers, most at tt: +1.72 % at tt, +2.17 at ss_cold and -2.22 at ff_hot, and -0.68 to +3.83 % over the 10 CI samples (+0.84, +1.59, -2.93 and -1.31 to +2.89 % before, with the same offset stack). The corner spread and the mismatch spread about tt then no longer fit in +-3 % together, and the offset stack stays at 2.1 um to keep the corner row ("REF offset stack re-centred (not kept)").

## REF offset stack re-centred (not kept)

The P4 threshold read +1.43, +2.16 and -2.34 % at tt, ss_cold and ff_hot, and -0.73 to +3.49 % over the 10 CI samples at tt, two of them outside the +-3 % of ref_ratio_p4_mismatch. Five series MIMs of 2.035 um in place of 2.1 um (0.096 u against 0.102 u) lowered every P4 figure by 0.59 % (`dac_ratio` through `signoff sim`, schematic with the array extracted): +0.84, +1.59 and -2.93 % at the corners and -1.31 to +2.89 % over the samples, both rows met with 0.07 and 0.11 % to spare.

- With DRV from iso_pre, the fast latch-drain release and the 4 um ckdis pull-down, the same stack read +1.00, +1.52 and -3.10 % at the corners and -0.83 to +4.18 % over the samples (sample 6 moved by +1 % and sample 9 by -2.1 %, as the isolation switches' discharge changed). The corners then need the P4 figures raised and the samples need them lowered, so no stack meets both, and the stack is back at 2.1 um for the corner row. ref_ratio_p4_mismatch stays listed.

## REF top plates held through an always-on NMOS (not kept)

In this attempt the fixed units of each REF top plate, 113 units and the trim, sat on one bottom plate a side, held on VSS by an always-on NMOS (gate on VDD) with 1.5 fF of wire a unit on that node. The REF top plates then give way to the comparator kick as the SIG top plates do, so the net kick at a P1 trip and the common-mode difference at the compares fall. At DC the bottom plate sits on VSS, so the thresholds are unchanged once it has settled.

The first hold had the SIG driver's own 0.2 um a unit (22.6 um a side). It took about half of the top-plate part off the kick, but it moved every REF threshold low at dac_ratio's read point (CLKC at half VDD), and most at ff_hot. We take this to be the kick that has already reached the softer REF top plates by that point, which comes earliest at ff_hot, but it was not separated. The P4 threshold then fell from +2.09 % to -2.46 % at tt and read -8.61 % at ff_hot against +0.50 % at ss_cold, a spread that no trim of the offset stack fits into the ±3 % row. A stiffer hold narrows that spread, so the hold tried last is 0.8 um a unit (90.4 um a side) and the offset stack went from 2.1 to 2.18 um MIMs (0.102 to 0.109 u) to centre P4. Holding half of the fixed units on VREF, as the SIG side's mid-scale state is, raised every P1 edge of cm_check at ss_cold by 2.6 to 2.9 mV and was dropped.

All runs are `signoff sim signoff/sar7.toml BENCH --corner CORNER --samples 0`, schematic, with the SIG-DAC array from its merged extraction. Before is the REF-DAC with its fixed units tied to VSS (kick and common-mode figures as recorded in doc/comparator_notes.md and above, dac_ratio rerun at tt only). The 0.2 um column has the old 2.1 um offset stack, the kept column the 2.18 um one.

| Run | Before | 0.2 um a unit | 0.8 um a unit |
|---|---|---|---|
| comparator_kick tt: net kick, CMP_HIGH 16 Vu beyond P1 | 26.35 mV | 16.93 mV | 24.00 mV |
| comparator_kick ss_cold: net kick (13.4 to 13.5 Vu) | 34.90 mV | 32.16 mV | 32.90 mV |
| comparator_kick ff_hot: net kick | 30.72 mV | 22.42 mV | 28.12 mV |
| comparator_kick tt, ss_cold, ff_hot: CMP_LOW 8 Vu beyond P1 | 14.51, 11.31, 17.02 mV | 7.31, 10.79, 9.04 mV | 12.54, 11.02, 14.41 mV |
| comparator_kick tt, ss_cold, ff_hot: 1 Vu decision | 0.649, 1.033, 0.501 ns | 0.652, 1.033, 0.501 ns | 0.649, 1.033, 0.501 ns |
| comparator_kick: wrong decisions | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| cm_check tt, ss_cold, ff_hot | 8.2, 9.0, 8.3 mV | 6.78, 8.91, 5.51 mV | 7.54, 9.25, 6.62 mV |
| dac_ratio tt: gain, P1, P2, P3, P4 | +0.49, -1.25, +0.10, +1.86, +2.09 % | +0.49, -2.35, -0.82, +0.40, -2.46 % | +0.49, -1.62, -0.16, +1.62, +1.64 % |
| dac_ratio ss_cold: gain, P1, P2, P3, P4 | not rerun | +0.05, +0.52, +0.35, +0.67, +0.50 % | +0.05, +0.71, +0.63, +1.23, +2.62 % |
| dac_ratio ff_hot: gain, P1, P2, P3, P4 | not rerun | +0.52, -3.08, -1.31, -2.23, -8.61 % | +0.52, -2.12, -0.34, -0.27, -2.56 % |

The 0.4 um hold read -5.15 % at P4 at ff_hot, and the 0.8 um hold with the old stack read +0.89 % at tt, +1.90 % at ss_cold and -3.31 % at ff_hot (dac_ratio, P4). With the kept hold, dc_codes32 chunk 3 reads 97 101 105 109 113 117 122 125 at tt and 97 101 105 110 113 117 122 125 at ss_cold against the ideal 97 101 105 109 113 117 121 125, at most 1 LSB (`--at chunk=3`). That chunk was not rerun on the old REF-DAC, whose figure in the README is also 1 LSB.

`comparator_offset --corner tt --samples 2` with the kept hold reads, for samples 1 and 2, +25.51 and +14.57 mV for CMP_HIGH at P1, -12.55 and -14.66 mV for CMP_LOW at P1, +1.16 and -7.13 mV for CMP_HIGH at P4, +8.01 and +1.79 mV for CMP_LOW at P4 and -14.10 and +2.22 mV for CMP_MID, with every search closed. Without mismatch (`--samples 0`) the P1 trips sit at +-22.07 mV against +-38.99 before (doc/comparator_notes.md, failure 20), the P4 trips at +-0.21 mV against +-1.04, and CMP_MID at -0.04 mV against +0.08. The two new devices can shift the mismatch draws (failure 20 there), so the two samples are not paired with earlier runs, and the CMP_MID figure of sample 1 needs the 30-sample run before it is read as a change.

- The 0.8 um hold gives back most of what the matched one gained, because the P4 threshold at ff_hot bounds it. A hold of SIG strength needs a threshold correction that follows the corner, which the offset stack, a fixed capacitance, cannot give.
- cm_check at ss_cold reads 0.25 mV more than before, at the P1 edge of the third measured conversion (109.88 ns). The remaining difference there is B2 and A3 still moving at P1, and at tt and ff_hot the isolation-switch drop and the VCM drift (section above).
- The kick at ss_cold is still set by the SIG bus settling through its isolation switch (doc/comparator_notes.md, failure 22), which no REF-DAC change reaches.
- Not kept. Together with the bootstrapped switch's stress fix (doc/bootstrap_notes.md), which also lowers the P4 threshold at ff_hot, `dac_ratio` read P4 at +0.96 % at tt, +2.43 % at ss_cold and -3.52 % at ff_hot, a spread of 5.95 % that a retrim of the offset stack would fit into the ±3 % row with 0.03 % to spare. The converter keeps the REF-DAC with its fixed units on VSS and the 2.1 um stack, and the stress fix.

## Decap fingers shortened

The VREF and VDD decap cell had six 10 by 10 um fingers, whose channel RC (about 0.5 ns on VREF) a quasi-static model does not show. It now has six devices of five 9.84 by 2 um fingers (590 um2 of gate), which give 4.63 pF at 1.2 V and 4.75 pF at 1.98 V at tt, within 0.2 % of the old cell at every corner (ngspice AC at 1 MHz). Short fingers carry more overlap capacitance a square micron, so 1.7 % less gate area keeps the value. Drawn with the kit's generator, each device is 13.1 by 11.9 um against 12.0 by 12.1 um, so the cell grows from about 870 to 940 um2 (8 %), and the six cells on VREF and VDD take about 430 um2 more in all. cm_check at the three corners (within 0.01 mV), dac_ratio and comparator_kick at tt, and dc_codes32 chunk 3 at tt and ss_cold read as before.

## Power over the limit (open)

The power bench read 1.117 mW at tt (0.871 mW from VDD, 0.247 mW from VREF) against 0.8 mW, up from milestone 1's 0.73 mW. Debug copies of the bench with an ammeter in each block's VDD (five conversions at tt, first discarded, schematic with the array extracted, not committed) split it:

| Block | mW before | mW after the changes below |
|---|---|---|
| comparators, three and the dummy | 0.327 | 0.194 |
| CLKC chain with the tails' gates and its wire | 0.104 | 0.100 |
| rest of the phase logic, with its wire loads | 0.191 | about 0.180 |
| bootstrapped switches, eight | 0.153 | about 0.150 |
| registers, 24 | 0.060 | 0.060 |
| SIG-DAC gate logic | 0.035 | 0.035 |
| VREF: SIG-DAC 0.124, REF-DAC 0.061, VCM divider 0.062 | 0.247 | 0.247 |

- Kept: the comparator's latch drain is released in 170 ps when CLK falls, where it stayed on for 0.55 ns and conducted against the DA, DB and OA, OB resets (doc/comparator_notes.md, Power). This saved 0.137 mW with no change to the decision time or the paired P4 offsets beyond 0.35 mV.
- Kept: the ckdis pull-down of the bootstrapped switch is 4 um (2.7 uW, and the switch stress falls to 1.056, 1.079 and 1.089), and ISOB carries 5 fF of local wire, where the estimate wrongly had it crossing the macro (5 uW).
- Taken out again: the phase-done flags, which drive one NAND input each, on 0.42/0.84 um outputs (5.5 uW). The output sizes became parameters of dreg, and that reassigned the mismatch draws ("Mismatch draws reassigned by a subcircuit parameter").
- Not kept: a 12/0.15 tail with the CLKC buffer at x=6 (another 31 uW) raised cm_check at ss_cold by 11 % and moved paired P4 offsets by up to 1.73 mV; smaller DA/DB resets (10 uW) raised the net kick by 6 %; ISOB and RST buffers at x=2 brought the ff_hot hand-over gap to 110 ps and the P4 threshold to -2.99 % at ff_hot; a ckdis inverter of 4/2 left 0.38 % of P4 margin at ss_cold.
- The buffers of ISO, SMP, S20 and DRV are not oversized: their fanouts are about 10, 25, 8 and 11, and most of their power goes into real gates and 665 fF of estimated wire. The 2 x 10k VCM divider stays, because a larger resistance makes both the loaded drop and the VCM drift of cm_check larger.
- What remains lies in the architecture: the clock generators of the eight bootstrapped switches (each pair on one clock could share one), the dummy comparator (0.08 mW before the drain fix), the CLKC load of four 24 um tails, and the DACs' own charge from VREF.

## Codes moved as VCM settled under load

With one input held from the operating point, x = 120.975 read 121 through conversion 13 and 122 from conversion 14 on at ss_cold, an error of 2 against the 1.5 LSB of codes_corners (`dc_held`, row codes_held, `signoff sim`, schematic with the SIG-DAC array extracted). VCM near the P1 compare fell from 598 mV in conversion 1 to 586 mV by conversion 19 and took the 121/122 edge with it. The DC benches score conversions 1 to 8, when VCM is still 2 to 12 mV above its loaded level, and none of their inputs lies within a few hundredths of an LSB below x = 121.

- Cause. A debug copy of the converter with an ammeter in every VCM branch (x = 120.975 held through 20 conversions, schematic with the array extracted, not committed) read the charge that VCM delivers each conversion once it has settled: 80, 81 and 97 fC into the REF reset switches at ss_cold, tt and ff_hot, 5 to 7 fC into the SIG bus resets and 8 to 10 fC into the REF bus resets, 93 to 109 fC in all. The REF reset switches draw their boost charge from VCM, and each reset restores the REF top plates, which the REF isolation switches' boost has pulled down during the conversion, from VCM. The SIG side loses the same charge to its isolation switches but takes it back from the input. About 3 uA through the divider's 5 kohm left VCM 12 to 14 mV under its idle level, and at the compares the SIG common mode sat 10 to 12 mV above the REF one at P2 to P4 (12.0 mV at the P3 compare at ss_cold), which steepens the transfer at the ends. The divider's short top leg had offset only part of this.
- Fix. `vcm_replenish` returns a little over half of that charge: a 6.5 um MIM (about 88 fF) is charged to VREF while the converter holds and emptied into VCM in track, through 2 um switches on ISOB and SMP, which never overlap. The divider legs are now equal. With x = 120.975 held, VCM near the P1 compare reads 594.5 mV in conversion 1 and 592.8 mV in conversion 19 at ss_cold, 594.0 and 591.4 mV at tt, 591.9 and 588.7 mV at ff_hot, and both held inputs read an error of 1 at each corner. x = 121.2 reads 121 and x = 6.8 reads 6 at the three corners, so both outer edges lie over 0.2 LSB from the inputs where an error of 2 would begin (`signoff sim signoff/sar7.toml dc_held` at each corner, schematic with the array extracted).
- The return raised the P4 threshold of the mismatch samples by about 0.35 % (sample 6 from 3.03 to 3.37 % with the old offset stack), because the REF pairs now sit nearer the SIG pairs' common mode. The REF offset stack went from 2.1 to 2.085 um MIMs (0.102 to 0.101 u), which lowered every P4 figure by about 0.13 %.

The return's supply and switch size were chosen on the debug copy (schematic with the array extracted, not committed), holding x = 120.975 through 20 conversions at the three corners. The table gives VCM near the P1 compare of conversion 19 and SIG less REF common mode at the P1 to P4 compares of that conversion (mV).

| Return | tt: VCM, P1 to P4 | ss_cold: VCM, P1 to P4 | ff_hot: VCM, P1 to P4 |
|---|---|---|---|
| none, divider top leg short by 2.5 % | 587.4; 7.0, 10.3, 8.0, 8.0 | 586.7; 5.8, 11.6, 12.0, 11.9 | 586.1; 0.0, 7.6, 7.5, 5.4 |
| 5.0 um MIM charged to VDD, 1 um switches | 593.4; 0.9, 4.3, 2.2, 2.2 | 592.8; -0.4, 5.4, 5.9, 5.9 | 591.0; -4.9, 2.8, 2.6, 0.7 |
| 6.3 um MIM charged to VDD, 1 um switches | 600.2; -5.8, -2.4, -4.1, -4.2 | 596.0; -3.5, 2.4, 2.8, 2.8 | 597.6; -11.0, -3.3, -3.5, -5.3 |
| 7.9 um MIM charged to VREF, 0.42 um switches | not run | 583.3; 8.9, 14.7, 15.2, 15.1 | not run |
| 5.7 um MIM charged to VREF, 2 um switches | 589.2; 5.0, 8.4, 6.1, 6.1 | 590.1; 2.0, 8.1, 8.5, 8.5 | 586.3; -0.5, 7.1, 6.7, 4.9 |
| 7.2 um MIM charged to VREF, 2 um switches | 593.8; 0.5, 3.9, 1.8, 1.8 | 595.3; -3.1, 3.0, 3.4, 3.4 | 590.0; -3.9, 3.7, 3.5, 1.6 |
| 7.9 um MIM charged to VREF, 2 um switches | 596.2; -1.9, 1.5, -0.4, -0.4 | 598.2; -6.0, 0.2, 0.6, 0.6 | 592.0; -5.9, 1.8, 1.6, -0.3 |

- A return charged to VDD grows with VDD, so a size that suits tt gives too much at ff_hot and too little at ss_cold. Charged to VREF, it grows with the MIM corner instead, as the REF top plates do, and one size suits the three corners.
- With 0.42 um switches the store did not settle within a phase at ss_cold, where the dump nfet has about 1 V of gate drive from VCM and the pfet from VREF little more. VCM then fell further than with no return, because the divider had lost its short leg, and x = 120.975 read 122 from conversion 5.
- A larger return moves the P3 and P4 compares toward zero but the P1 compares below it.

The size was then set on the sign-off rows that the return moves, each through `signoff sim` (schematic with the array extracted; dac_ratio at tt over the 10 samples and at each corner, cm_check and comparator_kick at each corner, dc_held at ss_cold). Before is the clean-clone CI run of the circuit without the return.

| Return, offset stack | common_mode tt, ss_cold, ff_hot (mV) | ref_ratio_p4_mismatch, largest (%) | ref_ratio_p4 tt, ss_cold, ff_hot (%) | Kept |
|---|---|---|---|---|
| none, 2.1 um (before) | 6.96, 4.30, 8.12 | 3.03 | 1.56, 2.09, -2.35 | |
| 7.2 um, 2.1 um | 6.38, 4.25, 7.23 | 3.39 | not read | no: comparator_wrong_decisions 1 at ss_cold |
| 5.7 um, 2.1 um | 4.44, 4.77, 5.43 | 3.37 | not read | no: both listed misses worse by over a tenth at ss_cold and P4 |
| 6.1 um, 2.1 um | 4.88, 4.06, 5.87 | 3.37 | 1.68 at tt | no: P4 worse by over a tenth |
| 6.3 um, 2.1 um | 5.14, 3.69, 6.10 | 3.38 | 1.68 at tt | no: P4 worse by over a tenth |
| 6.3 um, 2.085 um | 5.14, 3.69, 6.10 | 3.24 | 1.54, 2.16, -2.75 | no |
| 6.5 um, 2.085 um | 5.40, 3.30, 6.34 | 3.24 | 1.54, 2.16, -2.75 | yes |

- The 7.2 um and 5.7 um rows are whole `signoff run`s (schematic with the array extracted). With 7.2 um the kick bench's P1 case at +0.90 V_u in conversion 6 was decided below its threshold at ss_cold: the SIG less REF common mode at that edge read -0.2 mV, against +5.6 mV without the return. Its power row read 0.981 mW. The 5.7 um run kept every met row.
- 6.5 um leaves the smallest common-mode difference at ss_cold, where codes_corners is tightest, and keeps every comparator_kick decision right: net kick 26.34, 35.20 and 32.38 mV and 1 V_u decision 0.651, 1.041 and 0.506 ns at tt, ss_cold and ff_hot.
