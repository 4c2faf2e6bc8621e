import math

import pytest

from asadel import figures

INPUTS = (0.05, 0.4525, 0.5475, 0.95)


def transfer(offset_codes, gain, bow=(0.0, 0.0)):
    codes = [(fraction, offset_codes + (1 + gain) * 4096 * fraction) for fraction in INPUTS]
    codes[1] = (codes[1][0], codes[1][1] + bow[0])
    codes[2] = (codes[2][0], codes[2][1] + bow[1])
    return codes


def test_offset_is_input_referred_with_its_sign():
    codes = transfer(51.2, 0.02)
    assert figures.offset_mv(codes) == pytest.approx(10 / 1.02, abs=1e-9)
    assert figures.offset_mv(transfer(-51.2, 0.02)) == pytest.approx(-10 / 1.02, abs=1e-9)


def test_gain_error_with_its_sign():
    assert figures.gain_error_pct(transfer(20, 0.031)) == pytest.approx(3.1, abs=1e-9)
    assert figures.gain_error_pct(transfer(20, -0.031)) == pytest.approx(-3.1, abs=1e-9)


def test_straight_converter_has_no_linearity_error():
    assert figures.linearity_lsb(transfer(7, -0.01)) == pytest.approx(0, abs=1e-9)


def test_linearity_takes_the_larger_inner_error_in_either_order():
    assert figures.linearity_lsb(transfer(0, 0, (1.5, -0.7))) == pytest.approx(1.5)
    assert figures.linearity_lsb(transfer(0, 0, (-0.7, 1.5))) == pytest.approx(1.5)
    assert figures.linearity_lsb(transfer(0, 0, (0.4, -2.25))) == pytest.approx(2.25)


def test_codes_in_any_order_give_the_same_figures():
    codes = transfer(-12, 0.015, (0.3, 0.9))
    shuffled = list(reversed(codes))
    assert figures.offset_mv(shuffled) == figures.offset_mv(codes)
    assert figures.linearity_lsb(shuffled) == figures.linearity_lsb(codes)


def test_error_pct_of_one_code():
    assert figures.error_pct(0.95, 3891.2 + 20.48) == pytest.approx(0.5)
    assert figures.error_pct(0.05, 204.8 - 40.96) == pytest.approx(-1.0)


def test_worst_keeps_the_sign_in_either_order():
    assert figures.worst([0.2, -0.45, 0.3]) == -0.45
    assert figures.worst([0.3, -0.45, 0.2][::-1]) == -0.45
    assert figures.worst([0.45, -0.2]) == 0.45
    assert figures.worst([-0.2, 0.45]) == 0.45


def test_missing_input_fails():
    codes = transfer(0, 0)[:3]
    with pytest.raises(figures.FigureError, match="no code at 0.95"):
        figures.gain_error_pct(codes)
    with pytest.raises(figures.FigureError):
        figures.worst([])


def test_garbled_code_fails():
    codes = transfer(0, 0)
    codes[0] = (0.05, math.nan)
    with pytest.raises(figures.FigureError, match="not a number"):
        figures.offset_mv(codes)
    codes[0] = (0.05, "204")
    with pytest.raises(figures.FigureError, match="not a number"):
        figures.offset_mv(codes)


def test_repeated_input_fails():
    codes = transfer(0, 0) + [(0.05, 204.0)]
    with pytest.raises(figures.FigureError, match="two codes"):
        figures.linearity_lsb(codes)


def test_falling_transfer_fails():
    codes = [(fraction, 4096 - 4096 * fraction) for fraction in INPUTS]
    with pytest.raises(figures.FigureError, match="falls"):
        figures.gain_error_pct(codes)


def sweep(bumps):
    return [(fraction, round(4096 * fraction) + bumps.get(fraction, 0)) for fraction in (0.05, 0.25, 0.5, 0.75, 0.95)]


def test_sweep_worst_is_the_inner_input_farthest_from_the_end_line():
    assert figures.sweep_worst(sweep({0.25: 7, 0.75: -3})) == 0.25
    assert figures.sweep_worst(sweep({0.25: 3, 0.75: -7})) == 0.75
    assert figures.sweep_worst(list(reversed(sweep({0.25: 3, 0.75: -7})))) == 0.75


def test_sweep_worst_ignores_the_ends():
    assert figures.sweep_worst(sweep({0.05: 40, 0.5: 2})) != 0.05
    with pytest.raises(figures.FigureError):
        figures.sweep_worst([(0.05, 205), (0.95, 3891)])


def test_end_line_errors_have_their_sign():
    errors = figures.end_line_errors(sweep({0.5: -4}))
    assert errors[0.5] == pytest.approx(-4, abs=0.6)
    assert errors[0.05] == pytest.approx(0) and errors[0.95] == pytest.approx(0)
