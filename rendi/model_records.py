# ---------------------------------------------------------------------------
# model_records.py  model runs too long for CI: transfer and temperature
# ---------------------------------------------------------------------------

import re
import sys

from rendi import model_bench as bench
from rendi.measure import MeasureError

# Residual against temperature, trim set at 27 C
RECORD_TEMPS = (0, 10, 20, 27, 40, 50, 60, 70)


def transfer():
    """Residual and 50 us dark-frame output of every code at the corner."""
    folder, corner, vdd, corner_temp = bench.corner_settings()
    parameters, _, _ = bench.block_parameters(folder, corner, vdd, (corner_temp,), bench.NOMINAL)
    text = bench.run_model(f"+params={parameters[corner_temp]}", "+transfer")
    rows = [tuple(float(value) for value in match.groups())
            for match in re.finditer(r"^transfer (\d+) (\S+) (\S+)$", text, re.M)]
    if [int(row[0]) for row in rows] != list(bench.CODES):
        raise MeasureError(f"the model printed {len(rows)} of 64 codes")
    (folder / "transfer.csv").write_text("code,residual_pct,dark_output_v\n" + "".join(
        f"{int(code)},{residual:.5f},{output:.7f}\n" for code, residual, output in rows))
    steps = [rows[code][1] - rows[code + 1][1] for code in range(63)]
    best = min(rows, key=lambda row: abs(row[1]))
    print(f"best code {int(best[0])}: residual {best[1]:.4f}%")
    bench.show("best_code", best[0])
    bench.show("best_residual_pct", abs(best[1]))
    bench.show("step_min_pct", min(steps))
    bench.show("step_max_pct", max(steps))


def temperature():
    """Residual from 0 to 70 C of the code searched at 27 C, detectors at 10 nA."""
    folder, corner, vdd, _ = bench.corner_settings()
    parameters, _, _ = bench.block_parameters(folder, corner, vdd, RECORD_TEMPS, bench.NOMINAL)
    code, drift = bench.trim_drift(parameters, RECORD_TEMPS)
    (folder / "temperature.csv").write_text("temp_c,residual_pct\n" + "".join(
        f"{temp},{value:.5f}\n" for temp, value in drift.items()))
    bench.show("trim_code", code)
    bench.show("drift_pct", max(abs(value) for value in drift.values()))


if __name__ == "__main__":
    records = {"transfer": transfer, "temperature": temperature}
    if len(sys.argv) != 2 or sys.argv[1] not in records:
        print(f"usage: python3 -m rendi.model_records {'|'.join(records)}", file=sys.stderr)
        sys.exit(2)
    try:
        records[sys.argv[1]]()
    except (bench.BenchError, MeasureError, KeyError, OSError) as error:
        print(f"model records: {error}", file=sys.stderr)
        sys.exit(1)
