# SAR7

SAR7 is a 7-bit, 30 MS/s differential SAR ADC hard macro on SKY130 for the baseband I/Q path of a low-power radio receiver. It resolves two bits in each of four cycles with three StrongARM comparators on nonbinary weights (64, 32, 24, 12, 8, 4, 2, 1), so a late or wrong decision in the first two cycles is absorbed. The split-capacitor SIG-DAC samples the input on its top plates, a gain-matched REF-DAC steps the comparator thresholds, and set-only dynamic registers drive the DAC switches directly. The raw sum is mapped back to binary by subtracting 10 and clipping to 0 to 127. It runs from 1.62 to 1.98 V and -40 to 125 C, with a 1.2 V reference, an input common mode of VREF/2 and a differential full scale of ±VREF (one LSB is 18.75 mV).

```
 VINP ─ bootstrap ─┐                                  ┌─ CMP_HIGH (+s) ─┐
                   ├─ TOPP ─ iso ─ CMPP ┐             │                 │
                   │  SIG-DAC (split cap)├────────────┼─ CMP_MID  (MID) ─┼─ DREG bank ─┬─ SIG-DAC logic and drivers
                   ├─ TOPN ─ iso ─ CMPN ┘             │                 │  (4 x 4)    └─ Q[15:0]
 VINN ─ bootstrap ─┘                                  ├─ CMP_LOW  (-s) ─┘
 VCM ─ bootstrap ─ RTOPP/RTOPN (REF-DAC) ─ iso ─ REFP/REFN ─┴─ dummy comparator
 VCM divider and charge return ─ VCM (REF and bus resets), MID hold node (CMP_MID's REF gates)
 P0..P4 ─ phase logic ─ CLKC, SMP, RST, ISO, DRV, EN1..EN4, REF-DAC steps
```

The REF side mirrors the SIG side. The REF-DAC top plates are reset to VCM through copies of the sampling switch and reach the REF gates through the same bootstrapped isolation cell, and each REF bus carries three firing gate sets (two comparators' REF pairs and a clocked dummy), as each SIG bus does. The comparators' kicks and the switches' pedestals then land on both sides alike. The charge that the REF resets take from VCM each conversion is returned from VREF by a switched MIM, so VCM holds its level in continuous operation. The SIG-DAC array is drawn in Magic in common centroid and is simulated from its extraction in every converter bench. The real-number model, the SystemVerilog encoder and the datasheet are not built yet and stand in `signoff/pending`.

## Blocks

One block a file, in `cells/`. The three generated netlists come from `sar7/arrays.py` and its group table, and are committed beside it.

| Cell | Ports | Function |
|---|---|---|
| bootstrap_switch | VIN VOUT CLK VDD VSS, parameters lead and lead_w | bootstrapped NMOS switch, 58 to 77 ohm; sampling switch, isolation switch and REF reset |
| sigdac_array | TOPP TOPN VINP VINN SMP SMPB, 32 driver gates, VREF VDD VSS | 148 MIM units a side, single-device bottom-plate drivers, B2/A3 input switches (generated, drawn) |
| sigdac_logic | D0..D11 DRV DRVB, driver gates, VDD VSS | pre-inverters and the enable logic of the B2/A3 drivers (generated) |
| cmp_isolation | TOPP TOPN CMPP CMPN VCM ISO RST RSTB VDD VSS | two bootstrapped isolation switches and the VCM reset of the buses; one on the SIG side, one on the REF side |
| refdac | REFP REFN S20 S20B S8 S8B S3 S3B S1 S1B VREF VDD VSS | threshold DAC of 148 units a side with estimated wire loads (generated) |
| vcm_divider | VREF VCM VSS | 2 x 10k poly divider with 10 pF of MIM |
| vcm_replenish | VCM SMP ISOB VREF VSS | 88 fF of MIM charged to VREF in hold and emptied into VCM in track |
| mid_reference | MID VCM RST RSTB VDD VSS | 2 pF hold node for CMP_MID's REF gates, reset to VCM |
| comparator | INP INN REFP REFN CLK OUTP OUTN VDD VSS | StrongARM with SIG and REF pairs at W/L 6, delayed latch drain with a fast release, low-threshold output inverters |
| dreg | D EN RSTB Q VDD VSS | set-only dynamic register |
| decap | TOP VSS | 4.6 pF MOS decoupling of VREF and VDD, in 2 um fingers |
| phase_logic | P0..P4, CLKC, SMP, SMPB, RST, RSTB, ISO, ISOB, DRV, DRVB, EN1..EN4, REF-DAC steps | hand-over sequencing from own transistor gates with junction areas and wire loads |
| sar7 | VINP VINN VREF VDD VSS P0..P4 Q0..Q15 | top level |

Register Q[4(i-1)+j] belongs to cycle i. j = 0 is CMP_HIGH above +s, j = 1 and 2 are CMP_MID above and below zero, and j = 3 is CMP_LOW below -s. Registers of cycles 1 to 3 drive the SIG-DAC. `sar7/codes.py` turns the sixteen register states into the raw sum and the code, and flags a non-complementary error whenever DREG1 equals DREG2. Q[15:0] holds a conversion's registers from the end of P4 until P0 rises, when the registers are reset, so Q read during track shows cleared registers. The benches read Q 0.2 ns before P0 rises and load each output with one sky130_fd_sc_hd__inv_1.

The SIG-DAC array is `layout/sigdac_array.tcl`, a Magic script on the kit's device generators (doc/layout_notes.md). Its DRC, LVS and extraction run in `signoff/sigdac.toml`. The converter benches simulate `build/layout/sigdac_array.pex.spice`, which `make layout` extracts with Magic from the flattened array with its parallel fingers merged (`layout/sigdac_extract.tcl`, `sar7/pex.py`); signoff checks it against the schematic and its own extraction.

![SIG-DAC array](doc/sigdac_array.png)

## Results

Figures from `.ci/run` on a clean clone of commit a5b9796 (the full `signoff run signoff/sar7.toml`, KLU, fixed seeds), with the SIG-DAC array from its merged extraction in every converter bench and every other block as schematic. The later commits change only the README, doc/ and the reasons in `signoff/pending`. The largest code error is taken over all inputs of a row at that corner. Offsets are untrimmed and codes are compared with ideal without gain or offset correction. The ideal code is floor((VINP - VINN + VREF) / LSB), clipped to 0 to 127, as the benches compute it. The run ended SIGNOFF OPEN for sar7 (every failing item is listed in `signoff/pending`) and SIGNOFF PASS for sigdac.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| codes_typical: largest code error, 64 DC inputs | 1 LSB | 1 | | | met |
| codes_corners: largest code error, 32 DC inputs, array extracted | 1.5 LSB | 1 | 1 | 1 | met |
| metastable_code: input 0.2 mV from the CMP_MID threshold | 2 LSB | 1 | 1 | 1 | met, undecided band 0 |
| offset_sigma_cmp_low, mid, high (P4 step, CMP_MID at P3, 30 samples) | 6 mV | 4.32, 4.67, 5.17 | | | met, with a thin margin for CMP_HIGH (see below) |
| power_typical | 0.8 mW | 0.980 | | | missed; the 0.5 mW stretch row is missed too |
| sndr_nyquist, model_agreement, encoder rows | | | | | not built |
| forced NCE in each of P1 to P4: code error, misses | 1 LSB, 0 | 0, 0 | 0, 0 | 0, 0 | met (own rows) |
| hand-over gap at the switch gates | 100 ps | 218 | 341 | 195 | met (own row) |
| sampled gain against the SIG-DAC unit | ±0.8 % | +0.49 | +0.09 | +0.57 | met (own row) |
| REF-DAC threshold against SIG-DAC units, P1 / P2 / P3 / P4 | ±10, ±3 % | -0.6 / 0.2 / 1.5 / 1.5 | 1.0 / 0.7 / 1.1 / 2.2 | -1.6 / 0.1 / -0.1 / -2.8 | met (own rows) |
| bootstrapped switch resistance, 0.1 to 1.1 V | 80 ohm | 66.6 | 72.0 | 76.9 | met (own row) |
| hold droop over 25 ns | 0.9 mV | 0.001 | 0.000 | 0.447 | met (own row) |
| switch stress, largest Vgs, Vgd or Vds over VDD | 1.0 | 1.056 | 1.079 | 1.089 | missed (own row) |
| SIG less REF common mode at a compare edge | 3 mV | 5.40 | 3.30 | 6.34 | missed (own row) |
| comparator decision, 1 V_u | 1 ns | 0.651 | 1.041 | 0.506 | missed at ss_cold (own row) |
| comparator wrong decisions | 0 | 0 | 0 | 0 | met (own row) |
| net kick at a trip, SIG less REF | 15 mV | 26.3 | 35.2 | 32.4 | missed (own row) |
| offset sigma at the P1 step, low and high (30 samples) | 6 mV | 6.80, 8.43 | | | missed (own rows); every search closed |
| codes with one input held 20 conversions, x = 7.025 and 120.975, conversions 10 to 19 | 1.5 LSB | 1 | 1 | 1 | met (own row at ss_cold; tt and ff_hot from `signoff sim` of dc_held at commit d78a371, as `make corners` runs it, outside CI) |
| codes with mismatch, top chunk of the 32-input set, 5 samples | 1.5 LSB | 1 | | | met (own row) |
| sampled gain and REF ratios P2, P3 with mismatch, 10 samples | ±0.8, ±3 % | 0.47 to 0.61; P2 -0.15 to 0.91; P3 0.69 to 1.97 | | | met (own rows) |
| REF ratio P4 with mismatch, 10 samples | ±3 % | -0.39 to 3.24 | | | missed in 2 samples (own row) |

- The kick bench now wires DRV and DRVB to the SIG-DAC logic as the converter does. It had fed them ISO and ISOB, which hid a wrong P1 decision at ss_cold and placed its kick case at +8.9 V_u there. The B2/A3 drivers now start from iso_pre, in step with ISO, which removed the wrong decision and brought the common mode at ss_cold from 9.7 to 4.3 mV (doc/design_notes.md, "Kick bench drove the SIG-DAC logic from ISO").
- The resets draw about 100 fC from VCM each conversion (a debug copy of the converter with an ammeter in every VCM branch, schematic with the array extracted). A switched 88 fF MIM now returns a little over half of it from VREF. With x = 120.975 held from the operating point, conversions 14 to 19 had read 122 at ss_cold, an error of 2, as VCM settled 12 mV low. With the return, VCM near the P1 compare stays within 3.3 mV of its first-conversion level through 19 conversions, both held inputs read an error of 1 at tt, ss_cold and ff_hot, and x = 121.2 and 6.8 read 121 and 6 at the three corners (`signoff sim` of dc_held, schematic with the array extracted). The return brought the common mode from 6.96, 4.30 and 8.12 mV to the figures above and the net kick at tt from 29.2 mV, and it raised the P4 ratio of the mismatch samples by about 0.35 %, which a smaller REF offset stack took partly back (doc/design_notes.md, "Codes moved as VCM settled under load").
- The power row fell from 1.117 to 0.977 mW, mostly because the comparator's latch drain is now released in 170 ps when CLK falls, where it conducted against the resets for 0.55 ns (doc/comparator_notes.md, Power), and reads 0.980 mW with the VCM charge return.
- The fixed seeds' mismatch draws land on devices in netlist order. A parameter added to dreg reassigned them, and on that set CMP_HIGH's P4 offset sigma read 6.64 mV. The comparator's margin on the 6 mV row therefore depends on the draws (doc/design_notes.md, "Mismatch draws reassigned by a subcircuit parameter", and offset_margin in `signoff/pending`).

`signoff run signoff/sigdac.toml` passes on the drawn array: DRC clean in KLayout and Magic, LVS match, and group weights within 0.036 LSB of their units at tt, 0.031 at ss_cold and 0.043 at ff_hot on the extraction (doc/layout_notes.md). The planted faults are caught: a unit wired to the wrong group by LVS, and the boot capacitor's pfet on the wrong phase by the isolation-switch resistance row.

A transistor sine record, `make -j8 sine` at commit dcd7b95 (128 coherent samples of a -0.5 dBFS sine in bin 63 of 128, 14.77 MHz, sixteen chunks of eight conversions, schematic with the SIG-DAC array extracted), reads:

| Figure | tt | ss_cold |
|---|---|---|
| SNDR, from a sine fit | 41.96 dB | 42.97 dB |
| SNDR of an ideal 7-bit quantiser on the same record | 44.21 dB | 44.21 dB |
| residual rms, largest residual | 0.344, 0.739 LSB | 0.306, 0.576 LSB |
| fitted amplitude, offset | 60.93, +0.03 LSB | 60.82, +0.01 LSB |

Milestone 1's converter read about 39.4 dB at tt and 28 dB at ss_cold with a dead zone from 15.5 to 22 LSB on the same kind of record; no residual of that record exceeds 0.74 LSB. This is a transistor run outside CI and not the model's sndr_nyquist row, which stays unbuilt. It was not rerun on the present cells, which differ from that commit by DRV starting from iso_pre, the comparator's fast latch-drain release, the 4 um ckdis pull-down of the bootstrapped switch, the ISOB wire estimate, and the VCM charge return with its REF offset stack.

The codes that miss by one LSB are single inputs within a few tenths of an LSB of a code edge (for example x = 121.45 reads 122 at every corner). The missed own rows are listed with their causes and attempts in `signoff/pending`, and doc/design_notes.md keeps each failure met on the way with its cause and fix. The crossings and the 30-seed mismatch run are in doc/crossings.md and doc/mismatch.md.

## Run times

CPU minutes of each bench in `.ci/run` on a clean clone of commit a5b9796 (empty HOME), one thread a run with the machine's 8 cores all busy, read from each ngspice process every 2 s:

| Bench | Runs | Longest run | CPU minutes |
|---|---|---|---|
| comparator_offset | 30 samples at tt | 3.1 min | 54.7 |
| dc_codes32 | 4 chunks a corner, and chunk 3 over 5 samples | 2.6 min | 40.5 |
| dc_codes64 | 8 chunks at tt | 2.7 min | 20.3 |
| metastable | 1 a corner | 4.0 min | 11.9 |
| dac_ratio | 1 a corner, and 10 samples at tt | 0.8 min | 9.6 |
| dc_held | 2 held inputs at ss_cold | 4.8 min | 9.6 |
| comparator_kick | 1 a corner | 1.8 min | 5.1 |
| power | 1 at tt | 3.9 min | 3.9 |
| forced_nce | 1 a corner | 1.3 min | 3.7 |
| cm_check | 1 a corner | 1.0 min | 2.9 |
| handover | 1 a corner | 0.9 min | 2.8 |
| sigdac_weights | 1 a corner (signoff/sigdac.toml) | 0.8 min | 2.5 |
| bootstrap_switch, planted fault | 1 a corner | 0.4 min | 1.1 |
| bootstrap_switch | 1 a corner | 0.4 min | 1.1 |
| sum | | | 169.8 |

The whole of `.ci/run` took 23.6 minutes of wall time and 174 CPU minutes (`time` on `.ci/run`; last lines SIGNOFF OPEN for sar7 and SIGNOFF PASS for sigdac, exit 0), against an aim of 30 minutes and a budget of 180 CPU minutes. Three earlier clean-clone runs of nearly the same benches, without dc_held, took 30.2 minutes and 220 CPU minutes, 31.5 and 231, and 27.6 and 209; each bench's runs took about a third less CPU time in this one, so the speed of the machine varies by that much and the budget stays listed in `signoff/pending` (ci_budget). What remains is the device evaluation of about 1,000 transistors at 50 ps steps, about 20 CPU seconds a conversion in the earlier runs (doc/design_notes.md, "Sign-off run over its CPU budget").

## Set-up and use

The project needs ngspice, Magic, netgen and KLayout, the SKY130 kit under `PDK_ROOT`, Python 3 with pip, and `signoff`, the sign-off command installed on the machine (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the last line is SIGNOFF OPEN.

Two commands do all the set-up:

```
make convert      # one chunk of eight DC inputs through the whole converter at tt, with its codes
make test         # pytest, then signoff run on each configuration in signoff/
```

Both install the Python packages they need (pytest, numpy) and build the generated netlists and the array's GDS. `CORNER` and `CHUNK` select another run of the main job, for example `make convert CORNER=ss_cold CHUNK=3`. `.ci/run` runs `make test` on a clean clone and prints `signoff/pending`.

### Timing

Each conversion is 33.33 ns (30 MS/s). The benches drive P0 to P4 with 100 ps edges through 50 ohm.

| Phase | High from | High for |
|---|---|---|
| P0 (track) | 0 ns | 7.33 ns |
| P1 | 9.33 ns | 3 ns |
| P2 | 15.33 ns | 3 ns |
| P3 | 21.33 ns | 3 ns |
| P4 | 27.33 ns | 3 ns |

The gaps are needed. CLKC is P1 | P2 | P3 | P4, so the comparators reset only between phases, and the switch hand-over and the REF-DAC's first step of 32 units settle in the 2 ns between P0 and P1.

VCM comes from a divider of about 5 kohm (Thevenin) with 10 pF of MIM, a time constant of about 50 ns, and of about 90 ns in track, when VCM also charges the 5.9 pF of REF top plates and the 2 pF MID hold node (both computed from the cell values). The first conversions after VDD and VREF come up read wrong while VCM settles. The codes hold once the supplies have been steady for about 0.5 us, five of the longer time constants. This is an estimate from the cell values, because no start-up run has been made.

Longer runs, outside CI, each with its results recorded in doc/:

| Target | Runs |
|---|---|
| make sine | 128 coherent samples near Nyquist on the transistors, in sixteen chunks, at tt and ss_cold (use -j8) |
| make crossings | each block's shortest bench and the top chunk of the 32-input set at the four crossings of `crossings/sar7_crossings.toml` (use -j4), results in doc/crossings.md |
| make mismatch | the ratio bench over 30 fixed seeds at tt, results in doc/mismatch.md |
| make corners | the 32-input set and the two held inputs of codes_held at the three corners |
| make sampling | the whole sampler with a near-Nyquist and a slow sine |
| make layout-png | doc/sigdac_array.png from the built GDS |

## Files

| Path | Contents |
|---|---|
| cells/ | block netlists, `sar7.spice` at the top |
| layout/ | the SIG-DAC array's Magic drawing and extraction scripts and its PNG script |
| benches/ | ngspice testbenches; `sar7_harness.inc` holds the supplies, phases and converter instance |
| sar7/ | array generator, conversion arithmetic, input sets and the benches' post scripts |
| signoff/ | `sar7.toml` with the locked `sar7.limits.toml`, `sigdac.toml` for the drawn array, and the open items in `pending` |
| crossings/ | the crossing corners, outside CI |
| tests/ | pytest suite; `tests/cases/` holds generated run files, `tests/faults/` the planted faults |
| doc/ | design review, design notes and block notes |
