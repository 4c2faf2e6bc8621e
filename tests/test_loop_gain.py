import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# an inverting transconductor with a second pole, capacitive feedback, gate-drain feedthrough and a leak,
# whose transconductance can be driven from a test source for the exact return ratio
DECK = """Loop gain of the stability bench against the return ratio
.param drive_g=0 drive_v=0 reference=0 gm_value={gm}
gforward out 0 control 0 {{gm_value}}
bcontrol control 0 v = {{reference}}*v(test) + (1 - {{reference}})*v(g)
vtest test 0 dc 0 ac {{reference}}
rout out 0 100k
cload out 0 1p
rpole out mid {pole_resistance}
cpole mid 0 {pole_capacitance}
cfeedback mid g 0.5p
cgate g 0 0.2p
cfeedthrough g out {feedthrough}
rleak g out 1e12
vdrive_g drive_g 0 dc 0 ac {{drive_g}}
cdrive_g drive_g drive_g_cap 1
rdrive_g drive_g_cap g {{1m + reference*1e18}}
vdrive_v drive_v 0 dc 0 ac {{drive_v}}
cdrive_v drive_v drive_v_cap 1
rdrive_v drive_v_cap out {{1m + reference*1e18}}
.control
set num_threads=1
alterparam reference = 1
reset
ac dec 50 10k 10g
let loop = -v(g) / v(test)
let loop_magnitude = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac reference_unity when loop_magnitude=1 fall=1
meas ac reference_phase find loop_phase at=$&reference_unity
echo "reference_unity = $&reference_unity"
echo "reference_phase = $&reference_phase"

alterparam reference = 0
alterparam drive_g = 1
reset
ac dec 50 10k 10g
let y11 = -i(vdrive_g)
let y21 = -i(vdrive_v)
set input_plot = $curplot
alterparam drive_g = 0
alterparam drive_v = 1
reset
ac dec 50 10k 10g
let y12 = -i(vdrive_g)
let y22 = -i(vdrive_v)
let y11 = {{$input_plot}}.y11
let y21 = {{$input_plot}}.y21
{gm_line}
{loop_line}
let loop_magnitude = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity when loop_magnitude=1 fall=1
meas ac phase_at_unity find loop_phase at=$&unity
echo "bench_unity = $&unity"
echo "bench_phase = $&phase_at_unity"
.endc
.end
"""


def bench_line(pattern):
    text = (ROOT / "benches/stability.sp").read_text()
    lines = [line.strip() for line in text.splitlines() if re.match(pattern, line.strip())]
    assert len(lines) == 1, f"stability.sp has {len(lines)} lines like {pattern}"
    return lines[0]


def run(tmp_path, gm, feedthrough, pole_resistance="20k", pole_capacitance="0.3p"):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = DECK.format(gm=gm, feedthrough=feedthrough, pole_resistance=pole_resistance, pole_capacitance=pole_capacitance,
                       gm_line=bench_line(r"let gm = real\(y21\[0\]\)$"), loop_line=bench_line(r"let loop = "))
    (tmp_path / "loop.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    for name in ("reference_unity", "reference_phase", "bench_unity", "bench_phase"):
        assert name in figures, f"ngspice printed no {name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}"
    return {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("gm, feedthrough", [("1m", "20f"), ("2m", "60f"), ("0.5m", "1f")])
def test_two_port_loop_gain_equals_the_return_ratio(tmp_path, gm, feedthrough):
    figures = run(tmp_path, gm, feedthrough)
    assert figures["bench_unity"] == pytest.approx(figures["reference_unity"], rel=1e-3)
    assert figures["bench_phase"] == pytest.approx(figures["reference_phase"], abs=0.1)


def test_known_single_pole_answer(tmp_path):
    # without the second pole and the feedthrough the loop is gm beta / (1/rout + s C),
    # beta = 0.5/0.7 and C = 1 pF + 0.5 pF in series with 0.2 pF
    figures = run(tmp_path, "1m", "1a", pole_resistance="1", pole_capacitance="1a")
    capacitance = 1e-12 + 0.5e-12 * 0.2e-12 / 0.7e-12
    assert figures["bench_unity"] == pytest.approx(1e-3 * (0.5 / 0.7) / (2 * math.pi * capacitance), rel=0.02)
    assert figures["bench_phase"] == pytest.approx(-90, abs=2)
