import bisect
import os
import sys

HOLD_READ_DELAY = 0.5e-9
DISCARDED_SAMPLES = 1
DELAY_SEARCH = (-1e-9, 3e-9)
COARSE_STEP = 1e-12
FINE_STEP = 1e-14


def read_table(path):
    with open(path) as table:
        lines = [line.split() for line in table if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no data rows")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise ValueError(f"{path}:{number}: expected {len(names)} columns, got {len(row)}")
        for name, field in zip(names, row):
            columns[name].append(float(field))
    return columns


def value_at(time, values, instant):
    if not time[0] <= instant <= time[-1]:
        raise ValueError(f"t = {instant:.4e} s lies outside the record")
    index = bisect.bisect_right(time, instant)
    if index >= len(time):
        return values[-1]
    left = index - 1
    span = time[index] - time[left]
    if span <= 0:
        return values[index]
    weight = (instant - time[left]) / span
    return values[left] + weight * (values[index] - values[left])


def falling_edges(time, clock):
    threshold = 0.5 * (max(clock) + min(clock))
    edges = []
    for i in range(1, len(time)):
        if clock[i - 1] >= threshold > clock[i]:
            weight = (clock[i - 1] - threshold) / (clock[i - 1] - clock[i])
            edges.append(time[i - 1] + weight * (time[i] - time[i - 1]))
    return edges


def line_fit(x, y):
    count = len(x)
    mean_x = sum(x) / count
    mean_y = sum(y) / count
    sxx = sum((a - mean_x) ** 2 for a in x)
    sxy = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y))
    gain = sxy / sxx
    offset = mean_y - gain * mean_x
    residuals = [b - offset - gain * a for a, b in zip(x, y)]
    return offset, gain, residuals


def fit_delay(instants, held, time, source):
    def squared_error(delay):
        x = [value_at(time, source, t + delay) for t in instants]
        return sum(r * r for r in line_fit(x, held)[2])

    # COARSE GRID
    low, high = DELAY_SEARCH
    steps = int(round((high - low) / COARSE_STEP))
    best = min((low + k * COARSE_STEP for k in range(steps + 1)), key=squared_error)

    # FINE GRID AROUND THE BEST
    steps = int(round(2 * COARSE_STEP / FINE_STEP))
    best = min((best - COARSE_STEP + k * FINE_STEP for k in range(steps + 1)), key=squared_error)
    if best <= low + COARSE_STEP or best >= high - COARSE_STEP:
        raise ValueError(f"fitted delay {best:.3e} s sits on the edge of the search")

    x = [value_at(time, source, t + best) for t in instants]
    offset, gain, residuals = line_fit(x, held)
    return best, offset, gain, residuals


def measure(columns):
    for name in ("time", "v(in_src)", "v(vout)", "v(clk)"):
        if name not in columns:
            raise ValueError(f"column {name} missing")
    time = columns["time"]
    source = columns["v(in_src)"]
    output = columns["v(vout)"]

    edges = falling_edges(time, columns["v(clk)"])
    edges = [t for t in edges if t + HOLD_READ_DELAY <= time[-1]][DISCARDED_SAMPLES:]
    if len(edges) < 8:
        raise ValueError(f"only {len(edges)} usable samples")
    held = [value_at(time, output, t + HOLD_READ_DELAY) for t in edges]

    delay, offset, gain, residuals = fit_delay(edges, held, time, source)
    worst = max(residuals, key=abs)
    rms = (sum(r * r for r in residuals) / len(residuals)) ** 0.5
    return {
        "samples": len(edges),
        "sampling_delay_ps": delay * 1e12,
        "sampling_gain": gain,
        "sampling_offset_mv": (offset + (gain - 1) * 0.6) * 1e3,
        "sampling_error_mv": abs(worst) * 1e3,
        "sampling_error_signed_mv": worst * 1e3,
        "sampling_error_rms_mv": rms * 1e3,
    }


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "sampler_nyquist.txt")
    try:
        figures = measure(read_table(path))
    except (OSError, ValueError, ZeroDivisionError) as error:
        print(f"sampler_nyquist: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
