import cmath
import math

import pytest

from deck_control import MIDDLE, SUPPLY, run

PARAMETERS = """.param phase_one=0 phase_two=1 resetting=0 drive_g1=0 drive_v1=0 drive_g2=0 drive_v2=0 servo1=1 servo2=0
+ force1=0 force2=0
vdd avdd 0 {vdd}
vrefp_source vrefp 0 {vrefp}
vrefn_source vrefn 0 {vrefn}
"""

# each stage's output follows a tanh of its forced input while forced, and is otherwise a linear two-port:
# an inverting transconductance, a second pole through rpole and cpole, capacitive feedback to the input,
# and in reset a switch resistance from input to output
STAGE = """vforce{stage} force{stage} 0 {{(vrefp + vrefn)/2}}
bshape{stage} shape{stage} 0 v = {middle} + {centre} + {swing}*tanh(-(v(force{stage}) - {trip})/{width})
rshape{stage} shape{stage} {output} {{force{stage} > 0 ? 1m : 1e15}}
gforward{stage} {output} 0 {gate} 0 {gm}
rout{stage} {output} 0 {rout}
cload{stage} {output} 0 {{{load_transfer}*{transfer} + {load_autozero}*{autozero} + {load_reset}*resetting}}
rpole{stage} {output} mid{stage} {rpole}
cpole{stage} mid{stage} 0 {cpole}
cfeedback{stage} mid{stage} {gate} {cfeedback}
cgate{stage} {gate} 0 {cgate}
rgate{stage} {gate} 0 1e12
rreset{stage} {gate} {output} {{resetting > 0 ? {reset_resistance} : 1e15}}
vdrive_g{stage} drive_g{stage} 0 dc 0 ac {{drive_g{stage}}}
cdrive_g{stage} drive_g{stage} {gate} 1
vdrive_v{stage} drive_v{stage} 0 dc 0 ac {{drive_v{stage}}}
cdrive_v{stage} drive_v{stage} {output} 1
"""

MODES = {1: dict(transfer="phase_two", autozero="(1 - phase_two)*(1 - resetting)"),
         2: dict(transfer="phase_one*(1 - resetting)", autozero="phase_two")}

THRESHOLD = 10 ** (35 / 20)


def shape(centre, swing=0.7, width=8.38e-3, trip=0.91):
    return dict(centre=centre, swing=swing, width=width, trip=trip)


def network(load_transfer, load_autozero, load_reset, gm=1e-3, rout=100e3, rpole=5e3, cpole=0.3e-12,
            cfeedback=0.5e-12, cgate=0.2e-12, reset_resistance=5e3):
    return dict(load_transfer=load_transfer, load_autozero=load_autozero, load_reset=load_reset, gm=gm, rout=rout,
                rpole=rpole, cpole=cpole, cfeedback=cfeedback, cgate=cgate, reset_resistance=reset_resistance)


SHAPES = {1: shape(0.030), 2: shape(-0.030, width=9.5e-3)}
NETWORKS = {1: network(0.5e-12, 1.5e-12, 2e-12), 2: network(1e-12, 3e-12, 0.8e-12)}


def circuit(shapes=SHAPES, networks=NETWORKS, leave_out=()):
    text = PARAMETERS
    for stage in (1, 2):
        lines = STAGE.format(stage=stage, middle=MIDDLE, output=f"v{stage}", gate=f"xinteg{stage}.g",
                             **MODES[stage], **shapes[stage], **networks[stage])
        text += "\n".join(line for line in lines.splitlines() if line.split()[0] not in leave_out) + "\n"
    return text


def window(centre, swing, width, trip):
    edge = math.tanh(math.acosh(math.sqrt(swing / (THRESHOLD * width))))
    return 1000 * (centre - swing * edge), 1000 * (centre + swing * edge), 20 * math.log10(swing / width)


def solve(matrix, right):
    size = len(right)
    rows = [row[:] + [right[index]] for index, row in enumerate(matrix)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [value - factor * other for value, other in zip(rows[row], rows[column])]
    return [rows[index][size] / rows[index][index] for index in range(size)]


def return_ratio(frequency, values, load, reset):
    # nodes output, mid and gate, with the transconductance driven by a test voltage of 1 V
    s = 2j * math.pi * frequency
    switch = 1 / values["reset_resistance"] if reset else 0
    pole = 1 / values["rpole"]
    matrix = [[1 / values["rout"] + s * load + pole + switch, -pole, -switch],
              [-pole, pole + s * (values["cpole"] + values["cfeedback"]), -s * values["cfeedback"]],
              [-switch, -s * values["cfeedback"], s * (values["cfeedback"] + values["cgate"]) + 1e-12 + switch]]
    output, mid, gate = solve(matrix, [-values["gm"], 0, 0])
    return -gate


def margin(values, mode):
    load = values[f"load_{mode}"]
    low, high = math.log10(1e4), math.log10(1e10)
    for _ in range(100):
        middle = (low + high) / 2
        if abs(return_ratio(10 ** middle, values, load, mode == "reset")) > 1:
            low = middle
        else:
            high = middle
    unity = 10 ** low
    return 180 + math.degrees(cmath.phase(return_ratio(unity, values, load, mode == "reset"))), unity


def test_windows_about_the_gain_peak(tmp_path):
    result = run(tmp_path, "stability.sp", circuit()).passed()
    for stage, swings in ((1, (-292, 320)), (2, (-269, 223))):
        low, high, peak = window(**SHAPES[stage])
        assert result[f"integ{stage}_peak_gain_db"] == pytest.approx(peak, abs=0.05)
        assert result[f"integ{stage}_window_low_mv"] == pytest.approx(low, abs=4)
        assert result[f"integ{stage}_window_high_mv"] == pytest.approx(high, abs=4)
        assert result[f"integ{stage}_window_margin_mv"] == pytest.approx(min(high - swings[1], swings[0] - low), abs=4)


def test_window_sides_in_either_order(tmp_path):
    # integ1's window is short at its low side and integ2's at its high side, then the other way round
    for shapes in (SHAPES, {1: shape(-0.060), 2: shape(0.045, width=9.5e-3)}):
        sides = []
        for stage, swings in ((1, (-292, 320)), (2, (-269, 223))):
            low, high, peak = window(**shapes[stage])
            sides.append("high" if high - swings[1] < swings[0] - low else "low")
        result = run(tmp_path, "stability.sp", circuit(shapes=shapes)).passed()
        for stage, swings in ((1, (-292, 320)), (2, (-269, 223))):
            low, high, peak = window(**shapes[stage])
            assert result[f"integ{stage}_window_margin_mv"] == pytest.approx(min(high - swings[1], swings[0] - low),
                                                                             abs=4)
        assert sides in (["low", "high"], ["high", "low"])


@pytest.mark.parametrize("networks, worst", [
    (NETWORKS, "integ1_transfer"),
    ({1: network(2e-12, 1e-12, 3e-12), 2: network(1.5e-12, 4e-12, 0.5e-12, reset_resistance=20e3)}, "integ2_reset"),
])
def test_phase_margins_and_the_worst(tmp_path, networks, worst):
    margins = {}
    for stage in (1, 2):
        for mode in ("transfer", "autozero", "reset"):
            margins[f"integ{stage}_{mode}"] = margin(networks[stage], mode)
    assert min(margins, key=lambda name: margins[name][0]) == worst
    result = run(tmp_path, "stability.sp", circuit(networks=networks)).passed()
    for name, (phase_margin, unity) in margins.items():
        stage, mode = int(name[5]), name.split("_")[1]
        low_gain = abs(return_ratio(1e4, networks[stage], networks[stage][f"load_{mode}"], mode == "reset"))
        assert result[f"{name}_loop_db"] == pytest.approx(20 * math.log10(low_gain), abs=0.05), name
        assert result[f"{name}_pm_deg"] == pytest.approx(phase_margin, abs=0.5), name
        assert result[f"{name}_ugf_mhz"] == pytest.approx(unity / 1e6, rel=0.01), name
    assert result["phase_margin_deg"] == pytest.approx(min(value for value, unity in margins.values()), abs=0.5)
    assert result["supply_v"] == pytest.approx(SUPPLY, abs=1e-6)


def test_output_that_never_leaves_the_middle_fails(tmp_path):
    shapes = {1: SHAPES[1], 2: shape(0.0, swing=0.5)}
    run(tmp_path, "stability.sp", circuit(shapes=shapes)).failed("integ2 output does not cross vmid +- 0.55 V")


def test_loop_without_unity_crossing_prints_no_margin(tmp_path):
    networks = {1: NETWORKS[1], 2: network(0.6e-12, 1.5e-12, 3e-12, gm=1e-6)}
    result = run(tmp_path, "stability.sp", circuit(networks=networks))
    assert "integ2 transfer loop gain does not cross unity" in result.output
    assert math.isnan(result.figures["phase_margin_deg"])
    assert math.isnan(result.figures["integ2_transfer_pm_deg"])


def test_missing_drive_fails(tmp_path):
    run(tmp_path, "stability.sp", circuit(leave_out=("vdrive_g2", "cdrive_g2"))).failed()
