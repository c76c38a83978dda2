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

Runs of `make crossings` in this milestone, on the final circuit. A crossing still marked not run had not finished when the results were recorded; those runs stay listed in `signoff/pending`.

| Row | Limit | ss_1v62_m40 | ff_1v62_125 | ss_1v62_125_rc_low | ff_1v98_m40_rc_high |
|---|---|---|---|---|---|
| codes_corners | 1.5 LSB | 1 | 1 | not run | not run |
| sampling_switch_resistance | 400 ohm | 72.7 | 94.2 | 114 | 34.0 |
| isolation_switch_resistance | 80 ohm | 72.7 | 94.2 | 114 | 34.0 |
| hold_droop | 0.9 mV | 0.0001 | 0.465 | 0.028 | 0.001 |
| switch_stress | 1.0 | 1.11 | 1.13 | 1.13 | 1.13 |
| handover_gap | 100 ps min | 332 | 275 | 296 | not run |
| comparator_decision_time | 1 ns | 1.04 | 0.626 | not run | not run |
| comparator_wrong_decisions | 0 | 0 | 0 | not run | not run |
| comparator_net_kick | 15 mV | 3.23 | 27.9 | not run | not run |
| sampled_gain | ±0.8 % | -0.179 | 0.539 | not run | not run |
| small_moves | 1 min | 1 | 1 | not run | not run |
| ref_ratio_p1 | ±10 % | 0.766 | -1.12 | not run | not run |
| ref_ratio_p2 | ±3 % | 0.367 | 0.119 | not run | not run |
| ref_ratio_p3 | ±3 % | 0.444 | 0.938 | not run | not run |
| ref_ratio_p4 | ±3 % | -0.134 | 1.84 | not run | not run |
| common_mode | 3 mV | 9.88 | 4.49 | not run | not run |

## Findings

- The bootstrapped switch reads 94 ohm at ff_1v62_125 and 114 ohm at ss_1v62_125_rc_low, over the 80 ohm of the isolation row, because at 125 C and 1.62 V the boosted gate drive is lowest while the mobility is down. The sampling use keeps far inside its 400 ohm. A 22 um switch reads 61.3 and 76.2 ohm there, but its larger channel charge moves ref_ratio_p4 at ff_hot to -5.2 %, and a larger boot capacitor gains only 4 ohm (doc/bootstrap_notes.md). The row stays listed in `signoff/pending` until the wider switch lands together with a retrim of the REF-DAC offset capacitor.
- switch_stress reads 1.13 VDD at the two hot crossings and at ff_1v98_m40_rc_high, as at the sign-off corners.
- The bootstrap_switch column of ff_1v98_m40_rc_high, and a rerun of the two hot 1.62 V crossings that gave the same figures, come from `signoff sim crossings/sar7_crossings.toml bootstrap_switch --corner CROSSING --samples 0` on the cell of milestone 2. The later cell with the stress fixes keeps its switch and boost, and was not run at the crossings.
- The top chunk of the 32-input set converts within 1 LSB at ss_1v62_m40 and at ff_1v62_125, where milestone 1 read inputs near 109 LSB 4 LSB wrong.
- The rows that miss at the sign-off corners (switch_stress, common_mode, comparator_decision_time at the cold crossing, comparator_net_kick at the hot one) miss here in the same way.
