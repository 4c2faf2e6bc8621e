import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from asadel import conversion

INPUTS = (0.05, 0.25, 0.5, 0.75, 0.95)

started = time.time()
results = conversion.run_many("build/sim", [dict(name=f"input_{round(f * 100)}", fractions=[f]) for f in INPUTS])
print(f"{'input':>8}  {'volts':>6}  {'ideal':>7}  {'code':>5}")
for result in results:
    fraction = result["fraction"]
    print(f"{fraction:8.2f}  {conversion.input_volts(fraction):6.3f}  {conversion.ideal_code(fraction):7.1f}  {result['code']:5d}")
print(f"{len(results)} conversions at tt in {time.time() - started:.0f} s")
