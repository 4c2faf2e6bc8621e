import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "python"))

from asadel.trim import TRIM_POINTS, code, double_count, raw_from_counts, read_readings, solve  # noqa: E402

CODES_PER_VOLT = 4096 / 0.8

DIES = {
    "trim_die_a.txt": (12e-3 * CODES_PER_VOLT, -0.031),
    "trim_die_a_reversed.txt": (12e-3 * CODES_PER_VOLT, -0.031),
    "trim_die_b.txt": (-40, 0.05),
    "trim_gain_out_of_range.txt": (0, -0.15),
    "trim_offset_out_of_range.txt": (60e-3 * CODES_PER_VOLT, 0),
}


def raw_of_die(fraction, offset, gain_error):
    return 2048 + (1 + gain_error) * (4096 * fraction - 2048) + offset


def averaged_code(raw, trim_offset, trim_gain):
    # a uniform dither of two codes either side, in the sixteenths that raw carries
    centre = math.floor(16 * raw + 0.5)
    return sum(code(centre + step, trim_offset, trim_gain) for step in range(-32, 32)) / 64


def run_trim(name):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
    return subprocess.run([sys.executable, "-m", "asadel.trim", str(CASES / name)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def words(result):
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["trim_offset", "trim_gain"]
    return tuple(int(line.split(" = ")[1]) for line in lines)


@pytest.mark.parametrize("name", sorted(DIES))
def test_die_files_follow_their_die(name):
    offset, gain_error = DIES[name]
    readings = read_readings(CASES / name)
    for point in TRIM_POINTS:
        assert readings[point] == pytest.approx(averaged_code(raw_of_die(point, offset, gain_error), 0, 0), abs=1e-4)


@pytest.mark.parametrize("name", ["trim_die_a.txt", "trim_die_b.txt"])
def test_words_match_the_die(name):
    offset, gain_error = DIES[name]
    result = run_trim(name)
    assert result.returncode == 0, result.stderr
    trim_offset, trim_gain = words(result)

    assert abs(trim_offset - 4 * offset) <= 1
    assert abs(trim_gain - 2048 * (1 / (1 + gain_error) - 1)) <= 1

    for point in TRIM_POINTS:
        trimmed = averaged_code(raw_of_die(point, offset, gain_error), trim_offset, trim_gain)
        assert abs(trimmed - 4096 * point) <= 0.5


def test_input_order_does_not_matter():
    forward = run_trim("trim_die_a.txt")
    reverse = run_trim("trim_die_a_reversed.txt")
    assert forward.returncode == reverse.returncode == 0
    assert words(forward) == words(reverse)


def test_missing_file_fails_with_one_line():
    assert not (CASES / "trim_absent.txt").exists()
    result = run_trim("trim_absent.txt")
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.splitlines() == [f"error: cannot read {CASES / 'trim_absent.txt'}: No such file or directory"]


@pytest.mark.parametrize("name, message", [
    ("trim_garbled.txt", "expected an input fraction and an averaged code"),
    ("trim_binary.gz", "trim_binary.gz:1: not a line of text"),
    ("trim_nul_byte.txt", "trim_nul_byte.txt:3: not a line of text"),
    ("trim_missing_input.txt", "input 0.90 is missing"),
    ("trim_repeated_input.txt", "input 0.10 is given twice"),
    ("trim_equal_codes.txt", "are equal"),
    ("trim_gain_out_of_range.txt", "trim_gain 361 is outside -256 to 255"),
    ("trim_offset_out_of_range.txt", "trim_offset 1229 is outside -1024 to 1023"),
])
def test_bad_input_fails_with_one_line(name, message):
    result = run_trim(name)
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("error: ") and message in lines[0]


def test_code_function_matches_the_sequencer_table():
    rows = 0
    for line in (CASES / "sequencer_codes.txt").read_text().splitlines():
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        step1_bits, step2_bits = (int(field, 16) for field in fields[:2])
        trim_offset, trim_gain, raw, expected = (int(field) for field in fields[2:])
        counts = [double_count([1 if bits >> n & 1 else -1 for n in range(32)]) for bits in (step1_bits, step2_bits)]
        assert raw_from_counts(*counts) == raw
        assert code(raw, trim_offset, trim_gain) == expected
        rows += 1
    assert rows > 0


def test_code_rounds_half_up_and_clamps():
    assert code(32768, 0, 0) == 2048
    assert code(32768 + 8, 0, 0) == 2049
    assert code(32768 - 8, 0, 0) == 2048
    assert code(32768 - 9, 0, 0) == 2047
    assert code(74058, 0, 0) == 4095
    assert code(-8522, 0, 0) == 0
    assert raw_from_counts(496, 496, (1 << 22) - 1) == (1 << 17) - 1
    assert raw_from_counts(-496, -496, (1 << 22) - 1) == -(1 << 17)


def test_tabs_between_fields_are_text(tmp_path):
    readings = tmp_path / "tabs.txt"
    readings.write_text("0.10\t409.6\n0.90\t3686.4\n")
    assert read_readings(readings) == {0.10: 409.6, 0.90: 3686.4}
