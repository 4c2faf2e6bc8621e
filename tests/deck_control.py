import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# the corner header that signoff puts in front of a deck at tt
SUPPLY = 1.8
REFERENCE_P = 1.4
REFERENCE_N = 0.4
MIDDLE = (REFERENCE_P + REFERENCE_N) / 2
HEADER = f""".param vdd={SUPPLY} vrefp={REFERENCE_P} vrefn={REFERENCE_N}
.temp 27
"""

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def control_section(bench):
    text = (ROOT / "benches" / bench).read_text()
    found = re.search(r"^\.control\s*$.*?^\.endc\s*$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if found is None:
        pytest.fail(f"benches/{bench} has no .control section")
    return found.group(0)


def pwl(points):
    values = " ".join(f"{time:.10g} {value:.10g}" for time, value in points)
    return "pwl(" + values + ")"


# a level that holds each (start, end, value) span and sits at idle elsewhere
def windows(spans, idle, edge=0.1e-9):
    points = [(0.0, idle)]
    for start, end, value in sorted(spans):
        if start - edge <= points[-1][0]:
            raise ValueError(f"window at {start} overlaps the one before")
        points += [(start - edge, idle), (start, value), (end, value), (end + edge, idle)]
    return points


# a switch line crossing mid-supply at each (rise, fall) pair
def switch_line(intervals, edge=0.2e-9):
    points = [(0.0, 0.0)]
    for rise, fall in intervals:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, SUPPLY), (fall - edge / 2, SUPPLY), (fall + edge / 2, 0.0)]
    return points


def wrapped(line):
    # ngspice reads long lines, but continuation lines keep the decks readable when a test fails
    words = line.split(" ")
    lines = [""]
    for word in words:
        if len(lines[-1]) + len(word) > 100:
            lines.append("+")
        lines[-1] += ("" if lines[-1] in ("", "+") else " ") + word
    return "\n".join(lines)


class Run:
    def __init__(self, result, deck):
        self.returncode = result.returncode
        self.output = result.stdout + result.stderr
        self.deck = deck
        self.figures = {}
        for name, value in FIGURE.findall(result.stdout):
            try:
                self.figures[name] = float(value)
            except ValueError:
                self.figures[name] = value

    def __getitem__(self, name):
        assert name in self.figures, f"the deck printed no {name}:\n{self.output[-3000:]}"
        value = self.figures[name]
        assert isinstance(value, float), f"{name} = {value} is not a number:\n{self.output[-3000:]}"
        return value

    def passed(self):
        assert self.returncode == 0, f"ngspice left with {self.returncode}:\n{self.output[-3000:]}"
        return self

    def failed(self, message=None):
        assert self.returncode != 0, f"ngspice left with 0 on a broken input:\n{self.output[-3000:]}"
        if message is not None:
            assert message in self.output, f"no '{message}' in:\n{self.output[-3000:]}"
        return self


def run(tmp_path, bench, circuit, timeout=120, init=()):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    circuit = "\n".join(wrapped(line) for line in circuit.strip().splitlines())
    deck = f"Synthetic signals for benches/{bench}\n{HEADER}{circuit}\n{control_section(bench)}\n.end\n"
    path = tmp_path / bench
    path.write_text(deck)
    if init:
        (tmp_path / ".spiceinit").write_text("".join(f"{line}\n" for line in init))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=timeout)
    return Run(result, deck)
