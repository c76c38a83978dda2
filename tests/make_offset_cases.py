import sys
from pathlib import Path

CASES = Path(__file__).parent / "cases" / "offset"
NAMES = ("trial", "search", "net_mv", "above")

# Trials as (search, net in mV, above). The good run's trips sit at +29.6255,
# -29.6255, +0.534, -0.534 and +0.057 mV, and each search lists its trials out of
# order, so the bracket must pick the closest trial on either side.
GOOD = [
    (0, 30.222, 1), (3, -0.839, 0), (4, -0.006, 0),
    (0, 29.53, 0), (3, -0.444, 1), (4, 0.121, 1),
    (0, 29.721, 1), (3, -0.624, 0), (0, 29.921, 1), (0, 28.9, 0),
    (1, -30.222, 0), (2, 0.841, 1), (1, -29.53, 1), (2, 0.444, 0), (1, -29.721, 0), (2, 0.624, 1),
]


def replace(trials, search, new):
    return [trial for trial in trials if trial[0] != search] + new


CASES_BY_NAME = {
    "good.dat": GOOD,
    # the same trials, above and below swapped in order of appearance
    "reversed.dat": list(reversed(GOOD)),
    # CMP_HIGH at P1 never read below: its search ran out at the edge of its range
    "high_p1_unbracketed.dat": replace(GOOD, 0, [(0, 30.222, 1), (0, 40.0, 1), (0, 54.222, 1)]),
    # CMP_MID closed only to 0.6 mV
    "mid_wide.dat": replace(GOOD, 4, [(4, -0.3, 0), (4, 0.3, 1)]),
    # a trial below the trip lies 0.3 mV above one read above it
    "low_disordered.dat": replace(GOOD, 3, [(3, -0.3, 0), (3, -0.6, 1), (3, -0.7, 0)]),
    # memory of 0.05 mV: the two closest trials overlap, within what is allowed
    "low_overlap.dat": replace(GOOD, 3, [(3, -0.5, 0), (3, -0.55, 1), (3, -0.9, 0)]),
    "no_mid.dat": replace(GOOD, 4, []),
    "half_decision.dat": replace(GOOD, 2, [(2, 0.444, 0), (2, 0.624, 0.5)]),
    "unknown_search.dat": GOOD + [(5, 0.0, 1)],
}


def text(trials):
    lines = ["".join(f" {name:<15}" for name in NAMES)]
    for number, (search, net, above) in enumerate(trials):
        lines.append("".join(f"{value: .8e} " for value in (number, search, net, above)))
    return "\n".join(lines) + "\n"


def main(folder=CASES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, trials in CASES_BY_NAME.items():
        (folder / name).write_text(text(trials))
    # a column lost
    (folder / "no_above.dat").write_text(text(GOOD).replace(" above", " decided"))


if __name__ == "__main__":
    main(*sys.argv[1:])
