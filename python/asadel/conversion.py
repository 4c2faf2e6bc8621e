import concurrent.futures
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "conversion.sp"
LIBRARY = ROOT / "build" / "cosim" / "asadel_cosim.so"
KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIBRARY = KIT_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"

LEAF_CELLS = ("asadel_bias", "asadel_clkgen", "asadel_integ1", "asadel_integ2", "asadel_hold", "asadel_adder", "asadel_comparator")

INPUT_LOW, INPUT_HIGH = 0.5, 1.3
FULL_SCALE = 4096
CODE_BITS = 12
RAW_BITS = 14

MEASURED = ("valid_before", "valid_during", "supply_current",
            *(f"code{bit}" for bit in range(CODE_BITS)), *(f"raw{bit}" for bit in range(RAW_BITS)))

VALUE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", re.M)


class ConversionError(Exception):
    pass


def input_volts(fraction):
    return INPUT_LOW + (INPUT_HIGH - INPUT_LOW) * fraction


def ideal_code(fraction):
    return FULL_SCALE * fraction


def word_bits(value, width):
    if not -(1 << (width - 1)) <= value < (1 << (width - 1)):
        raise ConversionError(f"trim word {value} does not fit {width} bits")
    unsigned = value & ((1 << width) - 1)
    return [(unsigned >> bit) & 1 for bit in range(width)]


def preamble(vdd=None, temp=None):
    """Models and cells from the sign-off run, or the kit's typical corner when run by hand."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        lines = [f".include {header}", f".include {netlist}"]
    else:
        lines = [f".lib {KIT_LIBRARY} tt", ".temp 27", ".param vdd=1.8 vrefp=1.4 vrefn=0.4"]
        lines += [f".include {ROOT / 'spice' / (cell + '.spice')}" for cell in LEAF_CELLS]

    # the trim takes its words at conditions of its own, which must follow the header to win
    if temp is not None:
        lines.append(f".temp {temp}")
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    return lines


FRAME_NS = 10000
INPUT_CHANGE_NS = 9700
INPUT_EDGE_NS = 10


def input_source(fractions):
    """PWL of the input, one level a frame, changed in clock 76 of the frame before."""
    points = [(0, input_volts(fractions[0]))]
    for frame, fraction in enumerate(fractions[1:]):
        change = INPUT_CHANGE_NS + frame * FRAME_NS
        points += [(change, points[-1][1]), (change + INPUT_EDGE_NS, input_volts(fraction))]
    return "vin_source vin_s 0 pwl(" + " ".join(f"{time:g}n {volts:.6f}" for time, volts in points) + ")"


def deck(fractions, trim_offset=0, trim_gain=0, vdd=None, temp=None):
    if not fractions:
        raise ConversionError("a conversion needs at least one input")
    text = TEMPLATE.read_text().replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", str(KIT_ROOT))
    title, body = text.split("\n", 1)

    body, found = re.subn(r"(?m)^vin_source vin_s 0 .*$", input_source(fractions), body)
    if found != 1:
        raise ConversionError(f"{TEMPLATE} has no single vin_source")
    body, found = re.subn(r"(?m)^let frames = 1$", f"let frames = {len(fractions)}", body)
    if found != 1:
        raise ConversionError(f"{TEMPLATE} has no single frame count")

    for name, value, width in (("offset", trim_offset, 11), ("gain", trim_gain, 9)):
        for bit, level in enumerate(word_bits(value, width)):
            body, found = re.subn(rf"(?m)^(a{name}{bit} {name}{bit}_d) low$", rf"\1 {'high' if level else 'low'}", body)
            if found != 1:
                raise ConversionError(f"{TEMPLATE} has no single source for {name} bit {bit}")

    return "\n".join([title, *preamble(vdd, temp), body])


def bits_value(values, prefix, width, vdd, signed):
    total = 0
    for bit in range(width):
        name = f"{prefix}{bit}"
        if name not in values:
            raise ConversionError(f"the run printed no {name}")
        level = values[name] / vdd
        if 0.1 < level < 0.9:
            raise ConversionError(f"{name} is {values[name]:.3f} V, neither low nor high")
        total += (level > 0.5) << bit
    if signed and total >> (width - 1):
        total -= 1 << width
    return total


def parse(log_text, vdd, frames=1):
    """Codes of each frame, from the measures that the deck prints once a frame, in order."""
    printed = {}
    for name, number in VALUE.findall(log_text):
        printed.setdefault(name.lower(), []).append(float(number))
    for name, values in printed.items():
        if name in MEASURED and len(values) != frames:
            raise ConversionError(f"the run printed {name} {len(values)} times for {frames} frames")

    results = []
    for frame in range(frames):
        values = {name: printed[name][frame] for name in MEASURED if name in printed}
        for name in ("valid_before", "valid_during", "supply_current"):
            if name not in values:
                raise ConversionError(f"the run printed no {name}")
        if values["valid_before"] > 0.1 * vdd or values["valid_during"] < 0.9 * vdd:
            raise ConversionError(f"valid is not high in clock 77 alone in frame {frame}, so the frame is not where the bench reads it")
        results.append({
            "code": bits_value(values, "code", CODE_BITS, vdd, signed=False),
            "raw": bits_value(values, "raw", RAW_BITS, vdd, signed=True),
            "supply_ua": -values["supply_current"] * 1e6,
        })
    return results


def run_one(folder, name, fractions, trim_offset=0, trim_gain=0, vdd=None, temp=None):
    """Converts the inputs as back-to-back frames of one transient and returns a result for each."""
    if not LIBRARY.exists():
        raise ConversionError(f"{LIBRARY} is missing; run make cosim")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    path = folder / f"{name}.sp"
    path.write_text(deck(fractions, trim_offset, trim_gain, vdd, temp))
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ConversionError(f"ngspice failed on {path}, see {log}")
    errors = [line for line in done.stdout.splitlines() if re.match(r"(?i)^\s*error", line)]
    if errors:
        raise ConversionError(f"ngspice reported '{errors[0].strip()}' on {path}")
    supply = vdd if vdd is not None else float(os.environ.get("SIGNOFF_VDD", "1.8"))
    results = parse(done.stdout, supply, len(fractions))
    for frame, (fraction, result) in enumerate(zip(fractions, results)):
        result.update(name=name, frame=frame, fraction=fraction)
    return results


def run_many(folder, jobs, workers=None):
    """Runs conversions side by side; jobs are keyword dictionaries for run_one, results come frame by frame in job order."""
    workers = workers or min(len(jobs), int(os.environ.get("ASADEL_JOBS", "4")))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_one, folder, **job) for job in jobs]
        return [result for future in futures for result in future.result()]
