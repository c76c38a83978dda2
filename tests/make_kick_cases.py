import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from make_cases import wrdata_text

CASES = Path(__file__).parent / "cases" / "kick"

VDD = 1.8
VCM = 0.6
VU = 0.015625
STEPS = (32, 12, 4, 1)
NAMES = ["time", "v(clkc)", "v(vdd_pin)", "v(cmpp)", "v(cmpn)", "v(refp)", "v(refn)", "v(mid)",
         "v(high_p)", "v(high_n)", "v(mid_p)", "v(mid_n)", "v(low_p)", "v(low_n)"]

START = 2e-9
PERIOD = 6e-9
WIDTH = 3e-9
EDGE = 0.1e-9  # CLKC rise and fall, 0 to VDD
OUTPUT_EDGE = 0.04e-9
DELAY = 0.5e-9


@dataclass
class Conversion:
    residue_vu: float
    delays: dict = field(default_factory=dict)  # (comparator, phase): decision time from the CLKC edge, s
    kicks: dict = field(default_factory=dict)  # phase: peak move of CMPP during the decision, V
    swapped: set = field(default_factory=set)  # (comparator, phase) whose other output rises
    undecided: set = field(default_factory=set)


def margin_vu(comparator, residue, phase):
    step = STEPS[phase - 1]
    return {"high": residue - step, "mid": residue, "low": residue + step}[comparator]


# The first conversion is a warm-up that the script does not judge: it
# decides two comparators the wrong way and leaves one undecided.
WARM_UP = Conversion(20, swapped={("high", 1), ("low", 2)}, undecided={("mid", 3)})


def run_columns(conversions, vdd=VDD, phases_in_last=4):
    conversions = [WARM_UP] + list(conversions)
    breaks = {0.0}
    clock, outputs, kicks = [], {}, []
    references = []
    for number, conversion in enumerate(conversions):
        for phase in range(1, 5):
            if number == len(conversions) - 1 and phase > phases_in_last:
                break
            rise = START + PERIOD * (4 * number + phase - 1)
            fall = rise + WIDTH
            edge = rise + EDGE / 2
            clock += [(rise, 0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0)]
            references.append((rise - 1e-9, STEPS[phase - 1] * VU))
            for comparator in ("high", "mid", "low"):
                key = (comparator, phase)
                if key in conversion.undecided:
                    continue
                above = margin_vu(comparator, conversion.residue_vu, phase) > 0
                if key in conversion.swapped:
                    above = not above
                name = f"v({comparator}_{'p' if above else 'n'})"
                cross = edge + conversion.delays.get(key, DELAY)
                outputs.setdefault(name, []).append((cross - OUTPUT_EDGE / 2, cross + OUTPUT_EDGE / 2, fall, fall + EDGE))
            if phase in conversion.kicks:
                decision = edge + conversion.delays.get(("high", phase), DELAY)
                kicks.append((rise + EDGE, (rise + EDGE + decision) / 2, decision, conversion.kicks[phase]))
    end = START + PERIOD * 4 * len(conversions)

    for time, _ in clock:
        breaks.add(time)
    for events in outputs.values():
        for event in events:
            breaks.update(event)
    for kick in kicks:
        breaks.update(kick[:3])
    for time, _ in references:
        breaks.update((time, time + 0.1e-9))
    for number in range(len(conversions)):
        breaks.update((START + PERIOD * 4 * number - 1.5e-9, START + PERIOD * 4 * number - 1.4e-9))
    breaks.update(np.arange(0, end, 0.5e-9))
    breaks.add(end)
    time = np.unique(np.round(sorted(breaks), 13))

    columns = {"time": time, "v(vdd_pin)": np.full(len(time), vdd)}
    clock_points = [(0.0, 0.0)] + clock + [(end, 0.0)]
    columns["v(clkc)"] = np.interp(time, *zip(*clock_points))

    residue = np.zeros(len(time))
    for number, conversion in enumerate(conversions):
        begin = START + PERIOD * 4 * number - 1.4e-9
        residue = np.where(time >= begin, conversion.residue_vu * VU, residue)
    begin = START + PERIOD * 4 * 0 - 1.4e-9
    residue = np.where(time < begin, conversions[0].residue_vu * VU, residue)
    bump = np.zeros(len(time))
    for start, peak, stop, size in kicks:
        bump += np.interp(time, [start, peak, stop], [0, size, 0], left=0, right=0)
    columns["v(cmpp)"] = VCM + residue / 2 + bump
    columns["v(cmpn)"] = VCM - residue / 2

    reference = np.full(len(time), STEPS[0] * VU)
    for start, level in references:
        reference = np.where(time >= start + 0.1e-9, level, reference)
    columns["v(refp)"] = VCM + reference / 2
    columns["v(refn)"] = VCM - reference / 2
    columns["v(mid)"] = np.full(len(time), VCM)

    for name in NAMES[8:]:
        level = np.zeros(len(time))
        for up_start, up_end, down_start, down_end in outputs.get(name, []):
            level += np.interp(time, [up_start, up_end, down_start, down_end], [0, vdd, vdd, 0], left=0, right=0)
        columns[name] = level
    return columns


def kick_text(conversions, names=NAMES, silent=(), **options):
    columns = run_columns(conversions, **options)
    for name in silent:
        columns[name] = np.zeros(len(columns["time"]))
    return wrdata_text(columns, names)


# CASES

# residue +2 Vu: CMP_HIGH is 1 Vu above at P4, where the SIG gates move by 6 mV
def base(**changes):
    conversion = Conversion(2, delays={("high", 4): 0.8e-9}, kicks={4: 0.006})
    for key, value in changes.items():
        setattr(conversion, key, value)
    return conversion


def all_cases():
    slow_first = [Conversion(2, delays={("high", 4): 0.9e-9}, kicks={4: 0.007}),
                  Conversion(-2, delays={("low", 4): 0.6e-9}, kicks={4: 0.004})]
    slow_last = [Conversion(2, delays={("high", 4): 0.6e-9}, kicks={4: 0.004}),
                 Conversion(-2, delays={("low", 4): 0.9e-9}, kicks={4: 0.007})]
    return {
        "good.dat": kick_text([base()]),
        "half_supply.dat": kick_text([base()], vdd=VDD / 2),
        "double_kick.dat": kick_text([base(kicks={4: 0.012})]),
        "negative_kick.dat": kick_text([base(kicks={4: -0.006})]),
        "swapped_output.dat": kick_text([base(swapped={("high", 4)})]),
        "low_side.dat": kick_text([Conversion(-2, delays={("low", 4): 0.7e-9})]),
        "slow_first.dat": kick_text(slow_first),
        "slow_last.dat": kick_text(slow_last),
        "p1_kick.dat": kick_text([Conversion(48, kicks={1: 0.011, 4: 0.002})]),
        "undecided.dat": kick_text([base(undecided={("mid", 2)})]),
        "undecided_near_zero.dat": kick_text([Conversion(1, delays={("mid", 1): 0.8e-9}, undecided={("high", 4)})]),
        "no_one_vu.dat": kick_text([Conversion(20)]),
        "three_phases.dat": kick_text([base()], phases_in_last=3),
        "missing_column.dat": kick_text([base()], names=[name for name in NAMES if name != "v(refn)"]),
        "no_clock.dat": kick_text([base()], silent=["v(clkc)"]),
    }


def main(directory=CASES):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    for name, text in all_cases().items():
        (directory / name).write_text(text)


if __name__ == "__main__":
    main(*sys.argv[1:])
