import math

import pytest

from deck_control import MIDDLE, REFERENCE_N, REFERENCE_P, SUPPLY, run

START_GAP = 0.020
GAIN = 0.47
ZERO = -0.006
INTEG2_ZERO = 0.011
TRANSFER_START = 1000.1e-9
STRETCH = 337.5e-9

# v1 starts moving 0.5 ns before tr1 crosses mid-supply, later than the deck's begin read and earlier than its edge
MOTION_START = TRANSFER_START - 0.5e-9

# v1 settles on the level that the deck's gain and zero describe, at once in the clocked transfer and
# with a time constant and a drift per 50 ns that depend on direction and size in the stretched one
# tr1 runs in every clock from clock 6 and v1 moves only in the transfer of clock long_clock, from its
# start level after a reset and from frame_level inside a conversion, where the time constant is
# frame_slowdown times longer
CIRCUIT = """
.param vin_volts=0.9 stretch=0 long_clock=6
.param {decisions}
.func late(clock) {{clock >= long_clock ? stretch : 0}}
.param measured_decision={{{measured}}}
.param in_frame={{long_clock > 6 ? 1 : 0}}
.param start_level={{{middle} + {start_gap}}}
.param before={{in_frame ? {frame_level} : start_level}}
.param dac={{vrefn + measured_decision*(vrefp - vrefn)}}
.param target={{before + {zero} - {start_gap} + {gain}*(vin_volts - dac)}}
.param moved={{target - before}}
.param size={{abs(moved) - 0.4}}
.param slowdown={{in_frame ? {frame_slowdown} : 1}}
.param constant={{stretch > 0 ? slowdown*(moved > 0 ? {tau_rise} : {tau_fall})*(1 + 3*size) : 1n}}
.param rate={{stretch > 0 ? (moved > 0 ? {drift_rise} : {drift_fall})*(1 + {drift_slope}*size)*moved/50n : 0}}
.param motion_start={{{motion_start} + 125n*(long_clock - 6)}}
vdd avdd 0 {{vdd}}
vrefp_source vrefp 0 {{vrefp}}
vrefn_source vrefn 0 {{vrefn}}
vtr1 tr1 0 pwl({tr1_points})
bv1 v1 0 v = before + (time > motion_start ?
+ moved*(1 - exp(-(time - motion_start)/constant)) + rate*(time - motion_start) : 0)
vv2 v2 0 {v2}
"""

CASES = {
    "rise_400": 0.4,
    "fall_400": -0.4,
    "rise_450": 0.45,
    "fall_450": -0.45,
    "rise_largest": 0.45 + START_GAP,
    "fall_largest": -(0.45 + START_GAP),
}
FRAME_CASES = {
    "rise_frame": 0.4,
    "fall_frame": -0.4,
}
CLOCKS = range(6, 18)


def transfers(length):
    points = ["0 0"]
    for clock in CLOCKS:
        start = 1000 + 125 * (clock - 6)
        points += [f"{{{start}n+late({clock - 1})}} 0", f"{{{start + 0.2}n+late({clock - 1})}} {{vdd}}",
                   f"{{{length * 1e9 + start}n+late({clock})}} {{vdd}}",
                   f"{{{length * 1e9 + start + 0.2}n+late({clock})}} 0"]
    return " ".join(points)


def circuit(tau_rise=12e-9, tau_fall=9e-9, drift_rise=0.0001, drift_fall=0.0002, drift_slope=3.0, frame_slowdown=1.2,
            length=60e-9, v2=MIDDLE + INTEG2_ZERO, frame_level=MIDDLE + 0.05, tr1="", v1="", measured=""):
    decisions = " ".join(f"decision{clock - 5}=0" for clock in CLOCKS)
    measured = measured or " + ".join(f"decision{clock - 5}*(long_clock == {clock})" for clock in CLOCKS)
    text = CIRCUIT.format(middle=MIDDLE, start_gap=START_GAP, zero=ZERO, gain=GAIN, tau_rise=tau_rise,
                          tau_fall=tau_fall, drift_rise=drift_rise, drift_fall=drift_fall, drift_slope=drift_slope,
                          frame_slowdown=frame_slowdown, frame_level=frame_level, motion_start=MOTION_START, v2=v2,
                          decisions=decisions, measured=measured, tr1_points=transfers(length))
    if tr1:
        text = "\n".join(tr1 if line.startswith("vtr1 ") else line for line in text.splitlines())
    if v1:
        lines = text.splitlines()
        index = next(index for index, line in enumerate(lines) if line.startswith("bv1 "))
        text = "\n".join(lines[:index] + [v1] + lines[index + 2:])
    return text


def expected(tau_rise=12e-9, tau_fall=9e-9, drift_rise=0.0001, drift_fall=0.0002, drift_slope=3.0, frame_slowdown=1.2,
             length=60e-9):
    read = min(55e-9, length - 0.2e-9) + TRANSFER_START - MOTION_START
    final = TRANSFER_START + length + STRETCH - 5e-9 - MOTION_START
    drift_read = final - 50e-9
    figures = {}
    for case, wanted in {**CASES, **FRAME_CASES}.items():
        size = abs(wanted) - 0.4
        constant = (tau_rise if wanted > 0 else tau_fall) * (1 + 3 * size)
        if case in FRAME_CASES:
            constant *= frame_slowdown
        rate = (drift_rise if wanted > 0 else drift_fall) * (1 + drift_slope * size) * wanted / 50e-9

        def level(elapsed):
            return wanted * (1 - math.exp(-elapsed / constant)) + rate * elapsed

        step = level(final)
        dac = REFERENCE_N if wanted > 0 else REFERENCE_P
        figures[f"vin_{case}_v"] = dac + (MIDDLE + START_GAP + wanted - MIDDLE - ZERO) / GAIN
        figures[f"step_{case}_mv"] = 1000 * step
        figures[f"error_{case}_pct"] = 100 * abs(level(read) - step) / abs(step)
        figures[f"drift_{case}"] = 100 * abs(step - level(drift_read)) / abs(step)
    return figures


def check(run_result, known):
    for case in {**CASES, **FRAME_CASES}:
        assert run_result[f"vin_{case}_v"] == pytest.approx(known[f"vin_{case}_v"], abs=1e-5)
        assert run_result[f"step_{case}_mv"] == pytest.approx(known[f"step_{case}_mv"], abs=0.01)
        assert run_result[f"error_{case}_pct"] == pytest.approx(known[f"error_{case}_pct"], rel=0.01)
    assert run_result["error_pct"] == pytest.approx(max(known[f"error_{case}_pct"] for case in
                                                        ("rise_400", "fall_400", *FRAME_CASES)), rel=0.01)
    for size in ("450", "largest"):
        worst = max(known[f"error_rise_{size}_pct"], known[f"error_fall_{size}_pct"])
        assert run_result[f"error_{size}_pct"] == pytest.approx(worst, rel=0.01)
    worst_drift = max(known[f"drift_{case}"] for case in {**CASES, **FRAME_CASES})
    assert run_result["final_drift_pct"] == pytest.approx(worst_drift, rel=0.01)


def test_clocked_transfer_figures(tmp_path):
    result = run(tmp_path, "settle.sp", circuit()).passed()
    assert result["supply_v"] == pytest.approx(SUPPLY, abs=1e-6)
    assert result["transfer_ns"] == pytest.approx(60.0, abs=0.01)
    assert result["start_gap_mv"] == pytest.approx(1000 * START_GAP, abs=0.01)
    assert result["transfer_gain"] == pytest.approx(GAIN, rel=1e-4)
    assert result["integ1_zero_mv"] == pytest.approx(1000 * ZERO, abs=0.01)
    assert result["integ2_zero_mv"] == pytest.approx(1000 * INTEG2_ZERO, abs=0.01)


def worst_cases(known):
    steps = ("rise_400", "fall_400", *FRAME_CASES)
    larger = {size: "rise" if known[f"error_rise_{size}_pct"] > known[f"error_fall_{size}_pct"] else "fall"
              for size in ("450", "largest")}
    larger["400"] = max(steps, key=lambda case: known[f"error_{case}_pct"])
    drift = max((name for name in known if name.startswith("drift_")), key=known.get)
    return larger, drift


@pytest.mark.parametrize("shape, larger, worst_400, drift", [
    (dict(tau_rise=12e-9, tau_fall=9e-9, drift_rise=0.0001, drift_fall=0.0002, drift_slope=3.0, frame_slowdown=1.2),
     "rise", "rise_frame", "drift_fall_largest"),
    (dict(tau_rise=9e-9, tau_fall=12e-9, drift_rise=0.0002, drift_fall=0.0001, drift_slope=-3.0, frame_slowdown=0.8),
     "fall", "fall_400", "drift_rise_400"),
])
def test_worst_step_in_either_order(tmp_path, shape, larger, worst_400, drift):
    known = expected(**shape)
    assert worst_cases(known) == ({"400": worst_400, "450": larger, "largest": larger}, drift)
    result = run(tmp_path, "settle.sp", circuit(**shape)).passed()
    check(result, known)


def test_400_mv_figure_alone(tmp_path):
    # the largest fall drifts most here, so a drift taken over every case would not match
    known = expected()
    steps = ("rise_400", "fall_400", *FRAME_CASES)
    assert max(known[f"drift_{case}"] for case in steps) < known["drift_fall_largest"]
    result = run(tmp_path, "settle.sp", circuit(), init=["set settle_400_only"]).passed()
    assert result["error_pct"] == pytest.approx(max(known[f"error_{case}_pct"] for case in steps), rel=0.01)
    assert result["final_drift_pct"] == pytest.approx(max(known[f"drift_{case}"] for case in steps), rel=0.01)
    for name in ("error_rise_450_pct", "error_450_pct", "error_largest_pct"):
        assert name not in result.figures


def test_short_transfer_is_read_before_its_end(tmp_path):
    known = expected(length=50e-9)
    result = run(tmp_path, "settle.sp", circuit(length=50e-9)).passed()
    assert result["transfer_ns"] == pytest.approx(50.0, abs=0.01)
    check(result, known)


def test_transfer_that_never_starts_fails(tmp_path):
    run(tmp_path, "settle.sp", circuit(tr1="vtr1 tr1 0 0")).failed("the clocked transfer was not found")


def test_stretched_transfer_without_an_end_fails(tmp_path):
    # the stretched transfer runs past the end of the stretched run
    flat = "vtr1 tr1 0 pwl(0 0 1000n 0 1000.2n {vdd} {1060n+3*stretch} {vdd} {1060.2n+3*stretch} 0 3u 0)"
    run(tmp_path, "settle.sp", circuit(tr1=flat)).failed("the stretched transfer of rise_400 was not found")


def test_conversion_that_stops_after_its_first_transfer_fails(tmp_path):
    single = "vtr1 tr1 0 pwl(0 0 1000n 0 1000.2n {vdd} {1060n+stretch} {vdd} {1060.2n+stretch} 0 3u 0)"
    run(tmp_path, "settle.sp", circuit(tr1=single)).failed("the stretched transfer of fall_frame was not found")


def test_step_on_the_other_reference_fails(tmp_path):
    # the measured transfer takes the reference that the decisions before it should have selected
    other = " + ".join(f"(1 - decision{clock - 5})*(long_clock == {clock})" for clock in CLOCKS[1:])
    other = f"decision1*(long_clock == 6) + {other}"
    run(tmp_path, "settle.sp", circuit(measured=other)).failed("far from its aim")


def test_missing_output_fails(tmp_path):
    run(tmp_path, "settle.sp", circuit(v1="rv1 vout 0 1k")).failed("a level of the clocked transfer was not found")


def test_output_that_never_moves_fails(tmp_path):
    run(tmp_path, "settle.sp", circuit(v1="vv1 v1 0 {start_level}")).failed("v1 did not step in rise_400")
