# Comparator notes

Cell: `cells/comparator.spice` (`comparator INP INN REFP REFN CLK OUTP OUTN VDD VSS`).
Benches: `benches/comparator_kick.sp` (decision time, wrong decisions and net kick on the
converter's own front end) and `benches/comparator_offset.sp` (offsets at the P1 and P4 REF
steps and on VCM). Every figure below is from the schematic netlist, except that
`comparator_kick` and its scratch copies simulate the SIG-DAC array from its extraction.

## Present cell

The input pairs are `nfet_01v8_lvt` W = 8.2 um, L = 1.36 um, nf = 2 (11.2 um2 of gate, W/L = 6),
so a common-mode difference between the SIG and REF pairs acts as a ratio to the overdrive
instead of an exponential. With that little W/L the pairs alone carry too little current at
ss_cold to pull the latch through: on a scratch bench with ideal sources the 1 Vu decision rose
from 1.12 ns (22/1 pairs) to 1.55 ns. The cell therefore has a latch drain, two lvt NMOS
from DA and DB to ground, gated by CLK delayed through two inverters of 0.5 um long devices.
The delay tracks the corner, so the drain turns on once most of the integration is done. On the
scratch bench the first drain (1/0.15) gave 0.75 ns at ss_cold, 0.47 ns at tt and 0.35 ns at
ff_hot for 1 Vu, with correct decisions down to 0.47 mV. Its current mismatch lands on DA and
DB without the integration gain that divides the latch's own offset, and it dominated the P4
offsets (failures 16 and 18), so the drain devices are now 2/0.6, the strength of a 1/0.3 pair at
four times its area.

| Device | Size | Reason |
|---|---|---|
| input pairs | lvt 8.2/1.36, nf = 2 | 11.2 um2 at W/L = 6 |
| tail | 24/0.15 | not the limit at ss_cold; smaller tails cost P4 offset (failure 20) |
| latch | lvt NMOS 1/0.15, PMOS 1/0.15 | small, its offset is divided by the integration gain |
| latch drain | lvt 2/0.6 on CLK delayed by inverters of 0.84/0.5 and 1.68/0.5 | latch current at ss_cold; long for matching, as long as the 1 Vu decision stays within 1 ns |
| resets | PMOS 0.5/0.15 on OA, OB and between them, 1/0.15 on DA, DB | no history between phases |
| outputs | lvt NMOS 1.5/0.15, PMOS 0.7/0.15 | low threshold, both outputs low while undecided |

## comparator_kick

The three comparators and the REF-bus dummy sit on the real cmp_isolation cells (SIG and REF),
the REF-DAC with its bootstrapped resets, mid_reference and vcm_divider, with CLKC from
phase_logic and P0 to P4 through 50 ohm. The SIG top plates are the sigdac_array itself,
sampled through bootstrap_switch from 50 ohm sources, with sigdac_logic and every register
input held at reset. The residue therefore stays where it was sampled, and the REF-DAC steps
alone change what each phase compares against.

A short run to the P1 edge of conversion 1, which repeats the warm-up input, reads the gain from
the input to the SIG gates and the P1 threshold, and takes Vu from the REF step at the warm-up's
P4 edge, so the P1 cases sit at their margins at every corner (failure 21). Seven conversions
follow:

| Conversion | Residue | What it covers |
|---|---|---|
| 0 | 32 LSB | warm-up from the operating point, not judged |
| 1 | P1 threshold + 16 Vu | kick at CMP_HIGH, cycle-1 residue 16 beyond +32 |
| 2 | -1 Vu | CMP_MID 1 Vu at every phase after a large positive decision |
| 3 | -(P1 threshold + 8 Vu) | kick at CMP_LOW, 8 beyond -32 |
| 4 | +2 Vu | CMP_HIGH 1 Vu above at P4 after -2 Vu at P3, CMP_MID +2 Vu after a large negative decision |
| 5 | -5 Vu | CMP_LOW 7 Vu above at P2, then 1 Vu below at P3 |
| 6 | P1 threshold + 1 Vu | CMP_HIGH 1 Vu at P1 |

The front end is mirror-symmetric in a nominal run, so +16 stands for -16 and -8 for +8.
`sar7/kick.py` reads the waveforms. The margin of each comparator is its SIG difference less its
own REF difference at the gates, when CLKC crosses 10 % of VDD. Every decision at least 0.5 Vu
from its threshold is judged against the sign of that margin, and one that never decides voids
the run. Vu is read from the REF-DAC's P4 step.

- `decision_1vu_ns`: slowest decision with a margin of 0.5 to 1.5 Vu, from CLKC at half VDD to
  the deciding output at half VDD.
- `wrong_decisions`: judged decisions against the sign of their margin.
- `net_kick_mv`: largest move of that net input from its 10 % value until the decision, for
  CMP_HIGH and CMP_LOW at P1 and P4 within 17 Vu of the threshold.

## comparator_offset

The bench holds one copy of the converter's comparator environment. CMPP and CMPN carry all
three comparators with four registers on each of their outputs, and REFP and REFN carry the
REF-DAC with its bootstrapped reset, its isolation cell and the clocked dummy, whose outputs are
unloaded as in the converter. CMP_MID's hold node, the VCM divider, phase_logic and the supply
decaps are the converter's, fed from the converter's sources. Only the SIG-DAC is reduced, to
one 3 pF MIM top plate a side, sampled at VREF/2 through bootstrap_switch from 50 ohm, whose
bottom plate is driven from 50 ohm to place the residue at each phase. Every bus therefore
carries the same firing gate sets as in the converter. We chose this over two load comparators
on each of three SIG buses, because the loads' REF pairs would have needed a REF-DAC of their
own to keep REFP and REFN at three gate sets.

One front end holds one residue a phase, so the five searches run in two sets of runs:

| Set | P1 | P3 | P4 |
|---|---|---|---|
| 1 | CMP_HIGH (`offset_high_p1_mv`) | CMP_MID (`offset_mid_mv`) | CMP_LOW (`offset_low_mv`) |
| 2 | CMP_LOW (`offset_low_p1_mv`) | | CMP_HIGH (`offset_high_mv`) |

CMP_MID is read at P3. Its REF gates sit on MID at every phase, and its neighbours' REF pairs
sit at +-4 Vu, mirror images about its zero threshold as they are at +-1 Vu at P4.

- A trial reads the net input, the SIG difference at the gates less the comparator's own REF
  difference, when CLKC crosses 10 % of VDD. The decision is read 0.8 ns after CLKC crosses
  half VDD, and an output pair that has not parted by then voids the run.
- Between runs the bottom-plate levels are rewritten with `alter`, so the deck is parsed once
  and all runs of a sample share its mismatch.
- The next trial comes from a secant through the last two trials of the latch imbalance (OB less
  OA when the mean of OA and OB has fallen 0.2 V below VDD at P3 and P4, 0.6 V at P1). Until the
  trip is bracketed the trial steps past the estimate, doubling the step while the decisions stay
  on one side. Brackets wider than 1.6 mV take the estimate, kept a quarter of the bracket from
  either bound, and narrower ones are halved. Each set stops at 10 runs.
- A run stops 1 ns after the P4 edge (28.6 ns), or 1 ns after the P1 edge once only the P1
  search of its set is open.
- `sar7/offset.py` takes, for each search, the highest net read below the trip and the lowest
  read above it. The offset is their middle. `bracket_edge` counts the searches that never read
  one side or closed to no better than 0.4 mV, and such a search prints no offset. Two trials may
  cross by up to 0.1 mV, the comparator's memory of earlier decisions, and more voids the run.

A bracket of 0.4 mV leaves each offset within 0.2 mV, which adds under 0.01 mV to a sigma of
4 mV. Two 2-sample runs with brackets of 0.2 and 0.4 mV (1/0.15 drain) agreed within 0.17 mV
on every offset.

Without mismatch (`comparator_offset --corner tt --samples 0`, schematic, 1/0.3 drain) the
bench reads +29.60 and -29.60 mV at P1 (failure 15), +0.48 and -0.48 mV at P4 and +0.13 mV for
CMP_MID, in 8 runs and 80 s, so the two sets are mirror images.

## Earlier cell

The rest of these notes describes the cell before the input pairs were cut to W/L = 6.

### What it was

- A StrongARM latch with two NMOS input pairs on one clocked tail. The SIG pair is INP/INN.
  The REF pair is wired to subtract: REFN's device is on INP's branch (DA) and REFP's is on
  INN's branch (DB). OUTP goes high when (INP − INN) > (REFP − REFN).
- Input devices: `nfet_01v8_lvt`, W = 22 µm, L = 1 µm, nf = 2, so 22 µm² of gate each
  (at least 11 is needed for the offset budget). The tail is `nfet_01v8` 24/0.15, gated by CLK.
- Latch: lvt NMOS 1/0.15 and PMOS 1/0.15.
- Reset (CLK low):
  - OA and OB are pulled to VDD by 0.5/0.15 PMOS, and a 0.5/0.15 PMOS equaliser shorts
    them together.
  - DA and DB are precharged by `nfet_01v8` 0.6/0.5 devices on CLKB (an internal inverter)
    to VDD − Vtn. The lvt latch NMOS, whose gates sit at VDD during reset, then lift each
    D node to its own VDD − Vt(xm3/xm4). That cancels most of the latch NMOS offset (see
    failure 7).
  - This precharge was later replaced by PMOS to VDD (failure 9).
- Outputs: low-threshold inverters, lvt NMOS 1.5/0.15 and PMOS 0.7/0.15. When the latch
  is held at its metastable point, both outputs read low (`undecided_out_v` below).

## Figures

`comparator_decision`: `signoff sim signoff/sar7.toml comparator_decision` (all three
corners, schematic). Times run from CLK 50 % to output 50 % and are read on P2.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| decision P4 step (1 Vu REF), +1 Vu, ns | 0.461 | 0.791 | 0.369 |
| decision P4 step, 0.2 mV / 1 mV / 100 mV, ns | 0.571 / 0.523 / 0.379 | 0.984 / 0.902 / 0.577 | 0.445 / 0.406 / 0.322 |
| decision P1 step (32 Vu REF), +1 Vu, ns | 0.241 | 0.283 | 0.242 |
| decision P1 step, 0.2 mV / 1 mV / 100 mV, ns | 0.343 / 0.298 / 0.209 | 0.476 / 0.371 / 0.248 | 0.356 / 0.290 / 0.212 |
| `decision_1vu_ns` (worst 1 Vu case: mid or P4, −1 Vu) | 0.462 | **0.799** | 0.370 |
| memory, 0.3 mV after a 100 mV decision (same or opposite sign), ns | 0.535 to 0.538 | 0.907 to 0.914 | 0.414 to 0.418 |
| `wrong_decisions` (15 cases) | 0 | 0 | 0 |
| `undecided_latch_v` / `undecided_out_v`, V | 0.785 / 0.092 | 0.707 / 0.229 | 0.867 / 0.130 |
| `kick_sig_mv` (largest change of the SIG gate difference during P2) | 0.51 | 0.39 | 0.61 |
| `power_uw` (VDD, 4 decisions per 33.33 ns) | **52.3** | 36.2 | 77.5 |
| `clk_power_uw` (CLK pin: rising-edge charge × VDD × 4 per conversion) | 7.6 | 5.7 | 9.6 |

`comparator_offset_dev`: offset referred to the SIG inputs, signed, in mV. It is the SIG
difference minus the REF difference, both measured at the gates at the trip point. The
trip is found by a 14-step bisection over ±40 mV in a `.control` loop, and each trial is
read on P2.

- **Nominal:** `signoff sim signoff/sar7.toml comparator_offset_dev` (all corners).
- **Mismatch:** `signoff sim signoff/sar7.toml comparator_offset_dev --corner tt --samples 30`.
  `--samples` worked as described: seeds 1 to 30, the kit's `tt_mm` section, and mismatch
  held across `alterparam` / `reset` (checked: `delvto` is unchanged after a reset). Sigma taken
  from the per-sample logs (n − 1) matches what signoff printed.

| figure | nominal tt | nominal ss_cold | nominal ff_hot | tt, 30 samples: sigma (mean, min, max) |
|---|---|---|---|---|
| `offset_mid_mv` | +0.011 | −0.014 | +0.042 | **2.35** (+0.23, −4.03, +4.58) |
| `offset_p1_mv` | −0.024 | +0.006 | +0.130 | **4.18** (−0.05, −9.56, +7.95) |
| `offset_p4_mv` | +0.011 | −0.014 | +0.042 | **2.38** (+0.22, −4.47, +4.71) |

Why P1 is worse: at the P1 step the REF gates sit at 0.35 and 0.85 V. The 0.35 V device of
each pair is off, so only one device per branch sets the balance, and offset ≈ 2√2·σVth
rather than 2·σVth.

Budget at tt, from one-σ Vth shifts per device with bisection (scratch runs, same fixture as
the bench, not in the tree). Contributions in mV, with both halves counted:

| | inputs (xm1, xm1r ×2) | latch NMOS | latch PMOS | O reset | D precharge | output inverter | total (RSS) |
|---|---|---|---|---|---|---|---|
| mid | 1.73, 1.72 | 0.71 | 0.09 | 0.24 | 0.09 | 0.09 | 2.56 |
| P1 | 3.71, 0.37 | 1.50 | 0.18 | 0.39 | 0.09 | 0.18 | 4.05 |

So the latch adds about 0.8 mV at mid and 1.6 mV at P1, within the 2 mV budget.

Per-sample table (tt, seeds 1..30), in mV:
`mid`: +0.94 −0.28 −2.00 +1.17 +1.36 −1.45 −1.64 −1.82 −1.62 −3.68 +1.97 −1.46 +1.99 +4.02 +2.20 −0.80 −2.16 −2.55 +2.52 −1.09 +3.92 +3.06 +0.59 +4.58 −1.98 +2.23 +1.55 −4.03 −0.63 +2.11;
`p1`: +2.81 −2.25 −0.30 −4.70 +3.42 +0.69 −1.62 −2.97 +0.32 −6.12 +5.64 +1.54 +0.23 +1.27 +7.95 −3.37 −0.73 −2.69 +5.47 −4.31 −2.71 +4.93 +2.88 +5.88 −1.30 +4.41 −0.82 −9.56 −7.24 +1.91;
`p4`: +1.11 −0.44 −1.86 +0.71 +1.54 −1.32 −1.63 −1.82 −1.51 −3.83 +2.25 −1.23 +1.81 +3.77 +2.72 −0.98 −2.00 −2.55 +2.71 −1.31 +3.38 +3.18 +0.76 +4.71 −1.85 +2.37 +1.38 −4.47 −1.13 +2.13.

`comparator_noise_est` is an **estimate from .noise**, not a transient-noise result
(`signoff sim signoff/sar7.toml comparator_noise_est`, all corners). It models the input
stage with DA and DB held at 1.2 V. The density is the differential drain current noise
referred to the SIG input. It is flat from 1 to 100 MHz:

- 13.3 nV/√Hz at tt, 13.0 at ss_cold, 15.3 at ff_hot.
- Over an integration window of 0.2 ns (tt) to 0.4 ns (about ss_cold), that gives
  0.47 to 0.66 mV rms at tt, at most 0.77 mV at ff_hot. That is 1/33 to 1/24 of a Vu.
- The latch adds a little after the integration gain.

## Failures met, cause and fix

1. **The output inverter was too slow.** Runs: first `comparator_decision`, schematic, ss_cold.
   - *Seen:* P4 1 Vu took 1.97 ns. OUTP took 0.5 ns to follow OA.
   - *Cause:* the PMOS was 0.42/0.5, which is weak at ss_cold −40 °C.
   - *Fix:* PMOS 0.7/0.15 and lvt NMOS 1.5/0.15. That keeps the switching point low
     (outputs ≤ 0.23 V at the metastable point, all corners).
2. **Precharging DA/DB to VDD was too slow.** Runs: scratch decision runs, ss_cold.
   - *Seen:* 1.18 ns at P4 1 Vu and 57 µW at tt (PMOS precharge, final sizes otherwise).
     The D nodes must fall by a body-affected Vtn (about 0.9 V) before the latch NMOS
     conducts.
   - *Cause:* at 0.6 V common mode the input devices run near threshold at ss_cold
     (Vth ≈ 0.6 V, about 1.1 µA per µm of width whatever L is), so they discharge their own
     drain capacitance slowly.
   - *Fix:* precharge DA/DB by NMOS to VDD − Vtn: 0.79 ns and 52 µW.
   - *Also tried:* wider or shorter input devices (no gain: their self-loading scales
     with W), a bigger latch (slower), and pfet_01v8_lvt in the latch (slower).
3. **P1 offset was too large with 11 µm² inputs.** Run:
   `comparator_offset_dev --corner tt --samples 30`, schematic, with W 22 / L 0.5.
   - *Seen:* sigma 3.27 (mid), 5.36 (P1), 3.35 (P4) mV.
   - *Cause:* the P1 effect described above.
   - *Fix:* L = 1 at the same W, so 22 µm². At ss_cold the speed is about the same (weak
     inversion) and power rises only a little.
   - *Cost of going further:* 30 µm² (W 26 / L 1.15) would bring P1 to about 3.5 mV but
     costs +12 µW (65 µW at tt), and was not taken.
4. **The latch flipped during reset.** Run: scratch waveform, ss_cold; variant without the
   D precharge and with a weak O reset (0.5 µm, no equaliser).
   - *Seen:* after P1, OB was dragged onto the discharged DB through xm4 while OA was still
     recharging. The latch flipped, so P2 started decided and read wrong.
   - *Fix:* the OA–OB equaliser.
5. **The comparator remembered the previous decision.** Runs: scratch bisection of the P2 trip
   against the P1 trip, ss_cold, mid step.
   - *Seen:* with NMOS D precharge, 0.5 µm O reset and no equaliser, the reset left an
     OA/OB imbalance. The P2 trip moved by 1.5 mV against the previous decision.
   - *Fix:* the equaliser (0.5/0.15) brought this to ≤ 0.1 mV.
   - *What remains* at P2 against P1 is ≤ 0.18 mV at ff_hot and ≤ 0.07 mV at tt and
     ss_cold.
6. **The register loads caused memory, which was a bench question.** Run: first
   `comparator_decision` with the new cell, ff_hot.
   - *Seen:* with all eight registers on EN = RSTB = CLK (reset between every P slot), the
     P2 trip moved by ±0.39 mV and the P1-step 0.2 mV case decided wrong. Without the loads
     it moved by 0.08 mV.
   - *Change:* the benches now load the outputs as the ADC will: register i has EN = Pi,
     and all are reset once before P1 (RSTB low 1 to 8 ns). Memory is ≤ 0.18 mV.
   - *Worth knowing:* registers reset every slot would bring back about 0.4 mV.
7. **Offset outliers came from the D precharge devices.** Runs: scratch mismatch runs (same
   deck, 8 seeds) and leave-one-group-out runs.
   - *Seen:* with 0.42/0.15 `nfet_01v8` precharge devices, the mean was −2.7 mV and one
     sample was −11 mV. Zeroing the precharge devices' mismatch gave +0.3 mV for that
     sample.
   - *Cause:* the kit multiplies `nfet_01v8` Vth mismatch by a size factor (×4.1 at 0.42/0.15,
     so σ ≈ 55 mV). The lvt and pfet models have no such factor. A −169 mV device pushed its
     D node above the latch NMOS's own level, which stops the self-zeroing.
   - *Fix:* 0.6/0.5 devices (σ ≈ 11 mV), which stay below that level.
   - *Rejected:*
     - A DA–DB equaliser: it defeats the self-zeroing, latch NMOS sensitivity went 0.04 → 0.16.
     - No D precharge at all: latch NMOS sensitivity 0.008, but at ss_cold the latch flips
       during reset and OUTN glitches to 1 V with CLK low.
     - A tail on a delayed clock: +0.14 ns at ss_cold and +9 µW.
8. **The bench's clock power read 0.09 µW.** avg(i(vclk)) × VDD is near zero because an
   ideal source gets the charge back. It now reports the charge taken on a rising edge,
   times VDD, four times a conversion.

9. **The NMOS precharge gave history errors in the converter.** Runs: whole-converter debug
   decks at tt (dc_codes64 chunk 5, conversions 7 and 8).
   - *Seen:* CMP_HIGH at the P2 step reported "not above" with the residue 45 mV above its
     REF difference, and the code of x = 95.2 read 93.
   - *Cause:* after a P1 decision the D nodes were lifted by NMOS followers, whose level
     creeps for nanoseconds. DA and DB started P2 10 mV apart, and at the large P2 step the
     result followed that history, not the input.
   - *Fix:* DA and DB precharged to VDD by 1/0.15 PMOS, as in the usual StrongARM, and the
     tail widened to 24/0.15. dc_codes64 at tt then met its 1 LSB row. The decision at
     ss_cold for 1 Vu is 1.16 ns against a 1 ns budget, which stands in signoff/pending.

10. **The first conversion after the operating point sampled short.** Run: `comparator_kick`,
    ss_cold, before the warm-up conversion was added.
    - *Seen:* the case aimed at 16 Vu beyond the P1 threshold read 5.8 Vu at the gates, and
      CMP_HIGH decided it wrong.
    - *Cause:* the operating point leaves the boot capacitors of the bootstrapped switches
      empty, so the first track phase does not reach a large input.
    - *Fix:* a warm-up conversion that the post script does not judge, as in the converter
      benches.
11. **The W/L = 6 input pairs starved the latch at ss_cold.** Runs: scratch decision bench
    with ideal sources, ss_cold, 1 Vu on VCM.
    - *Seen:* 1.55 ns with 8.4/1.4 pairs and 1.64 ns with 11.5/1.9, against 1.12 ns for 22/1.
      A smaller D precharge device, a smaller latch or a larger output inverter each moved it by
      less than 0.1 ns.
    - *Cause:* the latch current flows through the input pairs, whose current at 0.6 V of gate
      is set by W/L.
    - *Fix:* the delayed latch drain (0.75 ns on the same bench). With 1/0.15 on a 1/1 delay
      chain the drain came too late and the decision was 1.27 ns.
12. **The offset bench ran eight simulations at once.** `signoff sim` runs every sample of a
    row with samples unless `--samples` and `-j` say otherwise, so a nominal check must be
    given both.
13. **The offset bench reads a systematic P1 offset of more than 23 mV.** Run:
    `comparator_offset --corner tt --samples 2`, 9 transients a sample.
    - *Seen:* CMP_HIGH said above and CMP_LOW below on every step of the P1 search, in both
      samples, so both searches ended at the edge of their +-25.6 mV range
      (`bracket_edge` = 2). P4 offsets of -18.6 and -8.2 mV (high), 2.2 and 3.7 mV (low) and
      -5.8 and 13.2 mV (mid) followed.
    - *Cause:* every comparator had its own SIG bus with one firing gate set, while the REF
      buses carried three and CMP_MID's REF gates sat on 1 pF. Two more causes were found on
      the way (failures 14 and 15).
    - *Fix:* the bench now holds one copy of the converter's comparator environment and runs
      its searches in two sets (see comparator_offset above).
14. **VCM started 20 mV high in the offset bench.** Runs: scratch front-end runs at tt, nominal.
    - *Seen:* at the first P1 edge the REF common mode was 0.616 V against 0.599 V on the SIG
      buses, and 0.607 V at the second conversion. At P1 only the upper device of each pair
      conducts, so the CMP_HIGH trip moves by twice that difference.
    - *Cause:* the divider sits at 0.62 V at DC, so that the charge taken by every REF-DAC reset
      brings it to VREF/2 in steady state, and it settles through about 50 ns. From the
      operating point the first conversions never reach that state.
    - *Fix:* `.ic` starts VCM at VREF/2. The common-mode difference at P1 is then -0.6 mV, at P3
      -0.2 mV and at P4 -0.2 mV.
15. **The P1 trips sit 29.6 mV out at tt, nominal.** Run: `comparator_offset --corner tt
    --samples 0`, with the 1/0.15 drain.
    - *Seen:* CMP_HIGH trips at +29.6 mV of net input and CMP_LOW at -29.6 mV, while the P4
      trips sit at +-0.53 mV and CMP_MID at +0.06 mV.
    - *Cause:* the kick at a P1 trip, which the SIG side takes about 25 % more of than the REF
      side (see the open points). It is the converter's own, not the bench's.
    - *Action:* none in the comparator. Cycle 1 absorbs 10 LSB (187 mV). The searches start
      at these trips.
16. **The latch drain dominated the offsets.** Runs: `comparator_offset --corner tt --samples 2`
    with the 1/0.15 drain, and the same two samples with drains of other sizes.
    - *Seen:* CMP_LOW at P4 read -24.2 and -24.1 mV, CMP_HIGH at P4 14.7 and -4.6 mV and
      CMP_MID 13.7 and -13.0 mV, against the 3.3 mV the input pairs alone would give.
    - *Cause:* the drain turns on with the full gate swing while DA and DB are still near VDD, and
      its current mismatch lands on those nodes without the integration gain that divides the
      latch's own offset.
    - *Attempts:*

      | Drain | Sample 1, CMP_LOW at P4 | Sample 1, CMP_MID | `decision_1vu_ns` at ss_cold |
      |---|---|---|---|
      | 1/0.15 | -24.2 mV | 13.7 mV | 0.856 |
      | 2/0.3, same strength | about -7 mV (search not finished) | about 5.3 mV | 1.216 |
      | 1/0.3, half strength | -10.6 mV | 7.3 mV | 0.990 |

      The decision times come from `comparator_kick --corner ss_cold`, the 1/0.15 figure from the
      run recorded under the open points. The 2/0.3 devices load the 0.42/0.5 delay inverter with
      four times the gate, so the drain turns on late.
    - *Fix:* 1/0.3, the longest drain that keeps the 1 Vu decision within 1 ns at ss_cold.
      The 30-sample figures are in the open points.
17. **The latch imbalance misled the searches.** Runs: the nominal run of failure 15 and the
    2-sample runs of failure 16.
    - *Seen:* in the nominal run the P1 searches stepped 0.1 mV a run towards a trip they never
      crossed, because the P1 imbalance crosses zero about 0.6 mV from the trip. With mismatch
      the P4 imbalance at the CMP_LOW trip read -50 to -60 mV (2/0.3 drain, sample 1), where
      the nominal slope is 6.7 mV per mV of input.
    - *Cause:* the drain and latch mismatch act after the imbalance is read.
    - *Fix:* inside a bracket the estimate only steers while the bracket is wider than 1.6 mV,
      a quarter of the bracket from either bound, and narrower brackets are halved.

18. **A drain of four times the area brought the locked offsets under 6 mV.** Runs:
  `comparator_offset --corner tt --samples 10` and then the full `signoff run` (30 samples),
  `comparator_kick --corner ss_cold`, schematic. The drain devices went from 1/0.3 to 2/0.6
  (lvt, the same strength at four times the gate area), and the second delay inverter to
  1.68/0.5 so that it drives their gate at about the same time. Over 30 samples the P4
  sigmas read 5.39 mV (high) and 5.38 mV (low), and CMP_MID 4.47 mV, against 6.23, 6.71 and
  8.80 mV with the 1/0.3 drain. The 1 Vu decision at ss_cold rose from 0.990 to 1.040 ns, which
  misses its own 1 ns row. The P1 sigmas read 10.1 and 10.8 mV over the samples whose P1
  search closed; 8 of the 150 searches ended beyond their 24 mV range.
19. **A search that did not close voided every figure of its sample.** Run: the 30-sample
  full run. The post script exited non-zero when a P1 search ended at its range edge, so the
  P4 and CMP_MID figures of that sample, whose searches had closed, were dropped too, and the
  locked rows read as unmeasured. The script now prints no offset for the search that did not
  close, counts it in bracket_edge, and prints the others.
20. **The net kick at a P1 trip comes from the top plates and from the channel charge.** Runs:
  `comparator_kick --corner tt` (24/0.15 tail), which read 26.98 mV for CMP_HIGH
  16.58 Vu beyond its P1 threshold, and a scratch copy of that deck run to conversion 1 with
  5 ps steps, a 0 V source in every comparator gate lead and the top plates probed.
    - *Seen:* the tails pull T from 0.47 to 0.07 V within 80 ps of CLKC reaching 40 % of VDD.
      SIG less REF falls by 31.7 mV at its peak, 35 ps after CLKC crosses half VDD (the bench's
      50 ps steps read 27.0), and still reads -14.2 mV at the decision, 0.29 ns after that
      edge. The kick grows with the margin: 7.4 mV at 0.94 Vu, 27.0 mV at 16.6 Vu, 63.0 mV
      at 49.9 Vu and 104.5 mV at 83.3 Vu in the bench run, about a tenth of the net input.
    - *Cause at the peak:* by then the CMPP gates had drawn 41.7 fC and the REFP gates 36.7 fC,
      yet CMPP fell 85.4 mV and REFP 57.9 mV, because TOPP fell 34.6 mV and RTOPP only 14.2 mV.
      The REF-DAC holds 114 of its 148 units between RTOPP and VSS, while every SIG-DAC unit
      reaches ground through a bottom-plate driver. For the first 0.2 ns the SIG top plate
      therefore acts as about 1.2 pF and the REF top plate as about 2.6 pF, and both read
      3.0 pF after 0.5 ns (106 fC for 34.6 mV, 88 fC for 29.7 mV). The top plates give -20.4 mV
      of the peak, the isolation switches -7.1 mV (CMPP 50.8 mV below TOPP, REFP 43.7 mV below
      RTOPP) and the N side -4.2 mV.
    - *Cause at the decision:* each input device takes about 2/3 Cox W L (Vg - VT - Vt) from its
      gate as T falls, and 16.6 Vu beyond the trip the SIG gates sit 125 mV above the REF gates.
      To the decision CMPP gave 87 fC and REFP 70 fC. The largest single part of the difference
      is the mirror pair of CMP_MID's CMPP device (28.3 fC) and the dummy's REFP device
      (18.1 fC). The mirror of the REF side cancels these charges only at the trip itself.
    - *Also seen:* the channels take part of their charge from DA and DB, which rise from 1.78
      to 2.24 V before they fall. The four tails put 96 um of gate on CLKC, which then rises
      from 10 to 90 % in 0.41 ns at tt and 0.63 ns at ss_cold (power bench).
    - *Effect on the P1 offsets:* at the trip the charges match, but the top plates do not, so
      the nominal P1 trips sit at +38.99 and -38.99 mV (`comparator_offset --corner tt
      --samples 0`, schematic), with +1.04 and -1.04 mV at P4 and +0.08 mV for CMP_MID.
    - *Attempts:* smaller tails slow the channel formation and lighten CLKC, and a switched
      drain (the input pairs on VSS, with lvt 4/0.15 switches on CLK between their drains and
      DA, DB, and no tail) keeps the channels formed through the reset. Kick and 1 Vu decision
      at tt come from the scratch deck over conversions 0 to 2 (50 ps steps, as in the bench),
      the 1 Vu decision at ss_cold from the same deck at ss_cold. Offsets are from
      `comparator_offset` at tt, nominal and on the decks of mismatch samples 4 and 6 with only
      the comparator exchanged, in mV as P4 high / P4 low / CMP_MID.

      | Tail | Kick, tt | 1 Vu, tt | 1 Vu, ss_cold | P1 nominal | Sample 4 | Sample 6 |
      |---|---|---|---|---|---|---|
      | 24/0.15 (present) | 27.5 mV | 0.646 ns | 1.040 ns (bench) | +-38.99 | 0.18 / 4.52 / -1.68 | 2.04 / 5.42 / 0.67 |
      | 6/0.15 | 24.0 mV | 0.621 ns | 0.959 ns | | 3.39 / 5.53 / -2.61 | 2.42 / 6.32 / 0.55 |
      | 3/0.15 | 20.1 mV | 0.623 ns | 0.942 ns | +28.40, -16.06 | 5.46 / 6.48 / -3.39 | 2.45 / 6.58 / 0.53 |
      | 1.5/0.15 | 14.9 mV | 0.633 ns | 0.942 ns | | | |
      | 1/0.15 | 12.2 mV | 0.646 ns | 0.947 ns | +-22.47 | -14.80 / 15.06 / -0.31 | 16.29 / -23.42 / 6.15 |
      | switched drain | 5.2 mV | 0.281 ns | | +-10.25 | | |

      The 1/0.15 tail also ran as the cell: `comparator_kick --corner ff_hot` read 12.87 mV and
      0.534 ns, and `comparator_offset --corner tt --samples 6` gave P4 offsets of -14.80 to
      16.29 mV (high) and -23.42 to 15.06 mV (low), CMP_MID -7.89 to 7.81 mV, and 3 of its 30
      searches did not close. A weak tail slows the integration at tt while the drain turns on
      at its own delay, so the drain's mismatch weighs more. The switched drain leaves the
      channels formed through the reset, which puts about 0.3 pF of gate on each bus: at
      ss_cold CMPP was still 100 mV above VCM when RST fell after a 43 Vu residue, and Vu fell
      by 3 % at tt. On a further draw of sample 6 (its devices shift the seeds) it read -6.7 and
      6.8 mV at P4 with both searches unclosed, and 11.7 mV for CMP_MID.
    - *Action:* none in the cell. Every tail that meets the kick row or the decision row moved
      a P4 offset of the two paired samples by more than 1 mV (up to 3.2 mV at 6/0.15 and
      28.8 mV at 1/0.15), and the locked P4 sigmas stand at 5.38 and 5.39 mV against 6. The 6/0.15 tail is the best trade found (decision 0.959 ns at
      ss_cold, P4 offsets 0.4 to 3.2 mV worse on the two samples); taking it needs the 30-sample
      run. The kick left at the peak is the top-plate difference, which belongs to the REF-DAC
      and SIG-DAC.
    - *Paired run of the 6/0.15 tail:* `comparator_offset --corner tt` (schematic) over the same ten
      mismatch samples (1 to 10) with the 24/0.15 and the 6/0.15 tail put the spread of
      CMP_HIGH's P4 offset at 5.72 and 6.54 mV, CMP_LOW's at 3.37 and 3.49 mV and CMP_MID's at
      3.20 and 3.96 mV, with single samples moving by up to 3.5 mV. The smaller tail would push
      offset_sigma_cmp_high over its 6 mV, so the cell keeps the 24/0.15 tail and the decision
      row stays open.
21. **The kick bench aimed its P1 cases with the warm-up's gain.** Runs: `comparator_kick
  --corner ss_cold` and `--corner ff_hot`, present cell.
    - *Seen:* at ss_cold the calibration read a gain of 0.524 against 0.838 at tt, so the case
      meant for 16 Vu beyond the P1 threshold sat at 26.93 Vu and the one meant for 1 Vu at
      17.19 Vu. Neither was judged as a kick or a 1 Vu case, and the 3.27 mV recorded for the row
      came from CMP_HIGH 5.94 Vu from its P4 threshold. At ff_hot the 16 Vu case sat at
      17.14 Vu, just outside the 17 Vu window, because the calibration took Vu as gain times LSB (15.45 mV) while the post
      script takes the REF step at P4 (14.41 mV). Its 32.42 mV kick was not judged, and the
      17.91 mV recorded came from CMP_LOW 8.48 Vu beyond its threshold.
    - *Cause:* the warm-up conversion starts with the boot capacitors empty and samples short at
      ss_cold (failure 10), and the two Vu definitions differ by the REF-DAC ratio.
    - *Fix:* the calibration runs to the P1 edge of conversion 1, which repeats the warm-up
      input for that run, and takes Vu from the REF step at the warm-up's P4 edge.
22. **At ss_cold the SIG bus is still settling when the comparators fire.** Runs: the scratch
  deck with the conversion-1 calibration at ss_cold, tails of 1.5/0.15 and 1/0.15.
    - *Seen:* CMP_HIGH 12.7 Vu beyond its P1 threshold read a net kick of 49.5 and 49.9 mV.
      180 ps before CLKC reached 10 % of VDD, CMPP stood at 0.726 V against 0.972 V on TOPP,
      and REFP at 0.717 V against 0.841 V on RTOPP. The net input then rose by 47 mV within
      100 ps of the CLKC edge, before any tail had pulled T down.
    - *Cause:* the isolation switch is slow to pass a bus near 1 V at ss_cold, so the SIG bus
      reaches its top plate at 0.97 V later than the REF bus reaches its own at 0.84 V. This is not a kick of
      the comparator, and no tail size changes it.
    - *Action:* none here. The isolation switch is bootstrap_switch in cmp_isolation.

23. **A stronger CLKC driver met the decision row but spent the offset margin.** Run: the whole
  `signoff run signoff/sar7.toml` on a copy of commit 38a2f8d with the last CLKC inverter of
  phase_logic at x=12 in place of x=8 (schematic with the array extracted).
    - *Seen:* the 1 Vu decision read 0.626, 0.983 and 0.487 ns at tt, ss_cold and ff_hot
      (0.651, 1.041 and 0.506 ns at x=8). The locked P4 offset sigmas rose from 4.32, 4.67 and
      5.17 mV to 4.80, 5.02 and 5.44 mV, the P4 threshold read +2.82 % at ss_cold against
      +2.16 %, ref_ratio_p4_mismatch 3.42 % against 3.24 %, the common mode at ff_hot 7.13 mV
      against 6.34 and the net kick 29.5, 37.5 and 36.2 mV against 26.3, 35.2 and 32.4. The P1
      offset sigmas fell to 6.58 and 8.15 mV. A `signoff sim` of `comparator_kick` with x=16 and the
      stage before it at x=4 read 0.952 ns at ss_cold and 34.7 mV of net kick at tt.
    - *Cause:* the tails turn on faster, which shortens the decision but lets more of the
      top plates' unequal kick reach the gates before the latch resolves.
    - *Action:* not kept. CMP_HIGH's P4 sigma is the locked row with the least margin, and it
      already depends on the draws (design notes, "Mismatch draws reassigned by a subcircuit
      parameter"). comparator_decision_time stays listed.

## Open points

- **Decision time and wrong decisions:** `comparator_kick` with the calibration of failure 21,
  present cell: 0.649 ns at tt, 1.033 ns at ss_cold (CMP_MID 1.02 Vu below at P1 of
  conversion 2) and 0.501 ns at ff_hot for 1 Vu, no wrong decision at any corner. The 1 ns row
  is missed at ss_cold. Tails of 6/0.15 and 3/0.15 meet it (0.959 and 0.942 ns on the scratch
  deck) at a P4 offset cost that needs the 30-sample run (failure 20).
- **Net kick:** the 15 mV row is missed. Same runs, CMP_HIGH or CMP_LOW near a trip:

  | Case | tt | ss_cold | ff_hot |
  |---|---|---|---|
  | P1, 16 Vu beyond (CMP_HIGH) | 26.35 mV at 16.00 Vu | 34.90 mV at 13.37 Vu | 30.72 mV at 16.00 Vu |
  | P1, 8 Vu beyond (CMP_LOW) | 14.51 mV at 7.92 Vu | 11.31 mV at 6.93 Vu | 17.02 mV at 7.91 Vu |
  | P1, 1 Vu (CMP_HIGH) | 7.45 mV at 0.96 Vu | 12.01 mV at 0.82 Vu | 6.08 mV at 0.96 Vu |
  | P4, within 6 Vu | 4.39 mV at most | 3.27 mV at most | 5.68 mV at most |

  At ss_cold the 16 Vu case lands at 13.37 Vu, and its figure includes the bus settling of
  failure 22. The peak at tt and ff_hot is the top-plate difference and the channel charge of
  failure 20. The margin at these cases is 100 to 250 mV, so no decision went wrong. Before the
  calibration was corrected the same bench read 33.2 mV at ss_cold and 41.8 mV at ff_hot with
  the 1/0.15 drain, and 31.5 mV at ss_cold with the 1/0.3 drain.
- **Offsets:** the P4 and CMP_MID rows are met and the P1 rows missed, from the 30-sample full
  run recorded in the README (5.14 and 4.28 mV at P4 for CMP_HIGH and CMP_LOW, 4.67 mV for
  CMP_MID, 8.49 and 7.02 mV at P1, every search closed). The milestone 2 run before the
  simulator and search changes had read 5.39, 5.38 and 4.47 mV, and 10.1 and 10.8 mV at P1 over
  the samples whose P1 search closed (8 of 150 unclosed). The two runs start each trial from a
  different operating point (the node shunt lets gmin stepping converge where a transient start
  was used before) and search along different trials, and sample 2 moved by 9 mV at P1 and
  0.9 mV at P4 between them; which of the two moved it was not separated. The same seed gives
  the same draws in HSPICE mode as before (a four-device deck read identical currents with
  `ngbehavior` hs and hsa). The 1/0.3 drain had
  read 8.09 and 8.44 mV at P1 with every search closed. Without mismatch the P1 trips sit at
  +-38.99 mV (failure 20), and at P1 only one device of each input pair conducts, so the pairs'
  share of the offset is larger there. The offset bench starts each P1
  search from a fixed drive near the nominal trip with a 40 mV range, so a trip more than about
  40 mV from that point leaves the search unclosed. The range was 24 mV until a reassignment of
  the seeds' draws (design notes, "Mismatch draws reassigned by a subcircuit parameter") put one
  CMP_LOW P1 trip beyond -52.9 mV, 24 mV below its start.
- **CPU time:** `comparator_kick` took 131 s of CPU at ss_cold and at ff_hot for the
  calibration and seven conversions. `comparator_offset` took 13.4 runs a sample (12 to 14) in
  the 30-sample run above, 82 to 223 s a sample with 82 to 114 s on the first eight, while the
  machine carried other jobs, so about 67 minutes in all against an aim of 25. Most runs are
  28.6 ns long, because the P3 and P4 searches close no sooner than the P1 searches. Fewer
  runs need a steering signal that sees the drain, which the latch imbalance does not
  (failure 17).
- **Noise:** the `.noise` estimate was removed with its deck, because it copied the old input
  stage. It must be redone for the new pairs.
- **Power:** the four comparators drew 0.33 mW from VDD at tt in the power bench (debug deck
  with an ammeter on each block's VDD), against 0.21 mW for milestone 1's cells. The delay
  inverters' own crowbar current was small (0.052 mW for all four). The loss was the drain
  itself, which stayed on for 0.55 ns after CLK fell and conducted against the DA, DB and OA,
  OB resets. With the release devices of the delay chain at 0.15 um (xdl1p 0.84/0.15, xdl2n
  1.68/0.15, and xdl1n 0.5/0.55 to keep the turn-on delay within 6 ps at every corner) the
  release takes 170 ps and the cores draw 0.141 mW in place of 0.266 (power 1.117 to 0.980 mW
  at tt, `signoff sim`, schematic with the array extracted). Six paired offset samples moved by at most 0.35 mV at P4 and 1.6 mV at P1.
