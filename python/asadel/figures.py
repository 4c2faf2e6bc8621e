import math
from pathlib import Path

FULL_SCALE = 4096
SPAN_MV = 800.0
LSB_MV = SPAN_MV / FULL_SCALE


class FigureError(Exception):
    pass


def _checked(codes, needed):
    points = {}
    for fraction, code in codes:
        if not (isinstance(code, (int, float)) and math.isfinite(code)):
            raise FigureError(f"the code at {fraction:g} of full scale is not a number: {code!r}")
        if fraction in points:
            raise FigureError(f"two codes at {fraction:g} of full scale")
        points[fraction] = float(code)
    missing = [fraction for fraction in needed if fraction not in points]
    if missing:
        raise FigureError("no code at " + ", ".join(f"{fraction:g}" for fraction in missing) + " of full scale")
    return points


def end_line(codes, low=0.05, high=0.95):
    """The line through the codes at the two outer inputs, as code = intercept + slope * fraction."""
    points = _checked(codes, (low, high))
    slope = (points[high] - points[low]) / (high - low)
    if slope <= 0:
        raise FigureError("the code falls as the input rises")
    return points[low] - slope * low, slope


def offset_mv(codes, low=0.05, high=0.95):
    """Input-referred offset at zero scale: the input step, in mV, that the end line needs to reach code 0."""
    intercept, slope = end_line(codes, low, high)
    return intercept / slope * SPAN_MV


def gain_error_pct(codes, low=0.05, high=0.95):
    _, slope = end_line(codes, low, high)
    return (slope / FULL_SCALE - 1) * 100


def linearity_lsb(codes, inner=(0.4525, 0.5475), low=0.05, high=0.95):
    """Largest distance of an inner code from the end line, in LSB."""
    points = _checked(codes, (low, high, *inner))
    intercept, slope = end_line(codes, low, high)
    return max(abs(points[fraction] - (intercept + slope * fraction)) for fraction in inner)


def error_pct(fraction, code):
    """Error of one code against its ideal code, in percent of full scale."""
    _checked([(fraction, code)], (fraction,))
    return (code - FULL_SCALE * fraction) / FULL_SCALE * 100


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise FigureError("nothing to take the worst of")
    return max(values, key=abs)


SWEEP_RECORD = Path(__file__).resolve().parents[2] / "doc" / "records" / "linearity_tt.txt"


def end_line_errors(codes, low=0.05, high=0.95):
    """Each code's distance from the end line, in LSB, by input."""
    points = _checked(codes, (low, high))
    intercept, slope = end_line(codes, low, high)
    return {fraction: code - (intercept + slope * fraction) for fraction, code in points.items()}


def sweep_worst(codes, low=0.05, high=0.95):
    """The inner input that lies farthest from the end line."""
    errors = end_line_errors(codes, low, high)
    inner = {fraction: error for fraction, error in errors.items() if fraction not in (low, high)}
    if not inner:
        raise FigureError("the sweep has no input between its ends")
    return max(inner, key=lambda fraction: abs(inner[fraction]))
