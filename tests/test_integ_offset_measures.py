import pytest

from deck_control import MIDDLE, REFERENCE_P, pwl, run, switch_line, windows

NANO = 1e-9
JUNK = 1.7
DECISIONS = [0, 1, 1, 0] * 3
SWING = REFERENCE_P - MIDDLE
CYCLES = len(DECISIONS)
TRIPS = dict(integ1=-0.012, integ2=0.007)
CURRENTS = dict(bias=12.5e-6, clkgen=31e-6, integ1=22e-6, integ2=18e-6)

# gaps in ns between a switch turning off and the other turning on; integ2's transfer overlaps its auto-zero
GAPS = dict(az1_tr1=1.5, tr1_az1=0.7, az2_tr2=-0.4, tr2_az2=2.2)


def levels(integ1_gain, integ1_offset, integ2_gain, integ2_offset, scatter=(0.0,) * CYCLES):
    # v1 steps by the gain times its DAC input plus the offset; v2 adds the gain times the same cycle's v1
    v1, v2 = [], []
    previous_v1, previous_v2 = MIDDLE, MIDDLE
    for decision, error in zip(DECISIONS, scatter):
        previous_v1 += integ1_gain * SWING * (1 - 2 * decision) + integ1_offset + error
        previous_v2 += integ2_gain * (previous_v1 - MIDDLE) + integ2_offset - error
        v1.append(previous_v1)
        v2.append(previous_v2)
    return v1, v2


def read_windows(first, values):
    return [(first + index * 125 * NANO - 2 * NANO, first + index * 125 * NANO + 2 * NANO, value)
            for index, value in enumerate(values)]


def phases(gaps):
    # integ1 transfers from 1000 ns + k 125 ns in the low half of the clock, integ2 in the high half after it
    az1, tr1, az2, tr2 = [], [], [], []
    previous_az1_on = previous_az2_on = 700 * NANO
    for cycle in range(-2, 14):
        start = (1000 + 125 * cycle) * NANO
        az1.append((previous_az1_on, start))
        tr1.append((start + gaps["az1_tr1"] * NANO, start + 62 * NANO))
        previous_az1_on = start + (62 + gaps["tr1_az1"]) * NANO
        az2_off = start + 62.8 * NANO
        az2.append((previous_az2_on, az2_off))
        tr2.append((az2_off + gaps["az2_tr2"] * NANO, start + 124.5 * NANO))
        previous_az2_on = start + (124.5 + gaps["tr2_az2"]) * NANO
    return dict(az1=az1, tr1=tr1, az2=az2, tr2=tr2)


def current(value):
    return pwl(windows([(995 * NANO, 2505 * NANO, value)], 10 * value))


def circuit(gains=(0.47, 0.0013, 0.53, -0.0008), scatter=(0.0,) * CYCLES, gaps=GAPS, replace=None):
    v1, v2 = levels(*gains, scatter)
    lines = {
        "vdd_bias": "vdd_bias avdd_bias 0 {vdd}",
        "vdd_clkgen": "vdd_clkgen avdd_clkgen 0 {vdd}",
        "vdd_integ1": "vdd_integ1 avdd_integ1 0 {vdd}",
        "vdd_integ2": "vdd_integ2 avdd_integ2 0 {vdd}",
        "vrefp_source": "vrefp_source vrefp 0 {vrefp}",
        "vrefn_source": "vrefn_source vrefn 0 {vrefn}",
        "v1": f"vv1 v1 0 {pwl(windows(read_windows(1062 * NANO, v1), JUNK))}",
        "v2": f"vv2 v2 0 {pwl(windows(read_windows(1124.5 * NANO, v2), JUNK))}",
    }
    for block in CURRENTS:
        lines[f"i{block}"] = f"i{block} avdd_{block} 0 {current(CURRENTS[block])}"
    for stage in ("integ1", "integ2"):
        trip = pwl(windows([(860 * NANO, 880 * NANO, MIDDLE + TRIPS[stage])], JUNK))
        lines[f"x{stage}"] = f".subckt {stage}_gate\nvg g 0 {trip}\n.ends\nx{stage} {stage}_gate"
    for name, intervals in phases(gaps).items():
        lines[name] = f"v{name} {name} 0 {pwl(switch_line(intervals))}\nv{name}b {name}b 0 {{vdd}}"
    lines["p1"] = "vp1 p1 0 0\nvp1b p1b 0 {vdd}"
    lines.update(replace or {})
    return "\n".join(lines.values())


def test_gains_and_offsets_per_cycle(tmp_path):
    result = run(tmp_path, "integ_offset.sp", circuit()).passed()
    assert result["integ1_gain"] == pytest.approx(0.47, abs=1e-5)
    assert result["integ1_offset_mv"] == pytest.approx(1.3, abs=1e-3)
    assert result["integ2_gain"] == pytest.approx(0.53, abs=1e-5)
    assert result["integ2_offset_mv"] == pytest.approx(-0.8, abs=1e-3)
    v1, v2 = levels(0.47, 0.0013, 0.53, -0.0008)
    assert result["v1_end_mv"] == pytest.approx(1000 * (v1[-1] - MIDDLE), abs=1e-3)
    assert result["v2_end_mv"] == pytest.approx(1000 * (v2[-1] - MIDDLE), abs=1e-3)


def test_negative_offsets_and_other_gains(tmp_path):
    result = run(tmp_path, "integ_offset.sp", circuit(gains=(0.55, -0.0042, 0.41, 0.0027))).passed()
    assert result["integ1_gain"] == pytest.approx(0.55, abs=1e-5)
    assert result["integ1_offset_mv"] == pytest.approx(-4.2, abs=1e-3)
    assert result["integ2_gain"] == pytest.approx(0.41, abs=1e-5)
    assert result["integ2_offset_mv"] == pytest.approx(2.7, abs=1e-3)


def least_squares(inputs, outputs):
    count = len(inputs)
    mean_input, mean_output = sum(inputs) / count, sum(outputs) / count
    slope = (sum((x - mean_input) * (y - mean_output) for x, y in zip(inputs, outputs))
             / sum((x - mean_input) ** 2 for x in inputs))
    return slope, mean_output - slope * mean_input


def test_fit_over_every_cycle_after_the_first(tmp_path):
    # the first cycle starts from the reset level, which no fit may use; the scatter makes every point count
    scatter = [0.020, -0.003, 0.004, -0.002, 0.001, 0.003, -0.004, 0.002, -0.001, 0.0, 0.005, -0.003]
    gains = (0.47, 0.0013, 0.53, -0.0008)
    v1, v2 = levels(*gains, scatter)
    steps1 = [now - before for before, now in zip(v1, v1[1:])]
    steps2 = [now - before for before, now in zip(v2, v2[1:])]
    inputs1 = [SWING * (1 - 2 * decision) for decision in DECISIONS[1:]]
    inputs2 = [level - MIDDLE for level in v1[1:]]
    integ1_gain, integ1_offset = least_squares(inputs1, steps1)
    integ2_gain, integ2_offset = least_squares(inputs2, steps2)
    assert abs(integ1_offset - 0.0013) > 1e-4 and abs(integ2_gain - 0.53) > 1e-3
    result = run(tmp_path, "integ_offset.sp", circuit(gains=gains, scatter=scatter)).passed()
    assert result["integ1_gain"] == pytest.approx(integ1_gain, abs=1e-5)
    assert result["integ1_offset_mv"] == pytest.approx(1000 * integ1_offset, abs=1e-3)
    assert result["integ2_gain"] == pytest.approx(integ2_gain, abs=1e-5)
    assert result["integ2_offset_mv"] == pytest.approx(1000 * integ2_offset, abs=1e-3)


def test_trip_points_gaps_and_currents(tmp_path):
    result = run(tmp_path, "integ_offset.sp", circuit()).passed()
    for stage, trip in TRIPS.items():
        assert result[f"{stage}_trip_mv"] == pytest.approx(1000 * trip, abs=1e-3)
    for pair, gap in GAPS.items():
        assert result[f"gap_{pair}_ns"] == pytest.approx(gap, abs=1e-3)
    for block, value in CURRENTS.items():
        assert result[f"{block}_ua"] == pytest.approx(1e6 * value, rel=1e-4)


def test_missing_output_fails(tmp_path):
    run(tmp_path, "integ_offset.sp", circuit(replace={"v1": "rv1 elsewhere 0 1k"})).failed("v1 or v2 of cycle 0 not found")


def test_missing_trip_point_fails(tmp_path):
    replace = {"xinteg2": ".subckt integ2_gate\nrg elsewhere 0 1k\n.ends\nxinteg2 integ2_gate"}
    run(tmp_path, "integ_offset.sp", circuit(replace=replace)).failed("measure g2_reset failed")


def test_switch_that_never_turns_on_fails(tmp_path):
    run(tmp_path, "integ_offset.sp", circuit(replace={"tr2": "vtr2 tr2 0 0\nvtr2b tr2b 0 {vdd}"})).failed("measure tr2_on failed")


def test_output_that_never_moves_fails(tmp_path):
    run(tmp_path, "integ_offset.sp", circuit(replace={"v1": "vv1 v1 0 0.9"})).failed("does not vary")
