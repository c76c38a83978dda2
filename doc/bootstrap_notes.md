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

- Lead. CLK pulls node a onto the grounded bottom plate, xmtop connects bt to g, and the switch conducts with g at about 0.95 VDD. The lead lasts about 1.2 ns at tt and 1.8 ns at ss_cold. It is set by a starved inverter (xd1) into a 1 x 2 um gate, which also drives xmlead, the device that holds the bottom plate down while g charges from the capacitor.
- Boost. ckearly then releases the bottom plate (xmbot, xmlead) and, two gates later, ckdel closes its switch to VOUT (xminn with a low-threshold pfet xminp beside it). The bottom plate rises to VOUT, and g to VOUT + 0.95 VDD.

We refer the boost to VOUT, not to VIN, because of the state VOUT starts from. When VOUT starts below VIN, a gate at VOUT + VDD never puts more than VDD from gate to either end, however far VOUT has to move. When VOUT starts above VIN, the lead moves it down to VIN first, since the source is then the low VIN side and the unboosted gate drives hard. The plan's fix, a lead before a VIN-referred boost, fails the first case at the top of the range, where an unboosted gate cannot pull VOUT up to VIN.

Turn-off also has an order. bst and tgn are CLK itself, passed by transmission gates once the boost is on, so the bottom plate leaves VOUT on the CLK edge. bstb then lets the bottom plate down through the narrow xmbot while xmtop is still on, so g comes down with it through the capacitor. Only then does ckdis, the source of the discharge device xmdis, fall, and xmdrain holds the bottom plate while xmdis drains g. The drain-source voltage of xmdis therefore never exceeds the boosted drive of about 0.95 VDD.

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

All figures are from the schematic, run with `signoff sim signoff/sar7.toml bootstrap_switch --corner CORNER` on the final cell.

| Figure | tt | ss_cold | ff_hot | Limit or target |
|---|---|---|---|---|
| On-resistance at 0.1 / 0.6 / 1.1 V (ohm) | 58.5 / 62.7 / 66.6 | 58.3 / 64.5 / 72.2 | 70.4 / 74.2 / 77.0 | 80 (isolation), 400 (sampling) |
| Pedestal at 0.1 / 0.6 / 1.1 V (mV) | -5.99 / -5.96 / -5.54 | -4.31 / -4.29 / -4.22 | -7.89 / -7.66 / -7.06 | |
| Pedestal spread (mV) | 0.44 | 0.09 | 0.83 | |
| Settling error after full-scale steps, down / up (mV) | -0.019 / -0.012 | -0.017 / -0.005 | -0.012 / -0.002 | |
| Hold droop, held low / held high (mV) | 0.000 / -0.001 | 0.000 / -0.022 | -0.025 / -0.441 | 0.9 |
| Turn-off at 0.1 / 0.6 / 1.1 V (ps) | 189 / 175 / 166 | 277 / 260 / 246 | 150 / 134 / 123 | about 250 at ss_cold |
| Lead, SMP to boost (ps) | 1215 | 1786 | 1018 | |
| Largest stress, any device (share of VDD) | 1.070 | 1.085 | 1.087 | 1.0 |
| Largest stress, xms (share of VDD) | 0.975 | 0.979 | 0.967 | |
| Largest drain-source of xmdis (share of VDD) | 0.897 | 0.913 | 0.786 | |
| Supply power, three cells (uW) | 63 | 48 | 104 | |

The held-high droop at ff_hot is the off current of the sampling switch towards the 0 V input and of the nfets that hold the bottom plates of xiso and xrst. The switch-alone near-Nyquist bench (sampler_nyquist) gave a largest residual of 0.51 mV at tt on this cell, a fitted delay of -212 ps and a gain of 0.9997. That bench was then removed, because the whole-sampler bench (`make sampling`) covers the same error with the converter's own neighbours.

## Voltage stress

The two overstresses found in the design review are gone at every corner. The switch gate against either end of xms stays below 0.98 VDD, and xmdis holds at most 0.91 VDD. The row is still missed, at 1.07 to 1.09 VDD, by short transients elsewhere in the cell:

| Worst pair | tt | ss_cold | ff_hot | Cause |
|---|---|---|---|---|
| xcin drain-source (ckdis above VDD) | 1.070 | 1.085 | 1.061 | ckdis is kicked above VDD through the Miller capacitance of its own inverter |
| xmbot gate-drain (bottom plate below ground) | 1.055 | 1.054 | 1.087 | the bottom plate dips below ground at turn-off, while xmdis drains g through xmtop and before xmdrain is fully on |
| xi1 and xi2 (ckb and ck past the rails) | 1.042 | 1.079 | 1.034 | Miller kick of the CLK edge from the inv_4 through the input inverters |
| xmtop gate-drain | 1.054 | 1.065 | 1.035 | a falls to the grounded bottom plate at the start of the lead before g has risen |

At every corner the worst of each pair is in the isolation instance of the bench.

These are overshoots of logic nodes and of the bottom plate, 60 to 170 mV for a few tens of ps. A CMOS gate whose input edge is faster than its output kicks the output past the rail, so the strict figure needs edge control on every internal node of the cell.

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

## Open items

- switch_stress is missed at 1.07 to 1.09 VDD by the transients above. Next we would slow the internal edges where timing allows (ck, ckdis, the input inverters), hold the bottom plate with a wider xmdrain once turn-off has margin, and give the lead a gentler start on a.
- Turn-off at ss_cold is 277 ps at VIN = 0.1 V against about 250. The discharge waits for the pass gate that makes dis. A ckdis driven from bstb and ckb without the pass gate, or a wider ckdis pull-down, should recover part of it. Neither was tried.
- The REF-DAC reset use (VIN = VCM, VOUT = a 3 pF REF top plate that starts up to 0.5 V above VCM) is not in the bench. There the lead drives with only VDD - VCM, and at ss_cold it may not bring VOUT within 0.1 V of VCM before the boost.
- The held-high droop at ff_hot (0.44 mV) is half the row's limit.

