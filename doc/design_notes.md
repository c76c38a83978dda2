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
- Fix: the inverted steps, which drive the slow REFP pull-ups, come from a NAND one gate after the hand-over, and complementary step buffers replace the drivers' own inverters. The threshold now reaches 99 % by the P1 edge at every corner (`dac_ratio`, ref_ratio_p1_pct and ref_p1_drift_pct).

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
- Fix: the comparator references sit on VCMC, an RC of about 30 ns from VCM, and the divider is 2 x 6k with 10 pF, so VCM recovers within a conversion. This costs 0.12 mW from VREF.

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

## Wrong first-cycle decisions at ss_cold (open)

dc_codes32 at ss_cold reads 22 for the ideal codes 16 and 20 (chunk 0), and 105 for 109, 113 and 117 (chunk 3), in the full `signoff run` of this revision. tt and ff_hot stay within 1 LSB. A debug deck of two conversions at x = 20.66 and ss_cold showed two causes that add up in cycle 1:

- The residue is still moving when P1 rises. The falling halves of B2 and A3 climb to VREF through the stacked pull-ups of their drivers, and the differential residue moved by 130 mV (about 9 LSB) between 8.25 ns and P1.
- When the comparators fire, their SIG gates on the bus near 0.93 V are in strong inversion and pull CMPN down by 134 mV within 0.25 ns, while CMPP near 0.25 V barely moves. The isolation switch, about 370 ohm at that level and corner, cannot return the charge before the latch decides, so CMP_LOW took a residue of -48 LSB against its -32 LSB threshold as "above".

Cycle 1 absorbs 10 LSB, which these two together exceed. Not yet fixed. The candidates are a lower-resistance isolation switch (which adds top-plate capacitance, so B3 would join the no-charge set as the SIG-DAC plan allows), smaller input devices or a kick-cancelling pair in the comparator, and stronger B2/A3 pull-ups with an earlier enable.
