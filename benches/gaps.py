import math
import os
import sys
from pathlib import Path

# switch phase: its true line and its complement, as named in the core
PHASES = {
    "az1": ("az1", "az1b"), "tr1": ("tr1", "tr1b"), "az2": ("az2", "az2b"), "tr2": ("tr2", "tr2b"),
    "rs": ("rs", "rsb"), "in1": ("in1", "in1b"), "md1": ("md1", "md1b"), "r01": ("r01", "r01b"),
    "p1": ("p1", "p1b"), "a2v": ("a2v", "a2vb"), "a2m": ("a2m", "a2mb"), "axm": ("axm", "axmb"),
    "axr0": ("axr0", "axr0b"), "axv": ("axv", "axvb"), "axr": ("axr", "axrb"),
    "dacp": ("dp", "dpn"), "dacn": ("dn", "dnn"),
}

# pairs of phases whose switches share a node
PAIRS = (
    ("az1", "tr1"), ("az2", "tr2"), ("rs", "tr1"), ("rs", "tr2"),
    ("in1", "dacp"), ("in1", "dacn"), ("md1", "dacp"), ("md1", "dacn"), ("md1", "r01"),
    ("tr1", "p1"), ("a2v", "a2m"),
    ("axm", "axr0"), ("axm", "axv"), ("axm", "axr"), ("axr0", "axv"), ("axr0", "axr"), ("axv", "axr"),
    ("tr1", "axm"), ("tr1", "axr0"),
)

# clock 0 starts at 187.5 ns, and the retiming latches hold known values from 125 ns
START = 150e-9


class GapError(Exception):
    pass


def read_table(path):
    try:
        lines = Path(path).read_text(encoding="utf-8").split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise GapError(f"{path} cannot be read: {error}") from error
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 3:
        raise GapError(f"{path} holds no waveform")
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in rows[0]]
    names = [name.split(".")[-1] for name in names]
    if names[0] != "time" or len(set(names)) != len(names):
        raise GapError(f"{path} has no time column or repeats a line")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise GapError(f"{path} line {number} has {len(row)} values for {len(names)} lines")
        try:
            values = [float(value) for value in row]
        except ValueError as error:
            raise GapError(f"{path} line {number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise GapError(f"{path} line {number} holds a value that is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def crossing(time, values, threshold, index):
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1] - threshold[index - 1], values[index] - threshold[index]
    return t0 + (t1 - t0) * v0 / (v0 - v1)


def intervals_above(time, values, threshold, invert=False):
    sign = -1 if invert else 1
    intervals = []
    start = -math.inf if sign * (values[0] - threshold[0]) > 0 else None
    for index in range(1, len(time)):
        above = sign * (values[index] - threshold[index]) > 0
        if above and start is None:
            start = crossing(time, values, threshold, index)
        elif not above and start is not None:
            intervals.append((start, crossing(time, values, threshold, index)))
            start = None
    if start is not None:
        intervals.append((start, math.inf))
    return intervals


def union(intervals):
    merged = []
    for start, end in sorted(intervals):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], end))
        else:
            merged.append((start, end))
    return merged


def on_intervals(columns, phase, start=START):
    true_line, complement_line = PHASES[phase]
    for line in (true_line, complement_line, "avdd"):
        if line not in columns:
            raise GapError(f"the waveform has no line {line}")
    kept = [index for index, time in enumerate(columns["time"]) if time >= start]
    if len(kept) < 2:
        raise GapError(f"the waveform ends before {start * 1e9:g} ns")
    time = [columns["time"][index] for index in kept]
    half = [columns["avdd"][index] / 2 for index in kept]
    true_values = [columns[true_line][index] for index in kept]
    complement_values = [columns[complement_line][index] for index in kept]
    return union(intervals_above(time, true_values, half) + intervals_above(time, complement_values, half, invert=True))


def smallest_gap(first, second):
    gaps = []
    for start_a, end_a in first:
        for start_b, end_b in second:
            overlap = min(end_a, end_b) - max(start_a, start_b)
            if overlap > 0:
                gaps.append(-overlap)
            else:
                gaps.append(max(start_b - end_a, start_a - end_b))
    gaps = [gap for gap in gaps if math.isfinite(gap)]
    return min(gaps) if gaps else None


def pair_gaps(columns, pairs=PAIRS, start=START):
    gaps = {}
    for first, second in pairs:
        gap = smallest_gap(on_intervals(columns, first, start), on_intervals(columns, second, start))
        if gap is None:
            raise GapError(f"{first} and {second} never switch next to each other")
        gaps[f"{first}_{second}"] = gap
    return gaps


def worst(gaps):
    if not gaps:
        raise GapError("no pair of phases was measured")
    return min(gaps.values())


def main(arguments):
    path = Path(arguments[0]) if arguments else Path(os.environ.get("SIGNOFF_DIR", ".")) / "phases.txt"
    try:
        gaps = pair_gaps(read_table(path))
        smallest = worst(gaps)
    except GapError as error:
        print(f"gaps: {error}", file=sys.stderr)
        return 1
    for name, gap in gaps.items():
        print(f"gap_{name}_ns = {gap * 1e9:.4f}")
    print(f"gap_ns = {smallest * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
