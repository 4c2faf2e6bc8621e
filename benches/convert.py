import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from asadel import conversion, figures

OUTER = (0.05, 0.95)
INNER = (0.4525, 0.5475)

# the input farthest from the end line in make sim on the first circuit at tt
WORST = 0.25

sample = os.environ.get("SIGNOFF_SEED", "")
folder = Path(os.environ.get("SIGNOFF_DIR", "build/convert"))

# mismatch samples convert the outer inputs alone, which is all their rows need
if sample:
    jobs = [dict(name=f"input_{round(f * 10000)}", fractions=[f]) for f in OUTER]
else:
    jobs = [dict(name="outer", fractions=[0.05, 0.95, 0.05]),
            dict(name="inner", fractions=list(INNER)),
            dict(name="worst", fractions=[WORST])]

results = conversion.run_many(folder, jobs)
first = [result for result in results if result["name"] != "outer" or result["frame"] < 2]
codes = [(result["fraction"], result["code"]) for result in first]

for result in first:
    print(f"code_{round(result['fraction'] * 10000)} = {result['code']}")
print(f"offset_mv = {figures.offset_mv(codes):.3f}")
print(f"gain_error_pct = {figures.gain_error_pct(codes):.4f}")
if not sample:
    again = next(result for result in results if result["name"] == "outer" and result["frame"] == 2)
    print(f"code_500_after_9500 = {again['code']}")
    print(f"frames_lsb = {again['code'] - dict(codes)[0.05]}")
    print(f"linearity_lsb = {figures.linearity_lsb(codes, inner=(*INNER, WORST)):.3f}")
print(f"supply_ua = {sum(result['supply_ua'] for result in results) / len(results):.2f}")
