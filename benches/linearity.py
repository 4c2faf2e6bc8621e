import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from asadel import conversion, figures

STEPS = range(5, 96)
CHAINS = 8

corner = os.environ.get("SIGNOFF_CORNER", "")
if corner != "tt":
    sys.exit(f"the sweep is recorded at tt, not at '{corner}'; run it with make linearity")
folder = Path(os.environ.get("SIGNOFF_DIR", "build/linearity"))

# interleaved chains, so that neighbouring inputs never follow each other
fractions = [step / 100 for step in STEPS]
jobs = [dict(name=f"chain_{chain}", fractions=fractions[chain::CHAINS]) for chain in range(CHAINS)]
results = conversion.run_many(folder, jobs, workers=CHAINS)
codes = sorted((result["fraction"], result["code"]) for result in results)
errors = figures.end_line_errors(codes)
worst = figures.sweep_worst(codes)

lines = ["# make linearity: schematic at tt (1.8 V, 27 C) with the sequencer RTL through d_cosim",
         f"# {len(codes)} inputs in {CHAINS} chains of back-to-back frames, written by benches/linearity.py",
         "# fraction code error_lsb (from the line through the codes at 0.05 and 0.95)"]
lines += [f"{fraction:.4f} {code} {errors[fraction]:.2f}" for fraction, code in codes]
figures.SWEEP_RECORD.parent.mkdir(parents=True, exist_ok=True)
figures.SWEEP_RECORD.write_text("\n".join(lines) + "\n")

print(f"worst_input_pct = {100 * worst:.2f}")
print(f"worst_error_lsb = {errors[worst]:.2f}")
