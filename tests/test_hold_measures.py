import pytest

from deck_control import REFERENCE_N, REFERENCE_P, SUPPLY, pwl, run, switch_line, windows

NANO = 1e-9
JUNK = 1.7


def clock(index):
    return (187.5 + 125 * index) * NANO


# switch lines as (rise, fall) crossings of mid-supply
def phases(start, end, clocks):
    return [(clock(index) + start * NANO, clock(index) + end * NANO) for index in clocks]


def line(intervals):
    return pwl(switch_line(intervals))


TR1 = phases(63, 123, range(57))
AZ1 = phases(2, 61, range(57))
AZ2 = phases(64, 121.5, range(57))
TR2 = phases(1, 62.5, range(57))
MD1 = phases(1, 60, range(57))
MD1 += [(clock(57) + 1 * NANO, clock(57) + 298 * NANO)]
R01 = phases(64, 122, range(57))
R01 += [(clock(57) + 302 * NANO, clock(57) + 598 * NANO)]


def falls(intervals, index):
    return intervals[index][1]


def before(time):
    # a window around the deck's read 0.5 ns before an edge, ending before the edge
    return (time - 1.5 * NANO, time - 0.3 * NANO)


def settled(time):
    # a window around the deck's settled read 5 ns before the end of a long phase
    return (time - 6 * NANO, time - 4 * NANO)


# levels at the reads that give these gains, each from differences so that the zeros cancel
# the step-2 DAC step differs from the step-1 one, the first transfer after each hold has a step of its own,
# and the two holds start from different levels, so that a figure taken against the wrong ones is caught
GAINS = dict(integ1=0.96, integ1_step2=0.91, integ2=1.04, hold_gr=0.93, hold_gain=0.97)
SPAN = REFERENCE_P - REFERENCE_N
V2 = {2120: 1.1, 2745: 0.7}
HELD_SPAN = V2[2120] - V2[2745]
V1 = {6: 1.13, 7: 0.90}
V1[8] = 2 * V1[7] - V1[6] + GAINS["integ1"] * 0.5 * SPAN
V1_START = {18: 0.90, 23: 0.93}
STEP2 = dict(dac=GAINS["integ1_step2"] * SPAN / 4, zero=0.004, first=0.02)
RESIDUE = GAINS["hold_gr"] * GAINS["integ1_step2"] * HELD_SPAN / 2
STEP2.update(high=0.55 * RESIDUE, low=0.45 * RESIDUE)
V1[18] = V1_START[18] + STEP2["dac"] + STEP2["high"] + STEP2["zero"] + STEP2["first"]
V1[19] = V1[18] - STEP2["dac"] + STEP2["high"] + STEP2["zero"]
V1[23] = V1_START[23] - STEP2["dac"] - STEP2["low"] + STEP2["zero"] + STEP2["first"]
V1[24] = V1[23] + STEP2["dac"] - STEP2["low"] + STEP2["zero"]
V2_INTEG = {6: 0.95, 7: 1.02}
V2_INTEG[8] = 2 * V2_INTEG[7] - V2_INTEG[6] - GAINS["integ2"] * 0.5 * (V1[6] - V1[7])
RES = dict(zero=(0.905, 0.897), high=(1.05, 0.86))
RES["low"] = (0.74, 0.74 - (RES["high"][0] - RES["high"][1]) + GAINS["hold_gain"] * HELD_SPAN)
DROOP = dict(start=(1.25, 0.9), end=(1.2488, 0.9003))
SETTLE = dict(plate=0.6, early=1.29755, settled=1.3)
SETTLE_ZERO = dict(plate=1.25, early=0.9028, settled=0.9)
# the top plates open just before the long phases end and kick res and res0, and v1 and v2_integ are kicked
# in proportion to their level before their transfer switches open, which the reads must miss
KICK = 0.02
WINDOW = (3370 * NANO, 7320 * NANO)
CURRENTS = dict(extra=62e-6, hold=30e-6, bias=25e-6, unit_n=4.1e-6, unit_p=3.9e-6)
BIAS = dict(vbn=0.55, vbp=1.12)


def during(value, idle):
    return pwl(windows([(WINDOW[0], WINDOW[1], value)], idle))


def res_lines(settle=SETTLE, settle_zero=SETTLE_ZERO):
    res, res0, plate = [], [], []
    for index, name in ((13, "zero"), (18, "high"), (23, "low")):
        res.append((*before(falls(MD1, index)), RES[name][0]))
        res0.append((*before(falls(R01, index)), RES[name][1]))
    for index, name in ((25, "start"), (56, "end")):
        res.append((*before(falls(MD1, index)), DROOP[name][0]))
        res0.append((*before(falls(R01, index)), DROOP[name][1]))
    res.append((*settled(falls(MD1, 57)), settle["settled"]))
    res0.append((*settled(falls(R01, 57)), settle_zero["settled"]))
    res.append((*before(falls(MD1, 57)), settle["settled"] + KICK))
    res0.append((*before(falls(R01, 57)), settle_zero["settled"] - KICK))
    res.append((MD1[57][0] + 58 * NANO, MD1[57][0] + 60 * NANO, settle["early"]))
    res0.append((R01[57][0] + 58 * NANO, R01[57][0] + 60 * NANO, settle_zero["early"]))
    plate.append((MD1[57][0] - 1.2 * NANO, MD1[57][0] - 0.15 * NANO, settle["plate"]))
    plate.append((R01[57][0] - 1.2 * NANO, R01[57][0] - 0.15 * NANO, settle_zero["plate"]))
    return res, res0, plate


def circuit(replace=None, **overrides):
    res, res0, plate = res_lines(overrides.get("settle", SETTLE), overrides.get("settle_zero", SETTLE_ZERO))
    v1 = [(*before(falls(AZ2, index)), value) for index, value in V1.items()]
    v1 += [(*before(falls(AZ1, index)), value) for index, value in V1_START.items()]
    v1 += [(*before(falls(TR1, index)), value * (1 + KICK)) for index, value in V1.items()]
    v2_integ = [(*before(falls(AZ1, index)), value) for index, value in V2_INTEG.items()]
    v2_integ += [(*before(falls(TR2, index)), value * (1 + KICK)) for index, value in V2_INTEG.items()]
    v2 = [((time - 5) * NANO, (time + 5) * NANO, value) for time, value in overrides.get("v2", V2).items()]
    lines = {
        "vsupply": "vsupply avdd 0 {vdd}",
        "vsense_hold": "vsense_hold avdd avdd_hold 0",
        "vsense_bias": "vsense_bias avdd avdd_bias 0",
        "vreference_p": "vreference_p vrefp 0 {vrefp}",
        "vreference_n": "vreference_n vrefn 0 {vrefn}",
        "iextra": f"iextra avdd 0 {during(CURRENTS['extra'], 500e-6)}",
        "ihold": f"ihold avdd_hold 0 {during(CURRENTS['hold'], 300e-6)}",
        "ibias": f"ibias avdd_bias 0 {during(CURRENTS['bias'], 200e-6)}",
        "vunit_n": "vunit_n unit_n 0 0.6",
        "iunit_n": f"iunit_n unit_n 0 {during(CURRENTS['unit_n'], 40e-6)}",
        "vunit_p": "vunit_p avdd unit_p 0.6",
        "iunit_p": f"iunit_p avdd unit_p {during(CURRENTS['unit_p'], 40e-6)}",
        "vvbn": f"vvbn vbn 0 {during(BIAS['vbn'], 0.2)}",
        "vvbp": f"vvbp vbp 0 {during(BIAS['vbp'], 1.6)}",
        "vtr1": f"vtr1 tr1 0 {line(TR1)}",
        "vtr2": f"vtr2 tr2 0 {line(TR2)}",
        "vaz1": f"vaz1 az1 0 {line(AZ1)}",
        "vaz2": f"vaz2 az2 0 {line(AZ2)}",
        "vmd1": f"vmd1 md1 0 {line(MD1)}",
        "vr01": f"vr01 r01 0 {line(R01)}",
        "vv1": f"vv1 v1 0 {pwl(windows(v1, JUNK))}",
        "vv2_integ": f"vv2_integ v2_integ 0 {pwl(windows(v2_integ, JUNK))}",
        "vv2": f"vv2 v2 0 {pwl(windows(v2, 0.9))}",
        "vres": f"vres res 0 {pwl(windows(res, JUNK))}",
        "vres0": f"vres0 res0 0 {pwl(windows(res0, JUNK))}",
        "plate": f".subckt plate\nvbr br 0 {pwl(windows(plate, JUNK))}\n.ends\nxinteg1 plate",
    }
    lines.update(replace or {})
    return "\n".join(lines.values())


def test_gains_and_held_residue(tmp_path):
    result = run(tmp_path, "hold.sp", circuit()).passed()
    assert result["integ1_gain"] == pytest.approx(GAINS["integ1"], rel=1e-4)
    assert result["integ2_gain"] == pytest.approx(GAINS["integ2"], rel=1e-4)
    assert result["integ1_step2_gain"] == pytest.approx(GAINS["integ1_step2"], rel=1e-4)
    assert result["hold_gr"] == pytest.approx(GAINS["hold_gr"], rel=1e-4)
    assert result["hold_gain"] == pytest.approx(GAINS["hold_gain"], rel=1e-4)
    assert result["hold_cr_cs1"] == pytest.approx(GAINS["hold_gr"] / GAINS["hold_gain"], rel=1e-4)
    product = GAINS["hold_gr"] * GAINS["integ1"] * GAINS["integ2"]
    assert result["residue_product"] == pytest.approx(product, rel=1e-4)
    assert result["hold_product_error_pct"] == pytest.approx(100 * (product / 0.9 - 1), abs=1e-3)
    assert result["hold_zero_mv"] == pytest.approx(1000 * (RES["zero"][0] - RES["zero"][1]), abs=1e-3)
    assert result["hold_res0_v"] == pytest.approx(RES["zero"][1], abs=1e-6)


def test_droop_settling_supply_and_bias(tmp_path):
    result = run(tmp_path, "hold.sp", circuit()).passed()
    droop = (DROOP["end"][0] - DROOP["end"][1]) - (DROOP["start"][0] - DROOP["start"][1])
    assert result["hold_droop_mv"] == pytest.approx(1000 * droop, abs=1e-3)
    settle = 100 * abs(SETTLE["early"] - SETTLE["settled"]) / abs(SETTLE["settled"] - SETTLE["plate"])
    assert result["hold_settle_pct"] == pytest.approx(settle, rel=1e-3)
    settle_zero = 100 * abs(SETTLE_ZERO["early"] - SETTLE_ZERO["settled"]) / abs(SETTLE_ZERO["settled"] - SETTLE_ZERO["plate"])
    assert result["hold_settle_zero_pct"] == pytest.approx(settle_zero, rel=1e-3)
    assert result["supply_v"] == pytest.approx(SUPPLY, abs=1e-6)
    supply = CURRENTS["extra"] + CURRENTS["hold"] + CURRENTS["bias"]
    assert result["supply_ua"] == pytest.approx(1e6 * supply, rel=1e-4)
    assert result["hold_supply_ua"] == pytest.approx(1e6 * CURRENTS["hold"], rel=1e-4)
    assert result["bias_supply_ua"] == pytest.approx(1e6 * CURRENTS["bias"], rel=1e-4)
    assert result["bias_vbn_v"] == pytest.approx(BIAS["vbn"], abs=1e-6)
    assert result["bias_vbp_v"] == pytest.approx(BIAS["vbp"], abs=1e-6)
    assert result["bias_unit_n_ua"] == pytest.approx(1e6 * CURRENTS["unit_n"], rel=1e-4)
    assert result["bias_unit_p_ua"] == pytest.approx(1e6 * CURRENTS["unit_p"], rel=1e-4)


def test_settling_measured_from_each_plate(tmp_path):
    # the zero follower settles worse than the residue follower, and the plate sits on the other side
    settle = dict(plate=1.6, early=1.3004, settled=1.3)
    settle_zero = dict(plate=0.4, early=0.8985, settled=0.9)
    result = run(tmp_path, "hold.sp", circuit(settle=settle, settle_zero=settle_zero)).passed()
    assert result["hold_settle_pct"] == pytest.approx(100 * 0.0004 / 0.3, rel=1e-3)
    assert result["hold_settle_zero_pct"] == pytest.approx(100 * 0.0015 / 0.5, rel=1e-3)


def test_switch_line_that_never_opens_fails(tmp_path):
    run(tmp_path, "hold.sp", circuit({"vr01": "vr01 r01 0 0"})).failed("edge r01_13 not found")


def test_auto_zero_line_that_never_opens_fails(tmp_path):
    run(tmp_path, "hold.sp", circuit({"vaz1": "vaz1 az1 0 0"})).failed("edge az1_18 not found")


def test_second_auto_zero_line_that_never_opens_fails(tmp_path):
    run(tmp_path, "hold.sp", circuit({"vaz2": "vaz2 az2 0 0"})).failed("edge az2_6 not found")


def test_step2_without_dac_steps_fails(tmp_path):
    # the same step in every transfer of step 2 leaves no DAC step to set the residue against
    flat = dict(V1)
    flat[19] = flat[18] + (flat[18] - V1_START[18])
    flat[23] = V1_START[23] + (flat[18] - V1_START[18])
    flat[24] = flat[23] + (flat[18] - V1_START[18])
    v1 = [(*before(falls(AZ2, index)), value) for index, value in flat.items()]
    v1 += [(*before(falls(AZ1, index)), value) for index, value in V1_START.items()]
    run(tmp_path, "hold.sp", circuit({"vv1": f"vv1 v1 0 {pwl(windows(v1, JUNK))}"})).failed("step 2 shows no DAC step")


def test_late_switch_edges_missing_fail(tmp_path):
    # md1 stops switching after clock 40, so the droop run finds no edge of clock 56 or 57
    shortened = [interval for interval in MD1 if interval[0] < clock(41)]
    run(tmp_path, "hold.sp", circuit({"vmd1": f"vmd1 md1 0 {line(shortened)}"})).failed("edge md1_56 not found")


def test_missing_plate_fails(tmp_path):
    run(tmp_path, "hold.sp", circuit({"plate": ""})).failed()


def test_flat_residue_source_fails(tmp_path):
    run(tmp_path, "hold.sp", circuit(v2={2120: 0.9, 2745: 0.9})).failed("hold_gr has a zero divisor")


def test_plate_on_the_settled_level_fails(tmp_path):
    settle = dict(plate=1.3, early=1.2995, settled=1.3)
    run(tmp_path, "hold.sp", circuit(settle=settle)).failed("a follower step is zero")
