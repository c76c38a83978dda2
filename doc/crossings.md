# Crossings

Beyond the three sign-off corners, the specification's ranges allow four crossings, kept in `crossings/sar7_crossings.toml` (it includes signoff/sar7.toml, so every bench and row is the sign-off's):

| Crossing | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| ss_1v62_m40 | ss | 1.62 V | -40 C | typical |
| ff_1v62_125 | ff | 1.62 V | 125 C | low |
| ss_1v62_125_rc_low | ss | 1.62 V | 125 C | low |
| ff_1v98_m40_rc_high | ff | 1.98 V | -40 C | high |

`make -j4 crossings` runs each block's shortest bench (bootstrap_switch, handover, comparator_kick, dac_ratio, cm_check) and the top chunk of the 32-input set (dc_codes32, chunk 3, which holds x = 109 where the milestone 1 converter failed at the 1.62 V crossings) at each crossing, without mismatch, and collects every run's figures in build/crossings/values.csv. Figures come from the schematic, with the SIG-DAC array extracted in the converter benches.

## Results

One run of `make -j3 crossings` on the cells of commit c05fe90 (its bootstrap_switch and handover runs came a few minutes earlier from the same make rules on the same cells). It was not rerun after DRV moved to iso_pre and the latch-drain, ckdis and ISOB changes. Every bench ran to the end at every crossing.

| Row | Limit | ss_1v62_m40 | ff_1v62_125 | ss_1v62_125_rc_low | ff_1v98_m40_rc_high |
|---|---|---|---|---|---|
| codes_corners, chunk 3 | 1.5 LSB | 1 | 1 | 1 | 0 |
| sampling_switch_resistance | 400 ohm | 72.6 | 94.2 | 113.8 | 34.0 |
| isolation_switch_resistance | 80 ohm | 72.6 | 94.2 | 113.8 | 34.0 |
| hold_droop | 0.9 mV | 0.001 | 0.465 | 0.028 | 0.0001 |
| switch_stress | 1.0 | 1.084 | 1.089 | 1.074 | 1.075 |
| handover_gap | 100 ps min | 322 | 262 | 284 | 191 |
| comparator_decision_time | 1 ns | 1.035 | 0.626 | 0.877 | 0.462 |
| comparator_wrong_decisions | 0 | 0 | 0 | 0 | 0 |
| comparator_net_kick | 15 mV | 16.8 | 27.2 | 29.4 | 26.0 |
| sampled_gain | ±0.8 % | 0.31 | 0.51 | 0.75 | 0.50 |
| small_moves | 1 min | 1 | 1 | 1 | 1 |
| ref_ratio_p1 | ±10 % | 0.77 | -1.16 | -0.39 | 0.96 |
| ref_ratio_p2 | ±3 % | 0.36 | 0.04 | 0.14 | 1.42 |
| ref_ratio_p3 | ±3 % | 0.41 | 0.69 | 0.46 | 1.40 |
| ref_ratio_p4 | ±3 % | -0.30 | 0.84 | 1.03 | 2.63 |
| common_mode | 3 mV | 10.5 | 4.6 | 9.0 | 14.0 |

## Findings

- The top chunk of the 32-input set converts within 1 LSB at every crossing, where milestone 1 read inputs near 109 LSB 4 LSB wrong at the hot 1.62 V crossings.
- The bootstrapped switch reads 94 ohm at ff_1v62_125 and 114 ohm at ss_1v62_125_rc_low, over the 80 ohm of the isolation row, because at 125 C and 1.62 V the boosted gate drive is lowest while the mobility is down. The sampling use keeps far inside its 400 ohm. A 22 um switch reads 61.3 and 76.2 ohm there, but its larger channel charge moves ref_ratio_p4 at ff_hot to -5.2 %, and a larger boot capacitor gains only 4 ohm (doc/bootstrap_notes.md). The row stays listed in `signoff/pending` until the wider switch lands together with a REF-DAC threshold correction that follows the corner.
- The decision at ss_1v62_m40 takes 1.035 ns, as at ss_cold, and the rows that miss at the sign-off corners (switch_stress, common_mode, comparator_net_kick) miss here too. common_mode is worst at ff_1v98_m40_rc_high (14.0 mV); its split into causes (doc/design_notes.md) was not taken there.
- sampled_gain reads +0.75 % at ss_1v62_125_rc_low, 0.05 % inside its row, and ref_ratio_p4 reads +2.63 % at ff_1v98_m40_rc_high, 0.37 % inside.
