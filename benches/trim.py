import subprocess
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from asadel import conversion, figures

TRIM_INPUTS = (0.10, 0.90)
CHECK_INPUTS = (0.05, 0.95)
CONDITIONS = ((1.62, -40), (1.62, 105), (1.98, -40), (1.98, 105))

folder = Path(os.environ.get("SIGNOFF_DIR", "build/trim"))

# trim at 1.8 V and 27 C with zero words, as the tester does
readings = conversion.run_many(folder, [dict(name=f"trim_{round(f * 100)}", fractions=[f], vdd=1.8, temp=27) for f in TRIM_INPUTS])
readings_file = folder / "readings.txt"
readings_file.write_text("".join(f"{r['fraction']:.2f} {r['code']}\n" for r in readings))
done = subprocess.run([sys.executable, "-m", "asadel.trim", str(readings_file)], capture_output=True, text=True,
                      env=os.environ | {"PYTHONPATH": str(ROOT / "python")})
if done.returncode != 0:
    sys.exit(f"trim procedure failed: {done.stdout}{done.stderr}")
words = dict(line.replace(" ", "").split("=") for line in done.stdout.splitlines() if "=" in line)
trim_offset, trim_gain = int(words["trim_offset"]), int(words["trim_gain"])
for reading in readings:
    print(f"trim_code_{round(reading['fraction'] * 100)} = {reading['code']}")
print(f"trim_offset = {trim_offset}")
print(f"trim_gain = {trim_gain}")

# then the accuracy inputs over supply and temperature
jobs = [dict(name=f"check_{round(f * 100)}_{vdd}V_{temp}C", fractions=[f], trim_offset=trim_offset, trim_gain=trim_gain, vdd=vdd, temp=temp)
        for vdd, temp in CONDITIONS for f in CHECK_INPUTS]
results = conversion.run_many(folder, jobs)
errors = []
for job, result in zip(jobs, results):
    error = figures.error_pct(result["fraction"], result["code"])
    errors.append(error)
    label = f"{round(job['fractions'][0] * 100)}pct_{str(job['vdd']).replace('.', 'v')}_{'m' if job['temp'] < 0 else ''}{abs(job['temp'])}c"
    print(f"error_{label} = {error:.4f}")
print(f"error_pct = {abs(figures.worst(errors)):.4f}")
