# SAR7

SAR7 is a 7-bit, 30 MS/s differential SAR ADC hard macro on SKY130 for the baseband I/Q path of a low-power radio receiver. It resolves two bits in each of four cycles with three StrongARM comparators on nonbinary weights (64, 32, 24, 12, 8, 4, 2, 1), so a late or wrong decision in the first two cycles is absorbed. The split-capacitor SIG-DAC samples the input on its top plates, a gain-matched REF-DAC steps the comparator thresholds, and set-only dynamic registers drive the DAC switches directly. The raw sum is mapped back to binary by subtracting 10 and clipping to 0 to 127. It runs from 1.62 to 1.98 V and -40 to 125 C, with a 1.2 V reference, an input common mode of VREF/2 and a differential full scale of ±VREF (one LSB is 18.75 mV).

```
 VINP ─ bootstrap ─┐                                  ┌─ CMP_HIGH (+s) ─┐
                   ├─ TOPP ─ iso ─ CMPP ┐             │                 │
                   │  SIG-DAC (split cap)├────────────┼─ CMP_MID  (MID) ─┼─ DREG bank ─┬─ SIG-DAC logic and drivers
                   ├─ TOPN ─ iso ─ CMPN ┘             │                 │  (4 x 4)    └─ Q[15:0]
 VINN ─ bootstrap ─┘                                  ├─ CMP_LOW  (-s) ─┘
 VCM ─ bootstrap ─ RTOPP/RTOPN (REF-DAC) ─ iso ─ REFP/REFN ─┴─ dummy comparator
 VCM divider ─ VCM (REF and bus resets), MID hold node (CMP_MID's REF gates)
 P0..P4 ─ phase logic ─ CLKC, SMP, RST, ISO, DRV, EN1..EN4, REF-DAC steps
```

The REF side mirrors the SIG side. The REF-DAC top plates are reset to VCM through copies of the sampling switch and reach the REF gates through the same bootstrapped isolation cell, and each REF bus carries three firing gate sets (two comparators' REF pairs and a clocked dummy), as each SIG bus does. The comparators' kicks and the switches' pedestals then land on both sides alike. The SIG-DAC array is drawn in Magic in common centroid and is simulated from its extraction in every converter bench. The real-number model, the SystemVerilog encoder and the datasheet are not built yet and stand in `signoff/pending`.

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
| mid_reference | MID VCM RST RSTB VDD VSS | 2 pF hold node for CMP_MID's REF gates, reset to VCM |
| comparator | INP INN REFP REFN CLK OUTP OUTN VDD VSS | StrongARM with SIG and REF pairs at W/L 6, delayed latch drain, low-threshold output inverters |
| dreg | D EN RSTB Q VDD VSS | set-only dynamic register |
| decap | TOP VSS | 5 pF MOS decoupling of VREF and VDD |
| phase_logic | P0..P4, CLKC, SMP, SMPB, RST, RSTB, ISO, ISOB, DRV, DRVB, EN1..EN4, REF-DAC steps | hand-over sequencing from own transistor gates with junction areas and wire loads |
| sar7 | VINP VINN VREF VDD VSS P0..P4 Q0..Q15 | top level |

Register Q[4(i-1)+j] belongs to cycle i. j = 0 is CMP_HIGH above +s, j = 1 and 2 are CMP_MID above and below zero, and j = 3 is CMP_LOW below -s. Registers of cycles 1 to 3 drive the SIG-DAC. `sar7/codes.py` turns the sixteen register states into the raw sum and the code, and flags a non-complementary error whenever DREG1 equals DREG2.

The SIG-DAC array is `layout/sigdac_array.tcl`, a Magic script on the kit's device generators (doc/layout_notes.md). Its DRC, LVS and extraction run in `signoff/sigdac.toml`.

![SIG-DAC array](doc/sigdac_array.png)

## Results

RESULTS_TABLE

## Run times

CPU_TABLE

## Set-up and use

The project needs ngspice, Magic, netgen and KLayout, the SKY130 kit under `PDK_ROOT`, Python 3 with pip, and `signoff`, the sign-off command installed on the machine (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the last line is SIGNOFF OPEN.

Two commands do all the set-up:

```
make convert      # one chunk of eight DC inputs through the whole converter at tt, with its codes
make test         # pytest, then signoff run on each configuration in signoff/
```

Both install the Python packages they need (pytest, numpy) and build the generated netlists and the array's GDS. `CORNER` and `CHUNK` select another run of the main job, for example `make convert CORNER=ss_cold CHUNK=3`. `.ci/run` runs `make test` on a clean clone and prints `signoff/pending`.

Longer runs, outside CI, each with its results recorded in doc/:

| Target | Runs |
|---|---|
| make sine | 128 coherent samples near Nyquist on the transistors, in sixteen chunks, at tt and ss_cold (use -j8) |
| make crossings | each block's shortest bench and the end chunks of the 32-input set at the four crossings of `crossings/sar7_crossings.toml` (use -j4) |
| make corners | the 32-input set at the three corners |
| make sampling | the whole sampler with a near-Nyquist and a slow sine |
| make layout-png | doc/sigdac_array.png from the built GDS |

## Files

| Path | Contents |
|---|---|
| cells/ | block netlists, `sar7.spice` at the top |
| layout/ | the SIG-DAC array's Magic script and its PNG script |
| benches/ | ngspice testbenches; `sar7_harness.inc` holds the supplies, phases and converter instance |
| sar7/ | array generator, conversion arithmetic, input sets and the benches' post scripts |
| signoff/ | `sar7.toml` with the locked `sar7.limits.toml`, `sigdac.toml` for the drawn array, and the open items in `pending` |
| crossings/ | the crossing corners, outside CI |
| tests/ | pytest suite; `tests/cases/` holds generated run files, `tests/faults/` the planted faults |
| doc/ | design review, design notes and block notes |
