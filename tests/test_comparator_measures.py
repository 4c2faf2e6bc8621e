import math

import pytest

from deck_control import SUPPLY, run

NANO = 1e-9
GAIN = 0.25
ZERO = 0.004
LOAD = 400e3

# p2b crosses mid-supply at 10.5 ns and every 125 ns after, and p1d follows by the window
FIRE = 10.5e-9
PERIOD = 125e-9

# an ideal comparator samples y - ycm as p2b crosses mid-supply and compares it with the trip level
# each delayed copy of the decision crosses mid-supply when its RC node does, after RC ln 2
# bit takes the later of the two copies for its slower edge and the earlier for the other
# transmission lines would give the delays directly, but with them ngspice crashed in 3 runs of 20
CIRCUIT = """
vdd avdd 0 {{vdd}}
rload avdd 0 {load}
vmid vmid_pin 0 {{(vrefp + vrefn)/2}}
voffset vin_set vmid_pin dc 0
vpreset preset 0 dc 0
bvin vin 0 v = v(vin_set) + v(preset)*pwl(time, 0, 1, 150n, 1, 151n, 0, 1, 0)
by y 0 v = v(vmid_pin) + {gain}*(v(vin) - v(vmid_pin)) + {zero} + {shift}*pwl(time, 0, 0, 199n, 0, 200n, 1, 1, 1)
bycm ycm 0 v = v(vmid_pin)
vp2b p2b 0 pulse(0 {{vdd}} {fire_start} 0.2n 0.2n 62n {period})
vp1d p1d 0 pulse(0 {{vdd}} {p1d_start} 0.2n 0.2n 30n {period})
vstrobe strobe 0 pulse(0 1 {strobe_start} 0.02n 0.02n 0.2n {period})
bdecide decide 0 v = {{vdd}}/2*(1 + tanh((v(y) - v(ycm) - {trip})/10u))
ssample decide held strobe 0 sampler
.model sampler sw vt=0.5 vh=0 ron=10 roff=1e12
cheld held 0 10f
ebuffer buffered 0 held 0 1
rrise buffered slow_rise 1k
crise slow_rise 0 {{{rise}/(1k*ln(2))}}
brise late_rise 0 v = {{vdd}}/2*(1 + tanh((v(slow_rise) - {{vdd}}/2)/1m))
rfall buffered slow_fall 1k
cfall slow_fall 0 {{{fall}/(1k*ln(2))}}
bfall late_fall 0 v = {{vdd}}/2*(1 + tanh((v(slow_fall) - {{vdd}}/2)/1m))
bbit bit 0 v = {combine}(v(late_rise), v(late_fall))
bdac_p dac_p 0 v = v(bit)
bdac_n dac_n 0 v = {{vdd}} - v(bit)
"""


def circuit(trip=0.0025, rise=3.1e-9, fall=4.7e-9, window=20e-9, shift=0.0, leave_out=()):
    text = CIRCUIT.format(load=LOAD, gain=GAIN, zero=ZERO, shift=shift, fire_start=FIRE - 0.1 * NANO, period=PERIOD,
                          p1d_start=FIRE + window - 0.1 * NANO, strobe_start=FIRE - 0.01 * NANO, trip=trip,
                          rise=rise, fall=fall, combine="max" if rise < fall else "min")
    return "\n".join(line for line in text.splitlines() if line.split(" ")[0] not in leave_out)


def check(result, trip, decision, window):
    # the bisection ends within 0.2 V / 1024 of vin, a quarter of that on y - ycm
    assert result["offset_mv"] == pytest.approx(1000 * trip, abs=0.05)
    # the bit edge falls between time steps of up to 0.2 ns and is read by interpolation
    assert result["decision_ns"] == pytest.approx(decision / NANO, abs=0.1)
    assert result["window_ns"] == pytest.approx(window / NANO, abs=0.02)
    assert result["zero_input_one_hot"] == 1
    assert result["supply_ua"] == pytest.approx(1e6 * SUPPLY / LOAD, rel=1e-3)
    assert result["supply_v"] == pytest.approx(SUPPLY, abs=1e-6)


def test_slow_fall_sets_the_decision(tmp_path):
    result = run(tmp_path, "comparator.sp", circuit(), timeout=300).passed()
    check(result, 0.0025, 4.7e-9, 20e-9)


def test_slow_rise_sets_the_decision(tmp_path):
    result = run(tmp_path, "comparator.sp", circuit(trip=-0.003, rise=5.2e-9, fall=2.4e-9, window=15e-9),
                 timeout=300).passed()
    check(result, -0.003, 5.2e-9, 15e-9)


def test_adder_still_settling_in_the_second_clock(tmp_path):
    # y - ycm moves by 2 mV between the second and the third decision, twice the overdrive
    result = run(tmp_path, "comparator.sp", circuit(shift=0.002), timeout=300).passed()
    check(result, 0.0025, 4.7e-9, 20e-9)


def test_decision_after_the_window_is_no_decision(tmp_path):
    # bit still ends each clock on the right side, but only after p1d has reset y
    result = run(tmp_path, "comparator.sp", circuit(rise=22e-9, fall=3e-9, window=20e-9), timeout=300).passed()
    assert math.isnan(result.figures["decision_ns"])
    assert result["window_ns"] == pytest.approx(20, abs=0.02)


def test_comparator_that_never_trips_fails(tmp_path):
    run(tmp_path, "comparator.sp", circuit(trip=0.5), timeout=300).failed("no trip point inside the search range")


def test_missing_p1d_fails(tmp_path):
    run(tmp_path, "comparator.sp", circuit(leave_out=("vp1d",)), timeout=300).failed("no third fire or p1d edge")


def test_missing_fire_fails(tmp_path):
    run(tmp_path, "comparator.sp", circuit(leave_out=("vp2b",)), timeout=300).failed("no third fire edge")
