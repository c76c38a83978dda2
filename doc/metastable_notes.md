# Metastable and forced-NCE benches

## Metastable bench

The specification's metastable row holds the input 0.2 mV from the threshold of the first-cycle middle comparator and asks for a code within 2 LSB of ideal. `benches/metastable.sp` finds that threshold on the converter itself (cells/sar7.spice with sar7_harness.inc), so the row and the code are judged on the same netlist.

The deck drives VINP and VINN from `{vref}/2` common mode through 50 ohm a side. The input is set by two parameters, `offset` in LSB from mid-scale and `shift` in volts, and a `.control` loop changes them with `alterparam` and `reset`:

- Bisection takes 14 steps from a bracket of -1 to +1 LSB, which leaves a bracket of 2.3 uV. Each step is one transient of 46.13 ns, which is conversion 0 (discarded) and conversion 1 up to 0.4 ns after its P1 falls. DREG1 of cycle 1 (Q1) above half of VDD means CMP_MID said "above".
- The deck then converts the threshold +0.2 mV and -0.2 mV, each in a run of two conversions of which the first is discarded, and writes the registers with wrdata.

`alterparam` receives the offset as text with six significant digits. So the deck records each step's input from the source nodes (vinp_s, vinn_s), and the post script works from those values. A bisection run that stops before 46.1 ns ends the deck with an error.

The post script `python3 -m sar7.metastable` reads bisection.dat, codes_plus.dat and codes_minus.dat from the run folder. It takes the threshold as the midpoint between the highest input read "below" and the lowest read "above", and decodes conversion 1 of each run with sar7.codes. The ideal code is floor(Vin/LSB + 64), with the LSB taken from the run's VREF. It prints the codes on a line of their own, then `threshold_mv` and `max_error_lsb`. It fails with a message in these cases:

- Every step reads the same side, so no flip was bracketed.
- The steps do not order into one threshold, or the bracket is wider than 10 uV.
- A converted input is not the threshold +/-0.2 mV within 5 uV.
- A run does not hold exactly two conversions, a register is undecided, or a file is missing or garbled.

## Forced-NCE case

A comparator that meets its decision budget resolves 0.2 mV well inside a 3 ns phase, so the metastable row never reaches the NCE path. `benches/forced_nce.sp` reaches it on purpose. Two voltage-controlled switches in the testbench (1 ohm on, 1 Gohm off) pull the CMP_MID outputs `xdut.mid_p` and `xdut.mid_n` to ground from 0.5 ns before Pk rises to 0.6 ns after it falls. Both outputs are low while the comparator is in reset, so this is the undecided state, and the rest of the converter runs as designed. ngspice accepts the hierarchical node names in a top-level element, so the product netlist is untouched. The deck also echoes the highest voltage the two outputs reach while forced (0.24 mV at most on the runs below).

One run holds five conversions. Conversion 0 is discarded, and conversion k has CMP_MID forced in cycle k. Each input places the residue of its forced cycle half an LSB above zero. The NCE code is then exactly floor(x), because the code is x less that residue:

| Case | Forced cycle | x | Residues entering cycles 1 to k (LSB) | Expected code |
|---|---|---|---|---|
| 1 | 1 | 64.5 | 0.5 | 64 |
| 2 | 2 | 80.5 | 16.5, 0.5 | 80 |
| 3 | 3 | 86.5 | 22.5, 6.5, 0.5 | 86 |
| 4 | 4 | 76.5 | 12.5, -3.5, 2.5, 0.5 | 76 |

Every unforced decision before the forced cycle is at least 1.5 LSB from its threshold.

The post script `python3 -m sar7.forced_nce --data codes.dat` reads the input of each conversion from the sources 5 ns after P0 rises. For each case it prints `nceK_error_lsb` (code less ideal, signed) and `nceK_cycle` (the cycle where sar7.codes flags the NCE, 0 for none). It also prints `max_error_lsb` and `misses`, the number of cases whose DREG1 and DREG2 are not both clear in the forced cycle or whose NCE is flagged in another cycle. The project's own rows hold `max_error_lsb` to 1 LSB and `misses` to 0.

## Results on the present converter

The full `signoff run signoff/sar7.toml` of this milestone (SIG-DAC array extracted, everything else schematic) gives:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| threshold_mv (cycle-1 CMP_MID, differential input) | -0.343 | -0.279 | -0.433 |
| undecided_band_uv | -0.09 | -0.09 | 15.38 |
| codes at +0.2 / -0.2 mV (ideal) | 64 / 63 (63 / 63) | 64 / 63 (63 / 63) | 64 / 63 (63 / 63) |
| max_error_lsb | 1 | 1 | 1 |

The bench now bisects twice: first where DREG1 sets (11 steps over ±0.5 LSB), then where DREG2 stops setting (8 steps over the 1.1 mV below). The post script takes the upper edge from the first search and the lower edge from the second with the first search's steps above its edge, and fails a run whose band is wider than 1 mV. A negative band means that both registers set over a few tenths of a microvolt. Two runs microvolts apart near an edge can read either way, which is why each edge is read only from the steps that bracket it.

## Results with the first-cut comparator

All figures are from the schematic, run with `signoff sim signoff/sar7.toml BENCH --corner CORNER`. They were taken with a first-cut comparator that the present cell replaced, so they describe the benches rather than the present converter. The present figures are those of the full `signoff run` in the README.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| metastable threshold_mv | 0.02403 | no flip bracketed | 0.00114 |
| metastable codes at +0.2 / -0.2 mV (ideal) | 64 / 63 (64 / 63) | 64 / 64 (64 / 63), see below | 64 / 63 (64 / 63) |
| metastable max_error_lsb | 0 | not printed, the bench fails | 0 |
| forced_nce nce1 to nce4_error_lsb | 0, 0, 0, 0 | 0, 0, 0, 0 | 0, 0, 0, 0 |
| forced_nce nce1 to nce4_cycle | 1, 2, 3, 4 | 1, 2, 3, 4 | 1, 2, 3, 4 |
| forced_nce misses | 0 | 0 | 0 |

At ss_cold the metastable bench fails as it should. No bisection step sets DREG1 or DREG2 of cycle 1, from mid-scale up to +1 LSB, and the post script stops there. Decoding the two conversion files of that run with sar7.codes gives every register clear, which sar7.codes reads as an NCE in cycle 1 (code 64) on both sides. A separate probe at +10 mV differential showed CMP_MID's latch node falling only to 0.54 V by the end of P1, with `mid_p` peaking at 0.24 V, so the comparator does not decide within its phase at the slow corner for inputs below about half an LSB. The forced-NCE case passes there only because its unforced decisions are at least 1.5 LSB from their thresholds.

To check that the forced-NCE checks can fail, we ran the deck once at tt with the switches held off. The codes were still exact, and every case was counted as a miss (`misses = 4`, every `nceK_cycle = 0`).

## Run times

Wall time of one `signoff sim` on one thread, post script included, with the machine shared by other simulations:

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| metastable | 4 min 26 s | 5 min 28 s | 5 min 7 s |
| forced_nce | 1 min 38 s | 1 min 16 s | 1 min 16 s |

The ss_cold time of metastable was taken on the failing run above. The 14 bisection runs make up 83 % of its simulated time (646 of 780 ns).
