# Bootstrapped switch

## Design

One cell, `bootstrap_switch` (cells/bootstrap_switch.spice), serves four places in the converter: the sampling switch of each side (CLK = SMP), the isolation switch between each top plate and its comparator bus (CLK = ISO), the same isolation switch on the REF side, and the reset of each REF-DAC top plate to VCM (CLK = SMP). The switch itself is one nfet_01v8 of 14 um (xms) whose gate g is lifted to VOUT + VDD while CLK is high.

| Port | Direction | Function |
|---|---|---|
| VIN | in | input side: the 50 ohm source, a top plate, or VCM |
| VOUT | out | load side: a top plate of about 3 pF, or a comparator bus of about 150 fF |
| CLK | in | high to conduct, from an inv_4 class buffer |
| VDD, VSS | supply | 1.62 to 1.98 V |

The boot capacitor (xcb, a 15 x 15 um cap_mim_m3_1 of 0.45 pF) is charged to VDD in hold, with its top plate bt on xmchg and its bottom plate bb on ground. Turn-on has two steps:

- Lead. CLK pulls node a onto the grounded bottom plate, xmtop connects bt to g, and the switch conducts with g at about 0.95 VDD. The lead lasts about 1.2 ns at tt and 1.8 ns at ss_cold. It is set by a starved inverter (xd1) into a 1 x 3.2 um gate.
- Boost. ckearly then releases the bottom plate (xmbot through bst and bstb, xmlead through its own inverter hold) and, two gates later, ckdel closes its switch to VOUT (xminn with a low-threshold pfet xminp beside it). The bottom plate rises to VOUT, and g to VOUT + 0.95 VDD.

We refer the boost to VOUT, not to VIN, because of the state VOUT starts from. When VOUT starts below VIN, a gate at VOUT + VDD never puts more than VDD from gate to either end, however far VOUT has to move. When VOUT starts above VIN, the lead moves it down to VIN first, since the source is then the low VIN side and the unboosted gate drives hard. The plan's fix, a lead before a VIN-referred boost, fails the first case at the top of the range, where an unboosted gate cannot pull VOUT up to VIN.

Turn-off also has an order. bst and tgn are CLK itself, passed by transmission gates once the boost is on, so the bottom plate leaves VOUT on the CLK edge. bstb then lets the bottom plate down through the narrow xmbot while xmtop is still on, so g comes down with it through the capacitor. Only then does ckdis, the source of the discharge device xmdis, fall, and xmdrain holds the bottom plate while xmdis drains g. The drain-source voltage of xmdis therefore never exceeds the boosted drive of about 0.95 VDD.

In the lead, g charges from the capacitor, and that current reaches the bottom plate through its holds. xmlead, which holds it, must therefore stay on until g has charged. Its inverter (hold) has a weak pull-down, so that it lets go together with xmbot also behind the short lead of the isolation use, and a wider xd2p keeps ckdel near its old time. bstb carries a 0.75 x 1 um MOS load against the kick of the rising bst. These three sizes and the widths of the holds are bound by the REF thresholds (see Voltage stress).

Devices whose off current reaches the bottom plate in track are chosen for low leakage. In the isolation use VOUT is the held top plate, and xmoff alone (a regular 2 um pfet from VDD to a) raised it by 2.6 mV in 25 ns at ff_hot. It is now a pfet_01v8_hvt. xmlead and xmdrain have 0.3 um channels for the same reason.

## Junctions on the signal nodes

| Node | Devices | Drain or source width |
|---|---|---|
| VOUT | xms (middle strips of nf = 2), xminn, xminp (middle strip of nf = 2) | 7 + 2 + 2 = 11 um |
| VIN | xms (outer strips) | 14 um |

VOUT also carries the gate overlap of xminn and xminp, and in track it supplies the boost charge of the bottom plate and g (about 60 fF times VOUT). In the isolation use that charge is taken from the top plate once a conversion, in proportion to the signal. It acts as a gain error of order 1 %, the same on both sides, and is mirrored by the REF-side isolation switch, so the sampled-gain and REF ratio rows see it.

## Testbench

`benches/bootstrap_switch.sp` runs seven conversions with three instances of the cell:

- xsmp is the sampling switch, from the input through 50 ohm onto a 30 x 50 um cap_mim_m3_1 (about 3.3 pF).
- xiso is the isolation switch, from that top plate onto a bus loaded by three lvt nfet gates of 7.4 um2 (about 150 fF).
- xrst is the cell in its reset use (VIN = VCM through 50 ohm, CLK = SMP). It returns the bus to VCM in track, so each ISO edge starts from VCM as in the converter.

SMP and ISO come from 100 ps sources through 50 ohm and an sky130_fd_sc_hd__inv_4 each. ISO rises 0.6 ns after SMP falls and falls 0.5 ns before the next track. The holds of conversions 4 and 5 are stretched to 29 ns, so that the 25 ns droop window opens after the isolation switch has boosted.

| Figure | How it is taken |
|---|---|
| ron_01/06/11_ohm | Vds over the switch current near the end of a 0.1 V/ns ramp into 0.1, 0.6 and 1.1 V |
| pedestal_01/06/11_mv | held value 0.5 ns after SMP falls (before ISO) against the settled input |
| settle_down/up_mv | lag at the SMP edge after full-scale steps 1.1 to 0.1 V and 0.1 to 1.1 V |
| droop_low/high_mv | change of the top plate over 25 ns with the input at the far rail (1.2 V, then 0 V) and the isolation switch on |
| toff_01/06/11_ps | SMP at the cell pin crossing VDD/2, to g below VIN + 0.4 V |
| lead_ps | SMP crossing VDD/2, to g passing VDD + 0.2 V (boost under way) |
| stress.dat | terminal voltages of every device of the three instances, for the post script |

The deck writes the seven per-point figures to figures.txt as well. The post script `python3 -m sar7.switch_stress` reads the cell, the deck's instance lines and stress.dat, and takes the largest |Vgs|, |Vgd| and |Vds| of every MOSFET and the voltage across every capacitor, over the whole run, as a share of the corner's VDD (SIGNOFF_VDD). It prints stress_over_vdd with the device, pair and time of the worst, and ron_max_ohm, pedestal_spread_mv and droop_mv from figures.txt. A measure that finds no event voids the run, and the script prints no figure when a file, column or value is missing or garbled. The bulk is left out, because a boosted gate and its n-wells sit above VDD against the substrate by design. Its tests are in tests/test_switch_stress.py, with cases in tests/cases/switch_stress.

The transient step is capped at 10 ps, so that the edges that set the stress figure are resolved. The run takes about 48 s of CPU a corner.

The old deck's hold droop read 0 mV at tt. The figure was real: at 27 C the switch's off current moves a 3 pF plate by far less than ngspice's 1 uV voltage tolerance in 25 ns. The deck now prints the two cases separately and the post script takes the larger magnitude, so a missing measure voids the run instead.

## Results

All figures are from the schematic, run with `signoff sim signoff/sar7.toml bootstrap_switch --corner CORNER --samples 0` on the final cell.

| Figure | tt | ss_cold | ff_hot | Limit or target |
|---|---|---|---|---|
| On-resistance at 0.1 / 0.6 / 1.1 V (ohm) | 58.4 / 62.6 / 66.6 | 58.2 / 64.5 / 72.0 | 70.3 / 74.1 / 76.9 | 80 (isolation), 400 (sampling) |
| Pedestal at 0.1 / 0.6 / 1.1 V (mV) | -5.97 / -5.97 / -5.55 | -4.30 / -4.32 / -4.24 | -7.84 / -7.66 / -6.99 | |
| Pedestal spread (mV) | 0.42 | 0.08 | 0.85 | |
| Settling error after full-scale steps, down / up (mV) | -0.019 / -0.012 | -0.017 / -0.005 | -0.012 / -0.002 | |
| Hold droop, held low / held high (mV) | 0.000 / -0.001 | 0.000 / 0.000 | -0.035 / -0.447 | 0.9 |
| Turn-off at 0.1 / 0.6 / 1.1 V (ps) | 202 / 187 / 175 | 286 / 266 / 251 | 169 / 151 / 137 | about 250 at ss_cold |
| Lead, SMP to boost (ps) | 1162 | 1746 | 938 | |
| Largest stress, any device (share of VDD) | 1.056 | 1.079 | 1.089 | 1.0 |
| Largest stress, xms (share of VDD) | 0.980 | 0.981 | 0.975 | |
| Largest drain-source of xmdis (share of VDD) | 0.927 | 0.975 | 0.815 | |
| Supply power, three cells (uW) | 68 | 52 | 112 | |

The held-high droop at ff_hot is the off current of the sampling switch towards the 0 V input and of the nfets that hold the bottom plates of xiso and xrst. The switch-alone near-Nyquist bench (sampler_nyquist) gave a largest residual of 0.51 mV at tt on the cell of milestone 2, a fitted delay of -212 ps and a gain of 0.9997. That bench was then removed, because the whole-sampler bench (`make sampling`) covers the same error with the converter's own neighbours.

## Effect on the converter

Runs of `signoff sim signoff/sar7.toml BENCH --corner CORNER --samples 0` on the final cell, with the SIG-DAC array extracted and every other block schematic. The figures before are those of the milestone 2 sign-off run, except the tt ratios, which we reran.

| Row | Limit | tt | ss_cold | ff_hot | Before: tt, ss_cold, ff_hot |
|---|---|---|---|---|---|
| handover_gap (ps) | 100 min | 212.5 | 321.7 | 193.6 | 223, 331, 194 |
| sampled_gain (%) | ±0.8 | 0.42 | -0.56 | 0.45 | 0.49, -0.57, 0.51 |
| ref_ratio_p1 / p2 / p3 (%) | ±10, ±3, ±3 | -1.29 / 0.04 / 1.69 | 0.78 / 0.66 / 1.14 | -1.72 / -0.06 / -0.01 | -1.25 / 0.10 / 1.86 at tt |
| ref_ratio_p4 (%) | ±3 | 1.43 | 2.14 | -2.44 | 2.10, 2.4, -1.4 |
| common_mode (mV) | 3 | 8.43 | | | 8.2 at tt |
| codes_corners, dc_codes32 chunk 3 (LSB) | 1.5 | | 1 | | 1 at ss_cold |

The planted fault (tests/faults/boot_pfet_on_wrong_phase.patch, applied to a copy) still fails isolation_switch_resistance, with 99.3 ohm at tt (99.2 ohm on attempt 25, plain ngspice run of the bench deck). Nothing else was rerun: comparator_kick, comparator_offset, the other dc_codes chunks and corners, metastable, forced_nce and power.

The 4 um xcin of attempt 25 was run through the same converter benches, against attempt 23 in the same revision of the phase logic:

| Row | tt | ss_cold | ff_hot | Attempt 23: tt, ss_cold, ff_hot |
|---|---|---|---|---|
| handover_gap (ps) | 204.8 | 318.3 | 190.2 | 212.5, 321.7, 193.6 |
| sampled_gain (%) | 0.41 | 0.06 | 0.48 | 0.42, 0.06, 0.43 |
| ref_ratio_p1 / p2 / p3 (%) | -1.29 / 0.05 / 1.71 | 0.81 / 0.69 / 1.23 | -1.81 / -0.13 / 0.46 | -1.30 / 0.04 / 1.68 at tt |
| ref_ratio_p4 (%) | 1.35 | 2.45 | -2.27 | 1.22, 2.16, -2.44 |
| common_mode (mV) | 8.38 | 9.65 | 7.99 | 8.25, 9.71, 7.99 |
| power (mW) | 1.109 | | | 1.112 |
| comparator_net_kick (mV) | 25.64 | 16.61 | 30.42 | 26.20, 15.81, 30.47 |

## Voltage stress

The two overstresses found in the design review are gone at every corner. The switch gate against either end of xms stays below 0.99 VDD, and xmdis holds at most 0.98 VDD. The row is missed by kicks of logic nodes and of the bottom plate that last 10 to 30 ps. The worst pairs of the milestone 2 cell, from this bench on the schematic:

| Worst pair | tt | ss_cold | ff_hot | Cause |
|---|---|---|---|---|
| xminp gate-source, xmbot gate-drain (bottom plate below ground at ISO turn-on) | 1.133 | 1.113 | 1.128 | the short lead of the isolation use lets d1, and with it xmlead, fall while g still charges from the capacitor, so the charge current of g pulls the bottom plate down through the narrow xmbot alone (-0.24 V at tt, 0.2 ns after ISO rose) |
| xcin drain-source (ckdis above VDD) | 1.070 | 1.085 | 1.061 | the fast rise of dis kicks ckdis through the Miller capacitance of xcin |
| bottom plate below ground at ISO turn-off | 1.070 | 1.058 | 1.110 | ckdis falls while the bottom plate is still coming down, and xmdis drains bt through xmtop into the 2 um xmdrain |
| xi1n or xi1p gate-source (the CLK pin itself) | 1.030 | 1.049 | 1.020 | the inv_4 that drives CLK overshoots the rails |

At every corner the worst pairs are in the isolation instance of the bench.

### What bounds the fixes

The boost of the REF isolation switches draws charge from the REF-DAC top plates while the 32-step moves, and the REF-DAC's offset capacitor is trimmed to that charge and to its timing (doc/design_notes.md, REF thresholds low at P3 and P4). In the milestone 2 sign-off run ref_ratio_p4 reads 2.1 % at tt, 2.4 % at ss_cold and -1.4 % at ff_hot against its ±3 %, so a change of this cell may move it by only about -1.6 to +0.6 %. We found four things in the cell that move it by more:

- the width of xms, through the channel charge that the boost takes in proportion to VOUT;
- the time of ckdel, which closes the boost switch in the isolation lead;
- the time at which xmlead and xmbot let the bottom plate go in the isolation lead;
- the off current of the bottom-plate holds at 125 C, drawn from the REF top plates, and the speed of the turn-off, through the REF reset copies.

The fix of the main cause, letting xmlead go only once g has charged, is the third of these. It moved ref_ratio_p4 at ss_cold from 2.4 to 3.5 % on its own (attempt 21 below). A load on bstb, which lets xmbot go later, moves it the other way at both corners, and 0.75 um of it brings ref_ratio_p4 to 2.14 % at ss_cold and -2.44 % at ff_hot (attempt 23).

### Attempts

Each attempt names the cell it starts from. Figures are the stress figure of this bench on the schematic, as a share of VDD, and ref_ratio_p4 from `dac_ratio` at ff_hot where it was run. Attempts 2 to 13 carry the 22 um switch of attempt 1.

| # | Change | tt | ss_cold | ff_hot | P4 at ff_hot | Result | Carried on |
|---|---|---|---|---|---|---|---|
| 1 | xms 22 um (was 14), for the isolation row | | | | -5.2 % | 1.162 and 74.4 ohm at ss_1v62_125_rc_low; P4 -2.3 % at tt and -1.4 % at ss_cold | yes |
| 2 | 1 and xmlead on d3 (was d1), xd3 1/2 um, xd1c 1 x 3.2 um | 1.071 | | | | bottom plate -0.084 V at ISO turn-on | yes |
| 3 | 2 and xmkick 0.42/0.3 um, to slow the charge of g | 1.100 | | | | g now charged after the holds had let go | no |
| 4 | 2 and xmlead 8 um, xcip 6 um | 1.058 | | 1.087 | | bottom plate -0.169 V at ISO turn-off, while xmdis drained bt through xmtop | yes |
| 5 | 4 and dis pass gate 1.5/2 um (was 3/4) | | | 1.076 | | ckdis kick from 1.052 to 1.044 | yes |
| 6 | 5 and xmdrain 4 um (was 2) | 1.059 | 1.090 | 1.056 | | ckb -0.146 V on the falling ISO at ss_cold; handover 240.8 ps and dc_codes32 chunk 3 1 LSB at ss_cold | yes |
| 7 | 6 and xmbot 2 um | 1.086 | 1.111 | 1.053 | | g left 1.11 VDD above the falling bottom plate (xmfol gate-source) | no |
| 8 | 6 and xcab, 2 x 1 um from a to the bottom plate | | 1.090 | | | kick on a gone, ckb unchanged | yes |
| 9 | 8 and xmlead 16 um | | 1.090 | | | no gain, 0.8 ohm more at 1.1 V | no |
| 10 | 8 and 1 x 1 um MOS loads on ckb (nfet and pfet), bstb and ckdis | 1.067 | 1.068 | 1.055 | | bottom plate -0.085 V at ISO turn-on at tt, since a now falls later | yes |
| 11 | 10 and xi1p 4 um | | 1.068 | | | pedestal spread 2.1 mV, turn-off 426 ps at ss_cold | no |
| 12 | 10 and xd3n 0.42 um, so that xmlead lets go later | 1.045 | 1.057 | 1.055 | | ckdel 180 ps late in the isolation lead and P4 -13.8 % at tt; handover 203, 134 and 131 ps at ss_cold, tt and ff_hot; cm_check 7.4 mV at tt; dc_codes32 chunk 3 1 LSB at ss_cold | no |
| 13 | 12 and xmdrain 8 um | | 1.057 | 1.047 | | turn-off 442 ps and pedestal spread 2.5 mV at ss_cold | no |
| 14 | 10 with xms 14 um, without the bstb load, xmlead on an inverter of its own (hold, 0.42/1 um) and xd2p 2 um so that ckdel keeps its time | 1.060 | | | -3.8 % | xmlead still 8 um | yes |
| 15 | 14 with xms 22 um and ckdel 40 ps earlier (xd4p 2 um, xd5n 1 um) | 1.064 | | | -9.3 % | an earlier boost does not make up for the wider switch | no |
| 16 | 14 without the turn-off changes of 5, 6 and 10 | | | | -4.7 % | | yes |
| 17 | 16 and xmlead 4 um | 1.103 | 1.097 | | -1.7 % | P4 +3.08 % at tt and +3.53 % at ss_cold | yes |
| 18 | 17 and the turn-off changes of 5 and 10, xmdrain 2 um | 1.080 | 1.106 | 1.101 | -0.3 % | turn-off 338 ps at ss_cold, against 288 | yes |
| 19 | 18 and the bstb load | 1.075 | 1.088 | 1.092 | -1.6 % | P4 +3.35 % at ss_cold and +2.31 % at tt; handover 242.5 ps at ss_cold | no |
| 20 | 17 and the bstb load | 1.085 | 1.084 | 1.123 | -3.5 % | P4 +2.30 % at ss_cold | no |
| 21 | the milestone 2 cell with xmlead on hold, xd2p 2 um and xd1c 1 x 3.2 um, nothing else | | | | -0.8 % | P4 +3.51 % at ss_cold | yes |
| 22 | 21 and a 1 x 1 um load on bstb | 1.068 | | | -2.9 % | P4 +1.93 % at ss_cold | no, too close at ff_hot |
| 23 | 21 and a 0.75 x 1 um load on bstb | 1.070 | 1.084 | 1.105 | -2.4 % | P4 +2.14 % at ss_cold and +1.43 % at tt | yes |
| 24 | 23 and the ckdis inverter at 4/2 um (was 6/3), for power | 1.063 | 1.084 | 1.090 | -2.2 % | converter 5.7 uW lower at tt; P4 +2.62 % at ss_cold and +1.51 % at tt | no, 0.38 % of P4 margin at ss_cold |
| 25 | 23 and xcin 4 um (xcip stays 3 um), for power | 1.056 | 1.079 | 1.089 | -2.3 % | converter 2.7 uW lower at tt; P4 +2.45 % at ss_cold and +1.35 % at tt; handover 204.8 ps at tt; net kick 16.61 mV at ss_cold, against 15.81 | final cell |

Attempt 25 is the final cell. Attempt 23 removed the main cause at every corner, and kept ref_ratio_p4 within ±3 % with at least 0.56 % of margin, close to the 0.6 % that the milestone 2 cell had at ss_cold, although ff_hot gave up 1 % of its margin. Attempt 25 came from the power work. The smaller xcin lets less of the rise of dis through to ckdis and discharges g a little more gently, so it lowers the stress figure at every corner and keeps 0.55 % of P4 margin at ss_cold. The pairs that remain, as read on attempt 23:

| Worst pair | tt | ss_cold | ff_hot | Cause |
|---|---|---|---|---|
| bottom plate below ground at ISO turn-off (xmbot gate-drain) | 1.070 | 1.060 | 1.105 | ckdis falls while the bottom plate is still coming down, and xmdis drains bt through xmtop into the 2 um xmdrain |
| xcin drain-source (ckdis above VDD) | 1.061 | 1.084 | 1.056 | the fast rise of dis kicks ckdis through the Miller capacitance of xcin |
| ckb, d3 and tgn past the rails, a above VDD | 1.050 | 1.079 | 1.056 | the CLK, ck and ckearly edges through the Miller capacitance of small inverters and pass gates |
| bottom plate below ground at ISO turn-on (xmlead gate-drain) | 1.052 | 1.049 | 1.053 | what is left of the main cause |
| xi1n or xi1p gate-source (the CLK pin itself) | 1.030 | 1.049 | 1.020 | the inv_4 that drives CLK overshoots the rails |

The CLK pin alone sets a floor of 1.020 to 1.049 VDD on xi1, whose gates sit on it, and no change inside the cell removes that. Closing the row needs more than this cell: the turn-off kicks removed without a slower turn-off, which the REF reset copies do not allow as they stand (attempts 18 and 19), a retrim of the REF-DAC offset capacitor for any further change of the turn-on, and CLK drivers whose outputs stay within the rails (in the converter, the phase logic's SMP and ISO buffers).

## Isolation switch at the hot crossings

At 1.62 V and 125 C the boosted drive is lowest while the mobility is down, and the 14 um switch reads 94.2 ohm at ff_1v62_125 and 114.3 ohm at ss_1v62_125_rc_low (our runs on the milestone 2 cell, whose switch and boost the final cell keeps) against the 80 ohm of the isolation row.

A 22 um switch (attempt 1) reads 74.4 ohm at ss_1v62_125_rc_low. With the changes of attempt 12 it reads 76.2 ohm there, 61.3 ohm at ff_1v62_125, 48.7 ohm at ss_1v62_m40, 21.7 ohm at ff_1v98_m40_rc_high and 42.9 to 49.5 ohm at the sign-off corners. A boot capacitor of 19 x 19 um in place of 15 x 15 um gained only another 4 ohm (70.4 ohm), because the boost already reaches about 0.93 VDD at those crossings. A longer channel only adds resistance, and a low-threshold switch would raise the off current that sets the hold droop at 125 C. The 22 um switch costs:

- Charge injection grows with the channel charge, about 1.6 times, since their product is set by the channel length and the mobility. The sampling pedestal at 0.6 V went from -5.96 to -9.00 mV at tt and from -7.66 to -11.80 mV at ff_hot (attempt 12), the same on both sides and on the REF reset copies.
- The isolation switch takes a larger channel charge from its top plate as it boosts, in proportion to VOUT. On the REF side the width alone moved ref_ratio_p4 to -2.3 % at tt, -1.4 % at ss_cold and -5.2 % at ff_hot (from 2.1, 2.4 and -1.4 %), which breaks that row at ff_hot. An earlier boost made it worse (attempt 15).
- The device grows from 14 to 22 um of width, 1.2 um2 more gate. The boot capacitor, 225 um2 of MIM and most of the cell's area, is unchanged.
- The boost ratio falls with the larger gate, so xms saw at most 0.948 VDD at tt (attempt 12), against 0.975.

The isolation row at the hot crossings therefore also waits for a retrim of the REF-DAC offset capacitor, made together with the wider switch.

## Problems met

- ngspice's control-block `meas` does not take `par()` expressions. We make the differences with `let` first and measure the vector.
- `vecmax(a, b)` on two scalars returns a two-element vector, not a maximum. We take the maximum as (a + b + |a - b|)/2.
- `{vdd}` is not expanded inside `.control`. The half-supply threshold comes from `v(vdd)[0]`.
- Our first switch of 20 um gave 36 to 43 ohm and a 12 to 14 mV pedestal at tt. We cut it to 8 um, which gives about 110 ohm and a 3.6 to 4.4 mV pedestal.
- With a clock buffer of 1/2 um and 6/4 um inverters, turn-off at ss_cold took 216 ps. Wider inverters (2/4 and 10/6 um) and a 12 um xmdis bring it to 155 ps.
- At turn-off, xmtop (first 6 um) fed the boot capacitor into the discharge path. That pulled the bottom plate to -0.16 V and put 1.76 V (1.09 VDD) across xmoff at ss_cold. At 1.5 um it no longer sets the worst pair.
- A hand-edited PWL line once held an out-of-order time point after a search and replace. We caught it because the 0.6 V on-resistance read a current of 23 uA.
- A plain ngspice run of the generated deck gave 1.76 V for the worst drain-source pair at ss_cold, while signoff gave 1.86 V. The difference comes from the .spiceinit that signoff writes (ngbehavior=hsa and other settings), which changes the time steps around the edge. The figures above are signoff's.
- The first revision of this cell referred the boost to VIN. At the start of track the gate reached VDD + |VIN - VOUT| against the top plate (2.33 V in the block bench), and xmdis, with its source on the fast ck, saw 1.13 VDD at ss_cold while g was still high. We moved the boost reference to VOUT, added the unboosted lead, and let the bottom plate fall before ckdis.
- A lead made with 2 um long-channel inverters took 3.3 ns at tt, and the falling ck kicked their output 0.48 V below ground (1.27 VDD across the pull-up). A starved inverter with short input devices into a MOS load replaced them.
- NAND stacks for the boost and discharge control left their middle node floating, and the next edge put up to 1.12 VDD across the top device. Pass gates on CLK replaced them.
- With only an nfet between the bottom plate and VOUT, the boost stalled at ss_cold for VOUT near 1.1 V (the bottom plate reached 0.93 V after 4 ns). The isolation switch then read 95 ohm and the top plate drooped 1.1 mV while the bottom plate crept up. A low-threshold pfet beside the nfet fixed both.
- With the boost referred to VOUT, every current into the bottom plate in track reaches the held top plate in the isolation use. The off current of the 2 um pull-up of a raised it by 2.6 mV in 25 ns at ff_hot. It is now a high-threshold pfet (0.025 mV).
- When xmdis drained g while xmtop was still on, the boot capacitor pulled the bottom plate to -0.27 V at ff_hot, and the nfet of its switch then drew charge back from VOUT. xmdrain, on the same signal as ckdis, now holds it. A 4 um xmdrain held it better but made turn-off 20 ps slower at ss_cold.
- Cutting xmtop early at turn-off (a driven from CLK, a weak xmfol) left g behind while the bottom plate fell, and put 1.28 VDD from g to the bottom plate at ss_cold. xmtop now stays on until g is down.
- signoff sim runs one bench in one build folder at a time. A second run started alongside needs its own `--out`.
- Slowing the fall of a with a weak xmkick, to spread the charge current of g over the lead, moved that charge past the release of the holds and raised the stress figure to 1.100 at tt (attempt 3).
- A 2 um xmbot let the bottom plate fall faster than g could follow through xmtop at turn-off, and put 1.11 VDD from g to the bottom plate at ss_cold (attempt 7).
- Moving xmlead onto d3 with a weak pull-down delayed ckdel, and with it the boost of the isolation switches, by 180 ps at tt. The REF isolation switches then took their boost charge later in the 32-step, and ref_ratio_p4 read -13.8 % at tt (attempt 12, dac_ratio at tt).
- An 8 um xmlead leaked enough at 125 C from the REF top plates to move ref_ratio_p4 at ff_hot from -1.7 to -4.7 % (attempts 16 and 17, dac_ratio at ff_hot).
- A smaller dis pass gate, a 6 um xcip and a load on ckdis took the ckdis kick from 1.085 to 1.051 VDD at ss_cold, but made the turn-off there 338 ps against 288, and moved ref_ratio_p4 at ss_cold to 3.35 % with the turn-on changes (attempt 19) and to 3.51 % on their own on the milestone 2 cell (dac_ratio at ss_cold).
- A 1 x 1 um load on bstb, against its kick above VDD, lets xmbot go later in the isolation lead. It moved ref_ratio_p4 at ff_hot from -0.3 to -1.6 % (attempts 18 and 19) and from -1.7 to -3.5 % (attempts 17 and 20).
- MOS loads against a kick add their full capacitance only where they are inverted, so a node kicked above VDD needs an nfet load and a node kicked below ground a pfet load.

## Open items

- switch_stress is missed at 1.070 (tt), 1.084 (ss_cold) and 1.105 (ff_hot), down from 1.133, 1.113 and 1.128. What is left and what it needs is listed under Voltage stress.
- isolation_switch_resistance is missed at the two hot 1.62 V crossings (94.2 and 114.3 ohm). A 22 um switch meets it (61.3 and 76.2 ohm) but needs a retrim of the REF-DAC offset capacitor made together with it.
- ref_ratio_p4 now reads -2.44 % at ff_hot, 0.56 % from its limit, against -1.4 % before.
- Turn-off at ss_cold is 283 ps at VIN = 0.1 V against about 250. The discharge waits for the pass gate that makes dis, and any change to the turn-off of the REF reset copies moves the REF thresholds too (attempts 18 and 19).
- The REF-DAC reset use (VIN = VCM, VOUT = a 3 pF REF top plate that starts up to 0.5 V above VCM) is not in the bench. There the lead drives with only VDD - VCM, and at ss_cold it may not bring VOUT within 0.1 V of VCM before the boost.
- The held-high droop at ff_hot (0.45 mV) is half the row's limit.
- The whole-sampler bench (`make sampling`) and the crossings have not been run on the final cell.
