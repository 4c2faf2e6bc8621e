import pytest

from deck_control import SUPPLY, pwl, run

MICRO = 1e-6

# each node ramps with the supply, leaves the ramp at final - drift + offset, comes linearly onto its plateau
# at decay_end and moves by drift over the last microsecond
NODES = ("vbn", "vbp", "integ1_g", "integ2_g")


def trace(final, offset, decay_end, drift=0.0, ramp_end=1 * MICRO):
    plateau = final - drift
    points = [(0.0, 0.0), (ramp_end, plateau + offset)]
    if decay_end > ramp_end:
        points.append((decay_end, plateau))
    return pwl(points + [(7 * MICRO, plateau), (8 * MICRO, final), (9 * MICRO, final)])


def circuit(shapes, supply="vdd avdd 0 pwl(0 0 1u {vdd})", leave_out=()):
    def source(name, node):
        if name in leave_out:
            return f"r{name} elsewhere_{name} 0 1meg"
        return f"v{name} {node} 0 {trace(*shapes[name])}"

    gates = "".join(f".subckt {stage}_gate\n{source(stage + '_g', 'g')}\n.ends\n" for stage in ("integ1", "integ2"))
    core = (f".subckt core\n{source('vbn', 'vbn')}\n{source('vbp', 'vbp')}\n"
            "xinteg1 integ1_gate\nxinteg2 integ2_gate\n.ends\nxcore core")
    return f"{supply}\n{gates}{core}"


SHAPES = {
    "vbn": (0.62, 0.020, 3.1 * MICRO),
    "vbp": (1.15, -0.030, 1.65 * MICRO),
    "integ1_g": (0.903, 0.050, 1.2 * MICRO, 0.003),
    "integ2_g": (0.88, -0.040, 2.0 * MICRO, -0.002),
}


def check(result, shapes, settle):
    for name in NODES:
        final, offset, decay_end, *drift = shapes[name]
        drift = drift[0] if drift else 0.0
        assert result[f"settle_{name}_us"] == pytest.approx(settle[name], abs=1e-6)
        assert result[f"final_{name}_v"] == pytest.approx(final, abs=1e-6)
        assert result[f"drift_{name}_mv"] == pytest.approx(1000 * drift, abs=1e-6)
    assert result["settle_us"] == pytest.approx(max(settle.values()), abs=1e-6)
    assert result["supply_v"] == pytest.approx(SUPPLY, abs=1e-6)


def test_bias_settles_last(tmp_path):
    # vbn leaves 5 mV at 2.575 us, so its last read outside is at 2.5 us and the next at 2.625 us
    result = run(tmp_path, "startup.sp", circuit(SHAPES)).passed()
    check(result, SHAPES, dict(vbn=1.625, vbp=0.625, integ1_g=0.25, integ2_g=0.875))


def test_second_gate_settles_last(tmp_path):
    shapes = dict(SHAPES, vbn=(0.62, 0.020, 1.4 * MICRO), integ2_g=(0.88, -0.040, 3.6 * MICRO, -0.002))
    result = run(tmp_path, "startup.sp", circuit(shapes)).passed()
    check(result, shapes, dict(vbn=0.375, vbp=0.625, integ1_g=0.25, integ2_g=2.25))


def test_nodes_settled_at_the_end_of_the_ramp_read_zero(tmp_path):
    shapes = {name: (final, 0.0, 1 * MICRO) for name, (final, *rest) in SHAPES.items()}
    # vbp reaches its level halfway up the ramp
    shapes["vbp"] = (1.15, 0.0, 0.5 * MICRO, 0.0, 0.5 * MICRO)
    result = run(tmp_path, "startup.sp", circuit(shapes)).passed()
    check(result, shapes, dict(vbn=0.0, vbp=0.0, integ1_g=0.0, integ2_g=0.0))


def test_missing_gate_fails(tmp_path):
    run(tmp_path, "startup.sp", circuit(SHAPES, leave_out=("integ2_g",))).failed("no trace of integ2_g")


def test_missing_bias_line_fails(tmp_path):
    run(tmp_path, "startup.sp", circuit(SHAPES, leave_out=("vbn",))).failed("no trace of vbn")


@pytest.mark.parametrize("name, level", [("vbn", 0.0), ("vbp", SUPPLY), ("integ1_g", 0.05)])
def test_line_left_at_a_rail_fails(tmp_path, name, level):
    # a bias that never starts holds its line at a rail from the first read on, which reads as settled
    shapes = dict(SHAPES, **{name: (level, 0.0, 1 * MICRO)})
    run(tmp_path, "startup.sp", circuit(shapes)).failed(f"{name} ends at")


def test_missing_supply_fails(tmp_path):
    run(tmp_path, "startup.sp", circuit(SHAPES, supply="vdd supply 0 pwl(0 0 1u {vdd})")).failed()
