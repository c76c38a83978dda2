import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sar7.codes import RunFileError, read_wrdata

DATA_FILE = "kick.dat"
TIME = "time"
CLOCK = "v(clkc)"
SUPPLY = "v(vdd_pin)"
SIG = ("v(cmpp)", "v(cmpn)")

# REF nets in the order of the comparator's own REFP and REFN ports, then its outputs
COMPARATORS = {
    "high": (("v(refp)", "v(refn)"), ("v(high_p)", "v(high_n)")),
    "mid": (("v(mid)", "v(mid)"), ("v(mid_p)", "v(mid_n)")),  # both REF gates on one hold node
    "low": (("v(refn)", "v(refp)"), ("v(low_p)", "v(low_n)")),
}
OUTER = ("high", "low")
COLUMNS = tuple(dict.fromkeys((TIME, CLOCK, SUPPLY) + SIG + tuple(
    name for refs, outputs in COMPARATORS.values() for name in refs + outputs)))

PHASES = 4
DISCARDED = 1  # conversions from the operating point, not judged
UNIT_PHASE = 4  # the REF-DAC holds one unit at P4, so its threshold there is 1 Vu
BASELINE_LEVEL = 0.1
DECISION_LEVEL = 0.5

JUDGED_VU = 0.5
ONE_VU_BAND = (0.5, 1.5)
KICK_PHASES = (1, 4)
KICK_RANGE_VU = 17.0


@dataclass(frozen=True)
class Phase:
    conversion: int
    number: int
    baseline: float  # CLKC at 10 % of VDD: margin and kick reference
    edge: float  # CLKC at half VDD: decision time starts
    end: float  # CLKC falls through half VDD


@dataclass(frozen=True)
class Decision:
    phase: Phase
    comparator: str
    margin: float
    above: bool | None  # None while undecided
    time: float | None  # from the CLKC edge
    kick: float  # largest move of the net input from its baseline until the decision

    @property
    def wrong(self):
        return self.above is not None and self.above != (self.margin > 0)


# EDGES

def crossings(time, signal, level, rising=True):
    below = signal < level
    if rising:
        found = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        found = np.nonzero(~below[:-1] & below[1:])[0]
    result = []
    for index in found:
        fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
        result.append(time[index] + fraction * (time[index + 1] - time[index]))
    return result


def phases(time, clock, supply):
    level = clock / supply
    baselines = crossings(time, level, BASELINE_LEVEL)
    edges = crossings(time, level, DECISION_LEVEL)
    ends = crossings(time, level, DECISION_LEVEL, rising=False)
    if not edges:
        raise RunFileError("v(clkc) never rises through half supply")
    if len(edges) % PHASES:
        raise RunFileError(f"{len(edges)} rising CLKC edges, not a whole number of {PHASES}-phase conversions")

    result = []
    for index, edge in enumerate(edges):
        baseline = max((value for value in baselines if value <= edge), default=None)
        end = min((value for value in ends if value > edge), default=None)
        if baseline is None or end is None:
            raise RunFileError(f"CLKC edge at {edge * 1e9:.3f} ns has no rise from 10 % before it or no fall after it")
        result.append(Phase(index // PHASES, index % PHASES + 1, baseline, edge, end))
    return result


# DECISIONS

def first_rise(time, output, supply, start, stop):
    inside = (time >= start) & (time <= stop)
    times = time[inside]
    if len(times) < 2:
        return None
    found = crossings(times, output[inside] / supply[inside], DECISION_LEVEL)
    return found[0] if found else None


def decide(columns, phase, comparator):
    time = columns[TIME]
    supply = columns[SUPPLY]
    refs, outputs = COMPARATORS[comparator]
    net = (columns[SIG[0]] - columns[SIG[1]]) - (columns[refs[0]] - columns[refs[1]])
    margin = float(np.interp(phase.baseline, time, net))

    rise_above = first_rise(time, columns[outputs[0]], supply, phase.baseline, phase.end)
    rise_below = first_rise(time, columns[outputs[1]], supply, phase.baseline, phase.end)
    rises = [(instant, above) for instant, above in ((rise_above, True), (rise_below, False)) if instant is not None]
    if not rises:
        return Decision(phase, comparator, margin, None, None, 0.0)
    instant, above = min(rises)

    window = (time > phase.baseline) & (time < instant)
    moved = np.concatenate(([np.interp(instant, time, net)], net[window])) - margin
    return Decision(phase, comparator, margin, above, instant - phase.edge, float(np.max(np.abs(moved))))


def unit_threshold(columns, all_phases):
    time = columns[TIME]
    ref = columns["v(refp)"] - columns["v(refn)"]
    levels = [np.interp(phase.baseline, time, ref) for phase in all_phases if phase.number == UNIT_PHASE]
    if not levels:
        raise RunFileError(f"no P{UNIT_PHASE} phase in the run, so Vu is unknown")
    vu = float(np.mean(levels))
    if vu <= 0:
        raise RunFileError(f"the P{UNIT_PHASE} REF step reads {vu * 1000:.3f} mV, so Vu is unknown")
    return vu


def read_run(path):
    columns = read_wrdata(path, COLUMNS)
    if np.any(np.diff(columns[TIME]) < 0):
        raise RunFileError(f"{path}: time runs backwards")
    if np.any(columns[SUPPLY] <= 0):
        raise RunFileError(f"{path}: v(vdd_pin) is not positive")
    return columns


def measure(columns):
    all_phases = phases(columns[TIME], columns[CLOCK], columns[SUPPLY])
    vu = unit_threshold(columns, all_phases)

    judged, one_vu, kicked = [], [], []
    for phase in all_phases:
        if phase.conversion < DISCARDED:
            continue
        for comparator in COMPARATORS:
            decision = decide(columns, phase, comparator)
            size = abs(decision.margin) / vu
            if size < JUDGED_VU:
                continue
            if decision.above is None:
                raise RunFileError(f"conversion {phase.conversion} P{phase.number}: CMP_{comparator.upper()} "
                                   f"did not decide on {decision.margin * 1000:+.2f} mV")
            judged.append(decision)
            if ONE_VU_BAND[0] <= size < ONE_VU_BAND[1]:
                one_vu.append(decision)
            if comparator in OUTER and phase.number in KICK_PHASES and size <= KICK_RANGE_VU:
                kicked.append(decision)

    if not one_vu:
        raise RunFileError("no decision on an input of about 1 Vu, so decision_1vu_ns has nothing to read")
    if not kicked:
        raise RunFileError("no CMP_HIGH or CMP_LOW decision near its trip at P1 or P4, so net_kick_mv has nothing to read")
    return {
        "vu": vu,
        "judged": judged,
        "decision_1vu_ns": max(decision.time for decision in one_vu) * 1e9,
        "wrong_decisions": sum(decision.wrong for decision in judged),
        "net_kick_mv": max(decision.kick for decision in kicked) * 1000,
    }


def describe(decision, vu):
    phase = decision.phase
    verdict = "above" if decision.above else "below"
    flag = "  WRONG" if decision.wrong else ""
    return (f"conversion {phase.conversion} P{phase.number} CMP_{decision.comparator.upper():<4} "
            f"margin {decision.margin / vu:+8.2f} Vu  {verdict}  {decision.time * 1e9:6.3f} ns  "
            f"kick {decision.kick * 1000:6.2f} mV{flag}")


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(prog="python3 -m sar7.kick")
    parser.add_argument("--data", default=DATA_FILE, help="wrdata file, relative to the run folder")
    parser.add_argument("--dir", help="run folder, by default $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    directory = args.dir if args.dir is not None else environ.get("SIGNOFF_DIR")
    if directory is None:
        print("kick: no run folder given (--dir or SIGNOFF_DIR)", file=sys.stderr)
        return 1

    try:
        results = measure(read_run(Path(directory) / args.data))
    except ValueError as error:
        print(f"kick: {error}", file=sys.stderr)
        return 1

    for decision in results["judged"]:
        print(describe(decision, results["vu"]))
    print(f"vu_mv = {results['vu'] * 1000:.3f}")
    print(f"decision_1vu_ns = {results['decision_1vu_ns']:.4f}")
    print(f"wrong_decisions = {results['wrong_decisions']}")
    print(f"net_kick_mv = {results['net_kick_mv']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
