# Mismatch

The DAC ratios carry the converter's mismatch budget: the sampled gain against the SIG-DAC unit (±0.8 %) and each REF-DAC threshold against its SIG-DAC units (±3 % at P2 to P4). CI runs them over 10 fixed seeds at tt, and the top chunk of the 32-input set over 5 (signoff/sar7.toml). `make mismatch` runs the ratio bench over 30 seeds at tt, schematic mismatch on every block and the SIG-DAC array from its merged extraction.

## Results

One run of `make mismatch` on the cells of commit a5b9796 (with the VCM charge return and the 2.085 um REF offset stack):

| Figure | Limit | Mean | Sigma | Range | Samples outside |
|---|---|---|---|---|---|
| sampled gain | ±0.8 % | +0.54 % | 0.04 % | +0.47 to +0.63 % | 0 |
| REF threshold at P2 | ±3 % | +0.34 % | 0.27 % | -0.31 to +0.91 % | 0 |
| REF threshold at P3 | ±3 % | +1.12 % | 0.49 % | +0.30 to +2.10 % | 0 |
| REF threshold at P4 | ±3 % | +1.51 % | 1.08 % | -0.39 to +3.24 % | 2 |

Without mismatch the same bench reads +0.49 % gain and +0.22, +1.45 and +1.54 % at P2 to P4 at tt. The previous run, on the cells of commit c69d4de (before the VCM charge return, 2.1 um stack), read +1.56 % mean, 1.10 % sigma and -0.91 to +3.03 % at P4, with 2 samples outside (6 and 30).

## Failures

- The P4 threshold misses in samples 6 (+3.24 %) and 9 (+3.11 %). The P4 step moves one REF unit against a threshold of one SIG unit, so the mismatch of single MIM units and of the REF isolation switches' boost charge is not averaged, and its sigma of 1.08 % is 2.2 times that at P3. Its nominal value also moves from +2.16 % at ss_cold to -2.75 % at ff_hot, so no fixed trim of the offset stack centres the mismatch spread and holds every corner (doc/design_notes.md, "REF offset stack re-centred (not kept)").
- The 10 seeds of CI hold samples 1 to 10 of this run, two of which miss, and the row ref_ratio_p4_mismatch is listed in `signoff/pending`.
- The codes show no such miss: the 5-sample row codes_mismatch reads at most 1 LSB. A P4 threshold 3 % off moves the code edges it sets by about 0.03 LSB.
