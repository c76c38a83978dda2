# Bootstrapped sampling switch

## Design

Each side of the converter samples its input onto the SIG-DAC top plate through one `bootstrap_switch` (cells/bootstrap_switch.spice). The switch is a single nfet_01v8 of 8 um whose gate is lifted to VIN + VDD while CLK is high, so its gate drive stays close to VDD over the whole 0 to 1.2 V input range.

| Port | Direction | Function |
|---|---|---|
| VIN | in | input, from the 50 ohm source |
| VOUT | out | SIG-DAC top plate, about 3 pF |
| CLK | in | high to track (P0) |
| VDD, VSS | supply | 1.62 to 1.98 V |

The cell buffers CLK with two inverters (ckb, then ck). In hold, ckb grounds the bottom plate of the boot capacitor and xmchg charges its top plate (bt) to VDD. In track, the top plate is connected to the switch gate (g) through xmtop, and the bottom plate is connected to VIN through xmin, so g rises to VIN + VDD less the charge shared with the gate node. We use the classic protective arrangement so that no gate oxide sees more than VDD in steady state:

- xmchg and xmtop are pfets whose n-well sits on bt, the highest node of the cell.
- The gate of xmtop (node a) follows the bottom plate through xmfol, so xmtop sees VDD gate to source. xmkick pulls a to the bottom plate at the start of track, before g is high enough for xmfol.
- g is discharged through xmdis, whose gate is tied to VDD and whose source is ck rather than VSS. In track ck sits at VDD, so xmdis has VIN across it and is off. In hold ck is low and xmdis grounds g.

The boot capacitor is a 15 x 15 um cap_mim_m3_1 (0.45 pF). The gate drive measured about 5 ns into track is 0.94 to 0.97 VDD across corners and inputs.

The switch adds about 4.7 fF to the top plate (2.8 fF drain junction and 1.9 fF overlap). This comes from an operating-point run at ss_cold in hold with both terminals at 0.6 V, made outside the benches. The SIG-DAC's fixed units must allow for it.

## Benches

Both benches drive VDD from `{vdd}` through 0.5 ohm, and CLK from a 100 ps edge pulse through 50 ohm, with P0 high for 7.33 ns of every 33.33 ns. The input comes through 50 ohm, and the load is a 30 x 50 um cap_mim_m3_1 (3.0 pF nominal).

`benches/bootstrap_switch.sp` runs six conversions with one input setting each:

- On-resistance is Vds over the switch current near the end of a 0.1 V/ns ramp into 0.1, 0.6 and 1.1 V, 3.4 ns into track. The ramp keeps about 0.3 mA flowing in a quasi-static state. An earlier version read the current 1 ns after a 40 mV step and depended on how fast the gate rose. When xmin was narrowed from 6 to 4 um, its 1.1 V reading at ss_cold moved from 112 to 152 ohm.
- The pedestal is the held value 1 ns after CLK falls, less the settled input.
- Settling is the lag at the CLK fall after full-scale steps 1.1 to 0.1 V and 0.1 to 1.1 V. We quote it in mV and in single-ended LSB (9.375 mV, half of the 18.75 mV differential LSB).
- Droop is the change of the held value over 25 ns, starting 0.45 ns after CLK falls, while the source swings to the far rail (held 0.1 V with 1.2 V at VIN, and held 1.1 V with 0 V at VIN).
- Turn-off time runs from CLK crossing VDD/2 to g falling within 0.2 V of VIN, at VIN = 0.1 and 1.1 V.
- Stress is the largest difference across terminal pairs, taken over the whole run (see below).

`benches/sampler_nyquist.sp` samples a 14.912 MHz (509/1024 of 30 MS/s) sine of 0.6 +/- 0.57 V for 33 conversions and writes the source, VOUT and CLK with wrdata. The post script `benches/sampler_nyquist.py` reads the held value 0.5 ns after each CLK fall, drops the first conversion and fits offset, gain and a fixed delay against the source at the CLK fall plus that delay. It prints the largest residual as the signal-dependent sampling error. The phase puts the 32 samples within 17 degrees of a zero crossing, where the slope is steepest. At this frequency successive samples drift by only 1.06 degrees (mod 180), so 32 samples cannot cover a whole cycle. With an earlier sizing (20 x 20 um boot capacitor) at ss_cold, we compared three phases. Samples near 45 degrees gave 0.30 mV. Samples near the zero crossing gave 0.55 mV, and so did samples near the peaks. The tests in tests/test_sampler_nyquist.py check the script on synthetic track-and-hold records.

## Results

All figures are from the schematic, run with `signoff sim signoff/sar7.toml BENCH --corner CORNER` on the final cell.

| Figure | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|
| On-resistance at 0.1 / 0.6 / 1.1 V (ohm) | 103 / 107 / 113 | 105 / 111 / 121 | 111 / 114 / 119 | under 400 at ss_cold |
| Gate drive at 0.1 / 1.1 V (V) | 1.735 / 1.714 | 1.568 / 1.550 | 1.898 / 1.868 | |
| Settling error after 7.33 ns, full-scale step (mV) | 0.007 | 0.007 | 0.027 | |
| Settling error (single-ended LSB) | 0.0008 | 0.0007 | 0.0029 | |
| Hold droop over 25 ns (mV) | below 0.0001 | below 0.0001 | 0.014 | under 1 |
| Pedestal at 0.1 / 0.6 / 1.1 V (mV) | -3.62 / -4.03 / -4.41 | -2.59 / -2.80 / -3.10 | -4.88 / -5.72 / -6.06 | |
| Pedestal spread across inputs (mV) | 0.79 | 0.52 | 1.18 | |
| Turn-off at 0.1 / 1.1 V (ps) | 110 / 99 | 155 / 142 | 97 / 81 | about 200 |
| Supply power, one switch (uW) | 9.5 | 7.4 | 15.1 | |
| Nyquist sampling error, largest residual (mV) | 0.40 | 0.59 | not run | |
| Nyquist fitted delay (ps) | -394 | -431 | not run | |
| Nyquist fitted gain | 0.9988 | 0.9982 | not run | |

The droop resolution is 0.1 uV, because the measured held values carry seven digits. The negative fitted delay is the RC lag of the 50 ohm source and the switch into 3 pF (about 0.5 ns), less the turn-off delay.

We also ran bootstrap_switch at two crossings, using `--at`:

| Figure | ss, 1.62 V, 125 C | ff, 1.62 V, 125 C |
|---|---|---|
| On-resistance, largest (ohm) | 183 | 145 |
| Settling error (mV) | 0.147 | 0.015 |
| Hold droop (mV) | 0.002 | 0.014 |
| Turn-off at 0.1 V (ps) | 142 | 117 |

Run times on one thread are about 2.5 s for bootstrap_switch at each corner and 6 s for sampler_nyquist, post script included.

## Voltage stress

In steady state no terminal pair sees more than VDD. The bench reports transients above VDD, and these are not met as strictly stated:

| Pair | tt | ss_cold | ff_hot | Cause |
|---|---|---|---|---|
| Switch gate to VIN | 1.741 | 1.571 | 1.908 | boosted drive, within VDD |
| Boot capacitor | 1.803 | 1.623 | 1.983 | VDD plus a few mV of coupling |
| Any gate to source or drain, except the switch gate to VOUT | 1.847 (1.026 VDD) | 1.682 (1.038 VDD) | 2.018 (1.019 VDD) | overshoot of ckb and ck above VDD at the clock edges (feedforward through the inverters), and coupling dips of g and ck |
| Any drain to source | 1.889 (1.050 VDD) | 1.835 (1.133 VDD) | 2.038 (1.029 VDD) | ck overshoot across xi2n (tt), xmdis while it discharges g (ss_cold), a to the bottom plate at the start of track (ff_hot) |
| Switch gate to VOUT | 2.165 | 1.999 | 2.327 | start of track after a full-scale step |
| bt and g to the substrate | 2.82 | 2.66 | 2.98 | n-well and n+ junctions, reverse biased |

- At turn-off, ck falls faster than g can follow, so xmdis briefly carries up to VIN + VDD less the part of g already discharged. Widening xmdis from 12 to 20 um moved the peak at ss_cold by 22 mV. Narrowing the ck pull-down from 10 to 6 um moved it by 35 mV but nearly doubled the pedestal spread at ff_hot (2.17 mV), so we kept 12 and 10 um.
- The ckb and ck overshoots and the dip of the bottom plate at the start of track last a few tens of ps and stay within 0.12 V of VDD.
- At the start of track the gate rises to VIN + VDD while VOUT still holds the previous sample, so the drain end of the switch oxide sees VDD plus the step until VOUT catches up (about 1 ns). Every bootstrapped switch does this. In the converter the top plate starts a track near VCM after a conversion, so the excess is at most about 0.6 V.
- The n-well of xmchg and xmtop, and the n+ drains on g, are reverse biased to the substrate by up to VIN + VDD. That is a junction, not an oxide, and is far below junction breakdown.

## Problems met

- ngspice's control-block `meas` does not take `par()` expressions. We make the differences with `let` first and measure the vector.
- `vecmax(a, b)` on two scalars returns a two-element vector, not a maximum. We take the maximum as (a + b + |a - b|)/2.
- `{vdd}` is not expanded inside `.control`. The half-supply threshold comes from `v(vdd)[0]`.
- Our first switch of 20 um gave 36 to 43 ohm and a 12 to 14 mV pedestal at tt. We cut it to 8 um, which gives about 110 ohm and a 3.6 to 4.4 mV pedestal.
- With a clock buffer of 1/2 um and 6/4 um inverters, turn-off at ss_cold took 216 ps. Wider inverters (2/4 and 10/6 um) and a 12 um xmdis bring it to 155 ps.
- At turn-off, xmtop (first 6 um) fed the boot capacitor into the discharge path. That pulled the bottom plate to -0.16 V and put 1.76 V (1.09 VDD) across xmoff at ss_cold. At 1.5 um it no longer sets the worst pair.
- A hand-edited PWL line once held an out-of-order time point after a search and replace. We caught it because the 0.6 V on-resistance read a current of 23 uA.
- A plain ngspice run of the generated deck gave 1.76 V for the worst drain-source pair at ss_cold, while signoff gave 1.86 V. The difference comes from the .spiceinit that signoff writes (ngbehavior=hsa and other settings), which changes the time steps around the edge. The figures above are signoff's.
