import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import gaps  # noqa: E402

SUPPLY = 1.8
STEP = 0.1e-9
EDGE = 0.2e-9


def level(time, intervals):
    value = 0.0
    for start, end in intervals:
        rise = min(max((time - start) / EDGE + 0.5, 0), 1)
        fall = min(max((time - end) / EDGE + 0.5, 0), 1)
        value = max(value, rise - fall)
    return SUPPLY * value


def write_table(path, lines, end=400e-9, drop=None, garble=None):
    names = ["avdd"] + list(lines)
    rows = [" ".join(["time"] + [f"v(xcore.{name})" for name in names])]
    for index in range(int(end / STEP) + 1):
        time = index * STEP
        values = [SUPPLY]
        for name in lines:
            intervals, inverted = lines[name]
            value = level(time, intervals)
            values.append(SUPPLY - value if inverted else value)
        rows.append(" ".join(f"{value:.6e}" for value in [time] + values))
    if garble is not None:
        rows[garble] = rows[garble].replace("e", "x", 1)
    if drop is not None:
        rows = [" ".join(row.split()[:-1]) for row in rows]
    path.write_text("\n".join(rows) + "\n")
    return path


def phase(intervals, complement=None):
    return {"true": (intervals, False), "complement": (complement if complement is not None else intervals, True)}


def table(path, **phases):
    lines = {}
    for name, description in phases.items():
        true_line, complement_line = gaps.PHASES[name]
        lines[true_line] = description["true"]
        lines[complement_line] = description["complement"]
    return gaps.read_table(write_table(path, lines))


def test_gap_between_separate_phases(tmp_path):
    columns = table(tmp_path / "t.txt", az1=phase([(200e-9, 250e-9)]), tr1=phase([(255e-9, 300e-9)]))
    assert gaps.pair_gaps(columns, [("az1", "tr1")])["az1_tr1"] == pytest.approx(5e-9, abs=1e-12)


def test_overlap_is_negative(tmp_path):
    columns = table(tmp_path / "t.txt", az1=phase([(200e-9, 250e-9)]), tr1=phase([(248e-9, 300e-9)]))
    assert gaps.pair_gaps(columns, [("az1", "tr1")])["az1_tr1"] == pytest.approx(-2e-9, abs=1e-12)


def test_gap_after_the_second_phase(tmp_path):
    columns = table(tmp_path / "t.txt", az1=phase([(200e-9, 250e-9), (303e-9, 350e-9)]), tr1=phase([(260e-9, 300e-9)]))
    assert gaps.pair_gaps(columns, [("az1", "tr1")])["az1_tr1"] == pytest.approx(3e-9, abs=1e-12)


def test_late_complement_edge_counts(tmp_path):
    late_complement = phase([(200e-9, 250e-9)], complement=[(200e-9, 253.5e-9)])
    columns = table(tmp_path / "t.txt", az1=late_complement, tr1=phase([(255e-9, 300e-9)]))
    assert gaps.pair_gaps(columns, [("az1", "tr1")])["az1_tr1"] == pytest.approx(1.5e-9, abs=1e-12)


def test_worst_pair_in_either_order(tmp_path):
    columns = table(tmp_path / "t.txt", az1=phase([(200e-9, 250e-9)]), tr1=phase([(254e-9, 300e-9)]),
                    az2=phase([(200e-9, 250e-9)]), tr2=phase([(251e-9, 300e-9)]))
    forward = gaps.pair_gaps(columns, [("az1", "tr1"), ("az2", "tr2")])
    backward = gaps.pair_gaps(columns, [("az2", "tr2"), ("az1", "tr1")])
    assert gaps.worst(forward) == pytest.approx(1e-9, abs=1e-12)
    assert gaps.worst(backward) == pytest.approx(1e-9, abs=1e-12)


def test_phase_that_never_switches_fails(tmp_path):
    columns = table(tmp_path / "t.txt", az1=phase([(200e-9, 250e-9)]), tr1=phase([]))
    with pytest.raises(gaps.GapError, match="never switch"):
        gaps.pair_gaps(columns, [("az1", "tr1")])


def test_missing_line_fails(tmp_path):
    columns = table(tmp_path / "t.txt", az1=phase([(200e-9, 250e-9)]))
    with pytest.raises(gaps.GapError, match="no line tr1"):
        gaps.pair_gaps(columns, [("az1", "tr1")])


def test_garbled_value_fails(tmp_path):
    lines = {"az1": ([(200e-9, 250e-9)], False)}
    with pytest.raises(gaps.GapError, match="line 5"):
        gaps.read_table(write_table(tmp_path / "t.txt", lines, garble=4))


def test_short_row_fails(tmp_path):
    path = write_table(tmp_path / "t.txt", {"az1": ([(200e-9, 250e-9)], False)})
    path.write_text(path.read_text() + "1e-6 1.8\n")
    with pytest.raises(gaps.GapError, match="2 values for 3 lines"):
        gaps.read_table(path)


def test_empty_or_missing_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(gaps.GapError, match="no waveform"):
        gaps.read_table(tmp_path / "empty.txt")
    with pytest.raises(gaps.GapError, match="cannot be read"):
        gaps.read_table(tmp_path / "absent.txt")


def test_main_prints_figures_and_fails_without_data(tmp_path, capsys):
    lines = {}
    for name in gaps.PHASES:
        true_line, complement_line = gaps.PHASES[name]
        lines[true_line] = ([(200e-9, 250e-9)] if name in ("az1", "p1") else [(256e-9, 300e-9)], False)
        lines[complement_line] = (lines[true_line][0], True)
    path = write_table(tmp_path / "phases.txt", lines)
    assert gaps.main([str(path)]) == 0
    printed = capsys.readouterr().out
    assert "gap_az1_tr1_ns = 6.0000" in printed
    assert "gap_ns = " in printed
    assert gaps.main([str(tmp_path / "absent.txt")]) == 1
