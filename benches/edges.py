import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from asadel import conversion

VOLTS = (0.5, 1.3, 1.32)
RECORD = Path(__file__).resolve().parents[1] / "doc" / "records" / "edges.txt"

corner = os.environ.get("SIGNOFF_CORNER", "")
folder = Path(os.environ.get("SIGNOFF_DIR", "build/edges"))

fractions = [(volts - conversion.INPUT_LOW) / (conversion.INPUT_HIGH - conversion.INPUT_LOW) for volts in VOLTS]
results = conversion.run_many(folder, [dict(name=f"input_{round(v * 1000)}mv", fractions=[f]) for v, f in zip(VOLTS, fractions)])

lines = [] if not RECORD.exists() else [line for line in RECORD.read_text().splitlines() if not line.startswith(f"{corner} ")]
if not lines:
    lines = ["# make edges: the first integrator extracted from its layout, the other blocks as schematics, and the sequencer RTL through d_cosim, written by benches/edges.py",
             "# corner input_mv code raw_code (the untrimmed code before the clamp)"]
for volts, result in zip(VOLTS, results):
    print(f"code_{round(volts * 1000)}mv = {result['code']}")
    lines.append(f"{corner} {round(volts * 1000)} {result['code']} {result['raw']}")
RECORD.parent.mkdir(parents=True, exist_ok=True)
RECORD.write_text("\n".join(lines) + "\n")

clamped = results[2]["code"] == 4095 and results[2]["raw"] >= results[1]["raw"]
print(f"clamp_1320mv = {int(clamped)}")
