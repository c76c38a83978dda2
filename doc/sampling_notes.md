# Sampling with a moving input

## Sampler

The converter samples its input on the SIG-DAC top plates (TOPP, TOPN) through one bootstrapped switch a side. The bottom plates of B2 and A3, 20 of the 148 units a side, stay on the input during track through low-threshold transmission gates (`input_switch()` in sar7/arrays.py), so they hold no signal charge and the sampling capacitance is 128 units. When SMP falls, the bootstrapped switch and these gates open. The B2 and A3 drivers then take their bottom plates to the start levels (falling half to VREF, rising half to ground), and the isolation switches join CMPP and CMPN to the top plates.

If the held bottom plates and the top plate trail the input by different times, the held units keep a charge of 20 Cu (v_top - v_bottom) at the end of track. With a moving input this is the slope times the lag difference, and it reaches the sample as 20/128 of that. A lag difference that is the same at every level only shifts the sampling instant. One that changes with the level distorts, and no DC input can show it.

## Testbench

`benches/sampler_dynamic.sp` drives the whole converter (sar7 with benches/sar7_harness.inc) with a -0.5 dBFS sine, 0.944 VREF/2 a side in antiphase about VREF/2, through 50 ohm a side. It runs 17 conversions and stops just after the last P1 compare. The deck parameter `bin` sets the frequency as bin/1024 of 30 MS/s.

| bin | Frequency | Steepest slope | Phase step a conversion |
|---|---|---|---|
| 480 (default) | 14.06 MHz | 5.34 LSB/ns | 168.75 degrees |
| 32 | 0.94 MHz | 0.36 LSB/ns | 11.25 degrees |

We do not use bin 509, the model's SNDR tone. Its samples advance by 178.9 degrees a conversion, so 16 samples drift by only 17 degrees and sit in two narrow bands of level. Bin 480 advances by 180 degrees less 11.25 each conversion, so the 16 kept samples land on 16 different points of an 11.25 degree grid that covers the whole cycle, with a slope within 6 % of the 509 tone. The start phase puts conversion 1 on the negative peak. Both bins then sample the same 16 levels, and the slow run serves as the static reference for the fast one, level by level.

The post script `python3 -m sar7.sampling --data sampling.dat` reads the residue v(xdut.cmpp) - v(xdut.cmpn) where CLKC first rises through 10 % of VDD after P0 falls, the instant at which the comparators start their P1 compare and before their tails draw any kick. It compares it with the source differential v(vinp_s) - v(vinn_s) at the P0 falling edge (VDD/2 at the pin) plus a fixed delay, and fits gain, offset and delay over conversions 1 to 16. The delay is searched on a 1 ps grid over +/-3 ns, then on a 0.01 ps grid. It prints one row a sample (input, slope, error and drift) and these figures:

| Figure | Meaning |
|---|---|
| sampling_error_lsb | largest residual after the fit, in LSB of the input (2 VREF/128) |
| sampling_error_rms_lsb | rms of the 16 residuals |
| sampling_delay_ps | sampling instant after the P0 falling edge |
| sampling_gain | residue per volt of input differential (C_S/C_T) |
| sampling_offset_lsb | fitted offset, referred to the input |
| input_slope_lsb_per_ns | steepest input slope at the 16 sampling instants |
| residue_drift_lsb_per_ns | fastest change of the residue over the 0.2 ns before the read, referred to the input |
| top_lag_ps_min, top_lag_ps_max | time by which the top plates trail the source |
| plate_lag_ps_min, plate_lag_ps_max | time by which the held bottom plates (B2 and A3 falling halves, weighted 6 to 4) trail the top plate |

The lags are read 0.3 ns before SMP falls, while every switch is fully on, on both sides and only on samples whose slope is at least half the steepest. They are printed only when the steepest slope is 1 LSB/ns or more, because at the slow bin they are small offsets divided by small slopes.

The script fails when a column is missing, the file is garbled, the run does not hold 17 P0 falling edges, a conversion has no CLKC rising or SMP falling edge, the fitted delay sits on the edge of its search, or the gain is negative (crossed buses). The tests in tests/test_sampling.py run it on synthetic records with known delay, gain, offset, errors, lags and drift.

To run both bins at one corner, use `make sampling CORNER=tt`, or `signoff sim signoff/sar7.toml sampler_dynamic --corner tt` and the same with `--at bin=32`. No row of the specification or of our own reads these figures.

## Results

Schematic, `signoff sim` at each corner on this branch:

| Figure | tt, bin 480 | tt, bin 32 | ss_cold, bin 480 | ss_cold, bin 32 |
|---|---|---|---|---|
| sampling_error_lsb | 0.086 | 0.077 | 0.232 | 0.254 |
| sampling_error_rms_lsb | 0.047 | 0.046 | 0.145 | 0.159 |
| sampling_delay_ps | -176 | -228 | -127 | -473 |
| sampling_gain | 0.8260 | 0.8270 | 0.8792 | 0.8825 |
| sampling_offset_lsb | 0.002 | 0.016 | 0.009 | 0.080 |
| input_slope_lsb_per_ns | 5.34 | 0.36 | 5.34 | 0.36 |
| residue_drift_lsb_per_ns | 0.046 | 0.045 | 4.21 | 4.18 |
| top_lag_ps_min / max | 372 / 443 | not printed | 418 / 578 | not printed |
| plate_lag_ps_min / max | -243 / -12 | not printed | -429 / 314 | not printed |

The delay of the slow bin is poorly defined, since a 0.1 LSB error moves it by hundreds of ps at 0.36 LSB/ns.

At both corners the near-Nyquist error is no larger than the slow one, and the residual curves of the two bins have the same shape (positive over the middle of the positive half, negative toward its end, and mirrored below zero). Subtracting the slow run's error from the fast run's at the nearest level leaves at most 0.038 LSB at tt and 0.087 LSB at ss_cold. These are upper bounds on the slope-dependent error, because the matched levels differ by up to 1 LSB and each run has its own fit. The concern that held-plate lags of 2 ns at mid-scale and 0.4 ns at the ends would give 1.4 LSB is not borne out.

## Results on the milestone 2 cells

`make sampling` at tt and ss_cold at commit 1f8d8b1 (bootstrapped isolation switches, mirrored REF side, DRV from iso_pre, SIG-DAC array from its merged extraction, everything else schematic), with the residue read as CLKC starts the P1 compare. The later latch-drain, ckdis and ISOB changes were not run through this bench:

| Figure | tt, bin 480 | tt, bin 32 | ss_cold, bin 480 | ss_cold, bin 32 |
|---|---|---|---|---|
| sampling_error_lsb | 0.115 | 0.101 | 0.236 | 0.294 |
| sampling_error_rms_lsb | 0.071 | 0.066 | 0.133 | 0.135 |
| sampling_delay_ps | 266 | 357 | 440 | 422 |
| sampling_gain | 0.8301 | 0.8306 | 0.8472 | 0.8484 |
| sampling_offset_lsb | 0.013 | -0.007 | 0.014 | 0.004 |
| residue_drift_lsb_per_ns | 1.3 | 1.3 | 81.9 | 82.0 |
| top_lag_ps_min / max | 297 / 336 | not printed | 336 / 416 | not printed |
| plate_lag_ps_min / max | -113 / 21 | not printed | -304 / 630 | not printed |

- The near-Nyquist error is no larger than the slow one at either corner. Subtracting the slow run's error from the fast run's at the nearest level leaves at most 0.041 LSB at tt and 0.083 LSB at ss_cold, with levels up to 1.6 and 2.5 LSB apart, so the slope-dependent error stays small.
- At ss_cold the SIG isolation switches close only about 0.3 ns before P1 crosses half supply, so the 0.2 ns window of the drift figure still holds the end of the buses' climb (82 LSB/ns). The gain at the compare is 2 % above that at tt. Before DRV was taken from iso_pre, B2 and A3 were still moving at the compare and the gain read 0.925 at ss_cold, 11 % above tt (doc/design_notes.md, "B2 and A3 still moving at the P1 compare").
- An earlier version of the script read the residue 0.1 ns before P1 crossed half supply. At ss_cold that instant falls while the isolation switches are still closing, so it read a gain of 0.585, 4 LSB of error and 244 LSB/ns of drift, none of which the comparators see (doc/design_notes.md, "Sampler read before the compare").

## Mechanisms

The mechanisms below were traced on milestone 1's cells, in which ISOB enabled the B2/A3 drivers. In the present cells DRV and DRVB do.

**B2 and A3 input switches.** The held bottom plates lead the top plate at most levels. Their unit capacitors move with the top plate during track, so the gates only charge the bottom-plate parasitics, and the remaining lag is set by the 50 ohm source and the bootstrapped switch on the top. At ss_cold we read the wide spread of 0.74 ns as unfinished settling from each conversion's end levels rather than a lag, since samples at one level but of opposite slope differ by hundreds of ps. In a scratch copy outside the repository with the gates four times wider (0.68 um of nfet a unit), ss_cold and bin 480, the plate lag narrowed to -330 to -201 ps. The largest error stayed at 0.237 LSB, and no sample moved by more than 0.038 LSB. The gates are therefore not the dominant mechanism, and we propose no change to `input_switch()`.

**Bootstrapped switch.** The top plates trail the source by 372 to 443 ps at tt and 418 to 578 ps at ss_cold. Its share of the slope-dependent error is inside the bounds above.

**Static error at tt.** The 0.08 LSB seen at both bins at tt is static, and the residue has settled at the read (drift 0.046 LSB/ns). We have not traced it to a source.

**Held groups still moving at P1 (ss_cold).** At ss_cold the residue still moves by up to 4.2 LSB/ns at the read, and this dominates the 0.25 LSB. A probe run of two conversions in a scratch copy, with more nodes saved, shows why. With VINP near 0.03 V, the falling halves of B2 and A3 on the P side must climb from the input to VREF. ISOB is down by 8.8 ns, and the plate then climbs at about 0.9 V/ns through the stacked pfet pull-up of its driver (`tristate()`), whose gate drive is only VREF. It is at about 0.4 V at the read and reaches VREF around 10.3 ns, 1 ns after P1. The rising halves reach ground through their nfets within about 0.7 ns of ISO rising. The unfinished part grows with VREF - VIN, so it bends the static curve, and it raises the gain read at P1.

Two scratch runs at ss_cold with bin 32 test this:

| Scratch change | sampling_error_lsb | sampling_gain | residue_drift_lsb_per_ns |
|---|---|---|---|
| none (run above) | 0.254 | 0.8825 | 4.18 |
| P1 to P4 of the harness 1 ns later | 0.115 | 0.8421 | 1.24 |
| both pull-up pfets of `tristate()` twice as wide | 0.191 | 0.8778 | 7.31 |

With the later P1 the error halves and the gain drops by 4.8 %. The wider pull-ups slew at 1.5 V/ns, but ISOB, now carrying twice the gate, falls about 0.1 ns later, and the plate is at the same 0.4 V at the read. A pull-up change therefore needs a faster ISOB with it, through a larger ISOB buffer in phase_logic or low-threshold pfets in the stack that add no gate. We have not tried either. Note that the drivers miss the settling time constant of 0.35 ns before P1 that the F2 fix in doc/design_review.rst asks for at ss_cold. At the P1 read the residue is about 5 % above its value 1 ns later (up to about 3 LSB at full scale). The ±10 LSB redundancy of cycle 1 absorbs this, and the move has ended long before P2.

## Not run

- ff_hot was not run, and neither were the crossings or a mismatch sample.
- Bin 509 was not run (see above).
- Every figure is from the schematic with a first-cut comparator of small input devices, before the present comparator, REF-DAC trim and VCM divider. Its gates sit behind the isolation switches and enter C_T, so these figures must be taken again on the present cells.
- The scratch runs (wider input switches, later P1, wider pull-ups, probes) were made on copies outside the repository and are not reproducible from this branch.

## Run times

Wall time of one `signoff sim` on one thread, post script included, with the machine shared by other simulations:

| Run | tt | ss_cold |
|---|---|---|
| bin 480 | 5 min 41 s | 5 min 28 s |
| bin 32 | 6 min 5 s | 6 min 0 s |
