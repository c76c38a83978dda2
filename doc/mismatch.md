# Mismatch

The DAC ratios carry the converter's mismatch budget: the sampled gain against the SIG-DAC unit (±0.8 %) and each REF-DAC threshold against its SIG-DAC units (±3 % at P2 to P4). CI runs them over 10 fixed seeds at tt, and the top chunk of the 32-input set over 5 (signoff/sar7.toml). `make mismatch` runs the ratio bench over 30 seeds at tt, schematic mismatch on every block and the SIG-DAC array from its merged extraction.

## Results

One run of `make mismatch` on the cells of commit c69d4de (DRV from iso_pre, the fast latch-drain release, the 4 um ckdis pull-down):

| Figure | Limit | Mean | Sigma | Range | Samples outside |
|---|---|---|---|---|---|
| sampled gain | ±0.8 % | +0.54 % | 0.04 % | +0.45 to +0.61 % | 0 |
| REF threshold at P2 | ±3 % | +0.32 % | 0.27 % | -0.30 to +0.88 % | 0 |
| REF threshold at P3 | ±3 % | +1.12 % | 0.49 % | +0.23 to +2.09 % | 0 |
| REF threshold at P4 | ±3 % | +1.56 % | 1.10 % | -0.91 to +3.03 % | 2 |

Without mismatch the same bench reads +0.50 % gain and +0.20, +1.46 and +1.56 % at P2 to P4 at tt. The previous run, on the cells of commit c05fe90, read +1.27 % mean, 1.09 % sigma and -0.73 to +3.49 % at P4, with 3 samples outside.

## Failures

- The P4 threshold misses in samples 6 (+3.03 %) and 30 (+3.01 %). The P4 step moves one REF unit against a threshold of one SIG unit, so the mismatch of single MIM units and of the REF isolation switches' boost charge is not averaged, and its sigma of 1.10 % is 2.2 times that at P3. Its nominal value also moves from +2.09 % at ss_cold to -2.35 % at ff_hot, so no fixed trim of the offset stack centres the mismatch spread and holds every corner (doc/design_notes.md, "REF offset stack re-centred (not kept)").
- The 10 seeds of CI hold samples 1 to 10 of this run, one of which misses, and the row ref_ratio_p4_mismatch is listed in `signoff/pending`.
- The codes show no such miss: the 5-sample row codes_mismatch reads at most 1 LSB. A P4 threshold 3 % off moves the code edges it sets by about 0.03 LSB.
