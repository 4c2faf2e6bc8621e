import math
import sys

STEP2_WEIGHT = 9396

RAW_MIN = -(1 << 17)
RAW_MAX = (1 << 17) - 1

OFFSET_MIN, OFFSET_MAX = -1024, 1023
GAIN_MIN, GAIN_MAX = -256, 255

TRIM_POINTS = (0.10, 0.90)
FULL_SCALE = 4096


class TrimError(Exception):
    pass


def double_count(decisions):
    running_sum = 0
    count = 0
    for decision in decisions[:31]:
        running_sum += decision
        count += running_sum
    return count


def raw_from_counts(count_step1, count_step2, step2_weight=STEP2_WEIGHT):
    numerator = 5 * ((count_step1 << 20) + count_step2 * step2_weight) + 31744
    return min(max(32768 + numerator // 63488, RAW_MIN), RAW_MAX)


def code(raw, trim_offset, trim_gain):
    scaled = (raw - 32768 - 4 * trim_offset) * (2048 + trim_gain)
    return min(max(2048 + ((scaled + 16384) >> 15), 0), 4095)


def round_half_up(value):
    return math.floor(value + 0.5)


def read_readings(path):
    try:
        with open(path, "rb") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error.strerror}")

    readings = {}
    for number, raw_line in enumerate(lines, 1):
        try:
            text = raw_line.decode("ascii").strip()
        except UnicodeDecodeError:
            text = None
        if text is None or not text.replace("\t", " ").isprintable():
            raise TrimError(f"{path}:{number}: not a line of text, so the file is not a readings file")
        if not text or text.startswith("#"):
            continue

        fields = text.split()
        try:
            if len(fields) != 2:
                raise ValueError
            fraction, reading = (float(field) for field in fields)
            if not (math.isfinite(fraction) and math.isfinite(reading)):
                raise ValueError
        except ValueError:
            raise TrimError(f"{path}:{number}: expected an input fraction and an averaged code, got '{text}'")

        point = next((point for point in TRIM_POINTS if abs(fraction - point) < 1e-9), None)
        if point is None:
            raise TrimError(f"{path}:{number}: input {fields[0]} is not a trim point (0.10 or 0.90)")
        if point in readings:
            raise TrimError(f"{path}:{number}: input {point:.2f} is given twice")
        if not 0 < reading < 4095:
            raise TrimError(f"{path}:{number}: averaged code {fields[1]} is not inside 0 to 4095")
        readings[point] = reading

    for point in TRIM_POINTS:
        if point not in readings:
            raise TrimError(f"{path}: input {point:.2f} is missing")
    return readings


def solve(readings):
    low, high = TRIM_POINTS
    ideal = {point: FULL_SCALE * point for point in TRIM_POINTS}
    if readings[high] == readings[low]:
        raise TrimError("the averaged codes at 0.10 and 0.90 are equal")

    slope = (ideal[high] - ideal[low]) / (readings[high] - readings[low])
    trim_gain = round_half_up(2048 * (slope - 1))
    if not GAIN_MIN <= trim_gain <= GAIN_MAX:
        raise TrimError(f"trim_gain {trim_gain} is outside {GAIN_MIN} to {GAIN_MAX}")

    factor = 1 + trim_gain / 2048
    shift = sum(readings[point] - 2048 - (ideal[point] - 2048) / factor for point in TRIM_POINTS) / 2
    trim_offset = round_half_up(4 * shift)
    if not OFFSET_MIN <= trim_offset <= OFFSET_MAX:
        raise TrimError(f"trim_offset {trim_offset} is outside {OFFSET_MIN} to {OFFSET_MAX}")

    # the sequencer's own arithmetic must land each reading on its ideal code
    for point in TRIM_POINTS:
        trimmed = code(round_half_up(16 * readings[point]), trim_offset, trim_gain)
        if abs(trimmed - ideal[point]) > 1:
            raise TrimError(f"the words map the reading at {point:.2f} to code {trimmed}, not {ideal[point]:.1f}")

    return trim_offset, trim_gain


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m asadel.trim FILE", file=sys.stderr)
        return 2
    try:
        trim_offset, trim_gain = solve(read_readings(argv[0]))
    except TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"trim_offset = {trim_offset}")
    print(f"trim_gain = {trim_gain}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
