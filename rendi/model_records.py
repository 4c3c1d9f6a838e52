# ---------------------------------------------------------------------------
# model_records.py  model runs too long for CI
# ---------------------------------------------------------------------------

import math
import re
import sys

import numpy as np

from rendi import model_bench as bench
from rendi.measure import MeasureError

# Residual against temperature, trim set at 27 C
RECORD_TEMPS = (0, 10, 20, 27, 40, 50, 60, 70)

# Residual over the dark-current range at the code found at 10 nA: the model at
# log-spaced points and the nominal current, the core's DC currents at each run
RANGE_LOW = 1e-9
RANGE_HIGH = 300e-9
RANGE_POINTS = 16
NOMINAL_DARK = 10e-9
CORE_RUNS = (1e-9, 2e-9, 5e-9, 10e-9, 20e-9, 50e-9, 100e-9, 200e-9, 300e-9)
TRANSISTOR_POINTS = (1e-9, 10e-9, 300e-9)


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


# ---------------------------------------------------------------------------
# Dark-current range
# ---------------------------------------------------------------------------

def range_points():
    ratio = RANGE_HIGH / RANGE_LOW
    inner = [RANGE_LOW * ratio ** (step / (RANGE_POINTS - 1)) for step in range(1, RANGE_POINTS - 1)]
    return sorted([RANGE_LOW, *inner, RANGE_HIGH, NOMINAL_DARK])


def interpolate(currents, values, at):
    """Value at `at`, linear in log current between runs at `currents`, never beyond them."""
    if len(currents) < 2 or len(currents) != len(values):
        raise MeasureError(f"{len(currents)} runs and {len(values)} values to interpolate")
    if any(later <= earlier for earlier, later in zip(currents, currents[1:])):
        raise MeasureError("the runs' currents must rise")
    if not currents[0] * (1 - 1e-9) <= at <= currents[-1] * (1 + 1e-9):
        raise MeasureError(f"{at * 1e9:.3g} nA lies outside the runs, {currents[0] * 1e9:.3g} to "
                           f"{currents[-1] * 1e9:.3g} nA")
    return float(np.interp(math.log(at), [math.log(current) for current in currents], values))


def transistor_residual(run, code):
    """Residual of `code` from the DC currents on DET, share of the dark current left with SUBEN low."""
    raw = run["dark"] - run["off"]
    if raw <= 0:
        raise MeasureError(f"no dark current left on DET with SUBEN low ({raw:.3g} A)")
    return 100.0 * (run["dark"] - run["codes"][code]) / raw


def range_currents(runs, code, dark):
    """DET currents and the mirror error of `code` at dark current `dark`, from core runs at `runs`."""
    currents = sorted(runs)
    entries = [runs[current] for current in currents]

    def at(values):
        return interpolate(currents, values, dark)

    i_dark = dark * at([entry["dark"] / current for current, entry in zip(currents, entries)])
    i_blind = i_dark * at([entry["blind"] / entry["dark"] for entry in entries])
    i_off = at([entry["off"] for entry in entries])
    error = at([bench.mirror_errors(entry)[code] for entry in entries])
    return {"dark": i_dark, "blind": i_blind, "off": i_off}, error


def dark_range():
    """Residual from 1 to 300 nA of dark current at the code that the search finds at 10 nA."""
    folder, corner, vdd, corner_temp = bench.corner_settings()
    parameters, frames_at, core = bench.block_parameters(folder, corner, vdd, (corner_temp,), bench.NOMINAL)
    code, residual = bench.search_code(parameters[corner_temp])
    print(f"search at 10 nA: code {code}, residual {residual:.4f}%")
    nominal_errors = bench.mirror_errors(core[bench.NOMINAL][corner_temp])

    # Core runs at the found code
    runs = {}
    for current in CORE_RUNS:
        name = f"core_{current * 1e9:g}na"
        found = bench.core_currents(folder, vdd, bench.NOMINAL, {corner_temp: (code,)}, name, current)
        runs[current] = found[corner_temp]
        print(f"core at {current * 1e9:g} nA: dark {runs[current]['dark'] * 1e9:.4f} nA, "
              f"blind {runs[current]['blind'] * 1e9:.4f} nA, off {runs[current]['off'] * 1e12:.3f} pA, "
              f"error at {code} {bench.mirror_errors(runs[current])[code] * 100:+.4f}%, "
              f"residual {transistor_residual(runs[current], code):+.4f}%")

    # Model at each point, the found code's error taken from the runs
    model = {}
    for index, dark in enumerate(range_points()):
        currents, error = range_currents(runs, code, dark)
        errors = dict(nominal_errors)
        errors[code] = error
        path = folder / f"range_{index}.params"
        title = (f"{corner} at {corner_temp} C, {dark * 1e9:.4g} nA of dark current: DET currents and "
                 f"mirror_error_{code} from the core runs at 1 to 300 nA, the rest from the 10 nA block runs")
        bench.write_parameters(path, title, frames_at[corner_temp], currents, errors)
        model[dark] = bench.model_residual(path, code)

    # The same model with the found code's error held at its 10 nA value
    for dark in (RANGE_LOW, RANGE_HIGH):
        currents, _ = range_currents(runs, code, dark)
        path = folder / f"range_fixed_{dark * 1e9:g}.params"
        title = f"{corner} at {corner_temp} C, {dark * 1e9:g} nA of dark current, every mirror error at 10 nA"
        bench.write_parameters(path, title, frames_at[corner_temp], currents, nominal_errors)
        print(f"{dark * 1e9:g} nA with the mirror error of 10 nA: model {bench.model_residual(path, code):+.4f}%")

    transistors = {dark: transistor_residual(runs[dark], code) for dark in TRANSISTOR_POINTS}
    for dark, value in model.items():
        measured = f"  transistors {transistors[dark]:+.4f}%" if dark in transistors else ""
        print(f"{dark * 1e9:8.3f} nA  model {value:+.4f}%{measured}")
    (folder / "dark_range.csv").write_text("dark_a,model_pct,transistors_pct\n" + "".join(
        f"{dark:.4g},{value:.5f},{transistors[dark]:.5f}\n" if dark in transistors else f"{dark:.4g},{value:.5f},\n"
        for dark, value in model.items()))
    bench.show("trim_code", code)
    bench.show("model_worst_pct", max(abs(value) for value in model.values()))
    for dark in TRANSISTOR_POINTS:
        bench.show(f"transistors_{dark * 1e9:g}na_pct", transistors[dark])
        bench.show(f"model_{dark * 1e9:g}na_pct", model[dark])


if __name__ == "__main__":
    records = {"transfer": transfer, "temperature": temperature, "dark_range": dark_range}
    if len(sys.argv) != 2 or sys.argv[1] not in records:
        print(f"usage: python3 -m rendi.model_records {'|'.join(records)}", file=sys.stderr)
        sys.exit(2)
    try:
        records[sys.argv[1]]()
    except (bench.BenchError, MeasureError, KeyError, OSError) as error:
        print(f"model records: {error}", file=sys.stderr)
        sys.exit(1)
