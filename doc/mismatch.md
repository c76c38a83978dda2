# Mismatch

The DAC ratios carry the converter's mismatch budget: the sampled gain against the SIG-DAC unit (±0.8 %) and each REF-DAC threshold against its SIG-DAC units (±3 % at P2 to P4). CI runs them over 10 fixed seeds at tt, and the top chunk of the 32-input set over 5 (signoff/sar7.toml). `make mismatch` runs the ratio bench over 30 seeds at tt, schematic mismatch on every block and the SIG-DAC array from its merged extraction.

## Results

One run of the `make mismatch` command (with `-j 4`) on the final circuit of milestone 2:

| Figure | Limit | Mean | Sigma | Range | Samples outside |
|---|---|---|---|---|---|
| sampled gain | ±0.8 % | +0.46 % | 0.04 % | +0.40 to +0.54 % | 0 |
| REF threshold at P2 | ±3 % | +0.18 % | 0.16 % | -0.09 to +0.51 % | 0 |
| REF threshold at P3 | ±3 % | +1.32 % | 0.42 % | +0.53 to +2.04 % | 0 |
| REF threshold at P4 | ±3 % | +1.27 % | 1.09 % | -0.73 to +3.49 % | 3 |

Without mismatch the same bench reads +0.42 % gain and +0.04, +1.69 and +1.43 % at P2 to P4 at tt.

## Failures

- The P4 threshold misses in samples 9 and two others. The P4 step moves one REF unit against a threshold of one SIG unit, so the mismatch of single MIM units and of the REF isolation switches' boost charge is not averaged, and its sigma of 1.09 % is 2.6 times that at P3. Its nominal value also moves from +2.16 % at ss_cold to -2.34 % at ff_hot (full sign-off run), so no fixed trim of the offset stack can centre the mismatch spread at every corner.
- The 10 seeds of CI hold samples 1 to 10 of this run, two of which miss, and the row ref_ratio_p4_mismatch is listed in `signoff/pending`.
- The codes show no such miss: the 5-sample row codes_mismatch reads at most 1 LSB. A P4 threshold 3.5 % off moves the code edges it sets by about 0.04 LSB.
