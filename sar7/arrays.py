"""Netlist generator for the SIG-DAC and REF-DAC arrays."""

import argparse
import math
from dataclasses import dataclass, field
from pathlib import Path

UNIT_UM = 3.0                      # cap_mim_m3_1 unit, 19.8 fF
MIM_MIN_UM = 2.0
MIM_EDGE_UM = 0.15                 # the model's width growth
TOP_WIRE_FF = 15.0                 # estimated top-plate routing, a side
BOTTOM_WIRE_FF_PER_UNIT = 1.5      # estimated bottom-plate routing and M3 area


@dataclass(frozen=True)
class Group:
    name: str
    cycle: int
    units: int                     # units in each half, a side
    sampled: bool = False          # bottom plates on the input in track


SIG_GROUPS = (
    Group("a1", 1, 32), Group("b1", 1, 16),
    Group("a2", 2, 12), Group("b2", 2, 6, sampled=True),
    Group("a3", 3, 4, sampled=True), Group("b3", 3, 2),
)

REF_GROUPS = (20, 8, 3, 1)
# The 32-step has under 1 ns between the hand-over and P1 at ss_cold.
REF_STRENGTH = {"pull_up": 4.0, "pull_down": 0.4}
REF_UNITS = 148


@dataclass
class Settings:
    cp_top_ff: float = 41.0        # top-plate parasitic outside the array units, from dac_ratio
    sampled_units: int = 128       # sampling capacitance in units
    ref_trim_ff: float = -112.0    # extra fixed REF-DAC capacitance a side, from dac_ratio
    sig_groups: tuple = SIG_GROUPS
    ref_groups: tuple = REF_GROUPS
    extra: dict = field(default_factory=dict)


def unit_ff(size_um=UNIT_UM):
    return 2.0 * (size_um + MIM_EDGE_UM) ** 2


def trim_size_um(fraction):
    """Side of a square MIM that gives `fraction` of a unit."""
    return math.sqrt(fraction * unit_ff() / 2.0) - MIM_EDGE_UM


def split_fixed(total_ff):
    """Whole units plus one trim capacitor that together give total_ff."""
    if total_ff <= 0:
        return 0, None
    whole = int(total_ff // unit_ff())
    rest = total_ff / unit_ff() - whole
    if rest < 1e-3:
        return whole, None
    if trim_size_um(rest) < MIM_MIN_UM:
        if whole == 0:
            raise ValueError(f"{total_ff:.1f} fF is below the smallest MIM capacitor")
        whole, rest = whole - 1, rest + 1
    return whole, round(trim_size_um(rest), 3)


def mos(name, drain, gate, source, body, model, width, length=0.15):
    diffusion = 0.29
    area = round(width * diffusion, 4)
    perimeter = round(2 * (width + diffusion), 4)
    return (f"x{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} w={width:g} l={length:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")


def mim(name, top, bottom, size=UNIT_UM):
    return f"x{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={size:g} l={size:g}"


def driver_widths(units, pull_up=2.0, pull_down=0.2):
    """NMOS and PMOS widths of a bottom-plate driver.

    The PMOS has only VREF of gate drive, which gives a tenth of the NMOS
    current at VDD, so it is ten times wider. It sits in its own well
    at VREF, because a well at VDD would add 0.6 V of back bias.
    """
    return max(0.42, round(pull_down * units, 2)), max(0.42, round(pull_up * units, 2))


def inverter(name, out, inp, supply, units, **strength):
    wn, wp = driver_widths(units, **strength)
    return [mos(f"{name}n", out, inp, "VSS", "VSS", "nfet_01v8", wn),
            mos(f"{name}p", out, inp, supply, supply, "pfet_01v8", wp)]


def pre_inverter(name, out, inp, units, **strength):
    wn, wp = driver_widths(units, **strength)
    load = wn + wp
    return [mos(f"{name}n", out, inp, "VSS", "VSS", "nfet_01v8", max(0.42, round(load / 10, 2))),
            mos(f"{name}p", out, inp, "VDD", "VDD", "pfet_01v8", max(0.42, round(load / 5, 2)))]


def tristate(name, out, inp, units):
    """Driver held off in track. Stacked devices are twice as wide to keep the same strength."""
    wn, wp = driver_widths(units)
    return [mos(f"{name}n", out, inp, f"{name}sn", "VSS", "nfet_01v8", round(2 * wn, 2)),
            mos(f"{name}en", f"{name}sn", "ISO", "VSS", "VSS", "nfet_01v8", round(2 * wn, 2)),
            mos(f"{name}p", out, inp, f"{name}sp", "VREF", "pfet_01v8", round(2 * wp, 2)),
            mos(f"{name}ep", f"{name}sp", "ISOB", "VREF", "VREF", "pfet_01v8", round(2 * wp, 2))]


def input_switch(name, bottom, vin, units):
    """Transmission gate that holds the bottom plate on the input in track.

    Low-threshold devices keep it conducting across the whole input range at
    1.62 V, where a regular pair is nearly off around 0.9 V.
    """
    wn = max(0.42, round(0.17 * units, 2))
    return [mos(f"{name}n", bottom, "SMP", vin, "VSS", "nfet_01v8_lvt", wn),
            mos(f"{name}p", bottom, "SMPB", vin, "VDD", "pfet_01v8_lvt", round(3 * wn, 2), 0.35)]


def sig_controls(cycle):
    """Register lines that move each half: (U, L) for the A and B groups, per side."""
    base = 4 * (cycle - 1)
    d = [f"D{base + j}" for j in range(4)]
    return {"p": {"a": (d[0], d[3]), "b": (d[1], d[2])},
            "n": {"a": (d[3], d[0]), "b": (d[2], d[1])}}


def sigdac(settings=Settings()):
    groups = settings.sig_groups
    switched = sum(2 * group.units for group in groups)
    held = sum(2 * group.units for group in groups if group.sampled)
    fixed_ff = (settings.sampled_units - (switched - held)) * unit_ff() - settings.cp_top_ff
    whole, trim = split_fixed(fixed_ff)
    cycles = max(group.cycle for group in groups)
    ports = ["TOPP", "TOPN", "VINP", "VINN", "SMP", "SMPB", "ISO", "ISOB",
             *[f"D{j}" for j in range(4 * cycles)], "VREF", "VDD", "VSS"]
    lines = ["* Generated by sar7/arrays.py from its group table; edit the generator, not this file.",
             f".subckt sigdac_array {' '.join(ports)}"]
    for side, top, vin in (("p", "TOPP", "VINP"), ("n", "TOPN", "VINN")):
        lines += ["", f"* {side.upper()} SIDE"]
        for group in groups:
            kind = group.name[0]
            upper, lower = sig_controls(group.cycle)[side][kind]
            for half, control in (("u", upper), ("l", lower)):
                bottom = f"b{side}_{group.name}{half}"
                stem = f"{side}_{group.name}{half}"
                lines.append(f"* {group.name.upper()} {'falling' if half == 'u' else 'rising'} half, {group.units} units")
                lines += [mim(f"c{stem}_{k}", top, bottom) for k in range(group.units)]
                lines.append(f"cwire_{stem} {bottom} VSS {BOTTOM_WIRE_FF_PER_UNIT * group.units:g}f")
                gate = control
                if half == "l":
                    gate = f"{stem}_b"
                    lines += pre_inverter(f"pre_{stem}", gate, control, group.units)
                if group.sampled:
                    lines += tristate(f"drv_{stem}", bottom, gate, group.units)
                    lines += input_switch(f"sw_{stem}", bottom, vin, group.units)
                else:
                    lines += inverter(f"drv_{stem}", bottom, gate, "VREF", group.units)
        lines.append(f"* fixed sampling units, {fixed_ff / unit_ff():.3f} u")
        lines += [mim(f"c{side}_fix_{k}", top, "VSS") for k in range(whole)]
        if trim:
            lines.append(mim(f"c{side}_fix_trim", top, "VSS", trim))
        lines.append(f"cwire_{side}_top {top} VSS {TOP_WIRE_FF:g}f")
    lines += [".ends sigdac_array", ""]
    return "\n".join(lines)


def refdac(settings=Settings()):
    moving = sum(settings.ref_groups)
    fixed_ff = (REF_UNITS - moving) * unit_ff() + settings.ref_trim_ff
    whole, trim = split_fixed(fixed_ff)
    steps = [f"S{units}" for units in settings.ref_groups]
    ports = ["REFP", "REFN", "VCM", "RST", "RSTB", "ISO", "ISOB",
             *[name for step in steps for name in (step, step + "B")], "VREF", "VDD", "VSS"]
    lines = ["* Generated by sar7/arrays.py from its group table; edit the generator, not this file.",
             f".subckt refdac {' '.join(ports)}"]
    for side, top in (("p", "REFP"), ("n", "REFN")):
        lines += ["", f"* {side.upper()} SIDE"]
        for units, step in zip(settings.ref_groups, steps):
            bottom = f"b{side}_{units}"
            # REFP rises and REFN falls when a step is asserted.
            gate = f"{step}B" if side == "p" else step
            lines.append(f"* group of {units}")
            lines += [mim(f"c{side}_{units}_{k}", top, bottom) for k in range(units)]
            lines.append(f"cwire_{side}_{units} {bottom} VSS {BOTTOM_WIRE_FF_PER_UNIT * units:g}f")
            lines += inverter(f"drv_{side}_{units}", bottom, gate, "VREF", units, **REF_STRENGTH)
        lines.append(f"* fixed units, {fixed_ff / unit_ff():.3f} u")
        lines += [mim(f"c{side}_fix_{k}", top, "VSS") for k in range(whole)]
        if trim:
            lines.append(mim(f"c{side}_fix_trim", top, "VSS", trim))
        lines.append(f"cwire_{side}_top {top} VSS {TOP_WIRE_FF:g}f")
        lines += ["* replica of the SIG top plate's isolation switch and sampling-switch drain",
                  mos(f"iso_{side}n", top, "ISO", top, "VSS", "nfet_01v8_lvt", 16.0),
                  mos(f"iso_{side}p", top, "ISOB", top, "VDD", "pfet_01v8_lvt", 48.0, 0.35),
                  mos(f"smp_{side}", top, "VSS", top, "VSS", "nfet_01v8", 8.0),
                  "* reset to VCM",
                  mos(f"rst_{side}n", top, "RST", "VCM", "VSS", "nfet_01v8", 6.0),
                  mos(f"rst_{side}p", top, "RSTB", "VCM", "VDD", "pfet_01v8", 12.0)]
    lines += [".ends refdac", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="cells", help="folder for the netlists")
    parser.add_argument("--cp-top-ff", type=float, default=Settings.cp_top_ff)
    parser.add_argument("--ref-trim-ff", type=float, default=Settings.ref_trim_ff)
    args = parser.parse_args(argv)
    settings = Settings(cp_top_ff=args.cp_top_ff, ref_trim_ff=args.ref_trim_ff)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sigdac_array.spice").write_text(sigdac(settings))
    (out / "refdac.spice").write_text(refdac(settings))


if __name__ == "__main__":
    main()
