# ---------------------------------------------------------------------------
# model_bench.py  model parameters, model against transistors, trim drift
# ---------------------------------------------------------------------------

import os
import random
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from rendi import measure
from rendi.measure import MeasureError, need

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CELLS = ROOT / "cells"
MODEL_TB = ROOT / "build" / "model" / "rendi_model_tb.vvp"

# Temperatures of the block runs: the trim is set at 27 C, the drift read at 0 and 70 C
TRIM_TEMP = 27
DRIFT_TEMPS = (0, 70)
TEMPS = (0, 27, 70)

# Detectors: law 1 doubles the dark current every 9 C about its 10 nA at 27 C,
# law 0 holds 10 nA at every temperature
LAW_REFERENCE = 27
ON_LAW = 1
NOMINAL = 0

# Frames as the logic runs them: RST 2 us with SMR in its last 1 us, INT 1 us,
# open 1 us, SMP 1 us. A frame's read-out stands on both lines from SMP's fall
# until the next SMR, so it is read 0.9 us after SMP falls.
FRAME_PERIOD = 5e-6
RESET_TIME = 2e-6
RESET_SAMPLE_TIME = 1e-6
INTEGRATION_TIME = 1e-6
HOLD_READ = 0.9e-6
HOLD_FIRST = 0.3e-6
LIGHT_DELAY = 0.3e-6
EDGE = 1e-9

# Calibration frames: the gain from the held values of the 0 and 100 nA frames
# that follow a frame at the other current
CALIBRATION_CURRENTS = (0.0, 100e-9, 0.0, 100e-9)
GAIN_FRAMES = (2, 3)

# Sweep at code 43, shuffled with a fixed seed, after two dark frames. The
# transistor channel runs on PWL controls with the logic's frame timing.
SWEEP_CODE = 43
SWEEP_CURRENTS = tuple(step * 10e-9 for step in range(11))
SWEEP_SEED = 7
WARMUP_FRAMES = 2

STANDARD_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__dlygate4sd3_1")
CODES = range(64)
PAIR_UNITS = 168
INPUT_UNITS = 200


class BenchError(Exception):
    """A simulation or a step of the bench failed."""


def show(name, value):
    print(f"{name} = {value:.6g}")


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def standard_cells(path):
    """The few standard cells that the channel's control buffers use, from the kit."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    source = library / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    text = source.read_text()
    found = []
    for cell in STANDARD_CELLS:
        match = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise BenchError(f"{cell} is not in {source}")
        found.append(match.group(0))
    path.write_text("\n\n".join(found) + "\n")


def deck_head(title, folder, channel=True):
    lines = [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {folder / 'standard_cells.spice'}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {BENCHES / 'models.spice'}",
    ]
    if channel:
        lines.append(f".include {CELLS / 'rendi_channel.spice'}")
    return lines


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in points) + ")"


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M | re.I):
        raise BenchError(f"ngspice failed on {deck} (see {log})")
    return result.stdout


def bits(code):
    return [(code >> bit) & 1 for bit in range(6)]


# ---------------------------------------------------------------------------
# Subtraction current at every code
# ---------------------------------------------------------------------------

def core_deck(folder, vdd, law, codes_at, idark=10e-9):
    """Currents on DET with SUBEN low, then at each of `codes_at[temp]` with SUBEN high."""
    lines = deck_head("* RENDI model: subtraction current at every code", folder, channel=False)
    lines += [f".include {BENCHES / 'front_end.spice'}", f".include {BENCHES / 'model_core.spice'}",
              f".param idark={idark:.6g} law={law}", ""]

    # Every operating point of this deck fails plain Newton and ends in gmin
    # stepping, so each one starts there.
    lines += [".control", "set numdgt=10", "option noopiter"]
    for temp, codes in codes_at.items():
        lines += [f"option temp={temp}", "alter vsub dc=0"]
        lines += [f"alter vt{bit} dc=0" for bit in range(6)]
        lines += ["op", f"echo \"temp {temp} off\"", "let core = -i(vdet)", "let blind = -i(vdcb)",
                  "let dark = -i(vdcd)", "print core blind dark", f"alter vsub dc={vdd}"]
        for code in codes:
            lines += [f"alter vt{bit} dc={vdd * level}" for bit, level in enumerate(bits(code))]
            lines += ["op", f"echo \"temp {temp} code {code}\"", "let core = -i(vdet)", "print core"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def current_value(line):
    """The number of an ngspice `name = value` line."""
    try:
        value = float(line.split("=", 1)[1])
    except (IndexError, ValueError):
        raise MeasureError(f"unreadable current: {line.strip()}") from None
    if not np.isfinite(value):
        raise MeasureError(f"current is not finite: {line.strip()}")
    return value


def parse_core(text, codes_at):
    """Per temperature: blind, dark and off currents, and the current at each code."""
    found = {}
    key = None
    for line in text.splitlines():
        if match := re.match(r"^temp (-?\d+) (off|code (\d+))$", line.strip()):
            temp = int(match.group(1))
            key = (temp, "off" if match.group(2) == "off" else int(match.group(3)))
            continue
        if match := re.match(r"^(core|blind|dark) = ", line.strip()):
            if key is None:
                raise MeasureError(f"a current comes before any label: {line}")
            temp, which = key
            entry = found.setdefault(temp, {"codes": {}})
            value = current_value(line)
            if which == "off":
                entry[{"core": "off"}.get(match.group(1), match.group(1))] = value
            elif match.group(1) == "core":
                entry["codes"][which] = value
    for temp, codes in codes_at.items():
        entry = found.get(temp)
        if entry is None or not {"off", "blind", "dark"} <= entry.keys() or sorted(entry["codes"]) != sorted(codes):
            raise MeasureError(f"the core run misses currents at {temp} C")
    return found


def mirror_errors(entry):
    """Each code's copy against (168 + code) / 200 of the blind current, the off current removed."""
    errors = {}
    for code, current in entry["codes"].items():
        ideal = entry["blind"] * (PAIR_UNITS + code) / INPUT_UNITS
        errors[code] = (current - entry["off"]) / ideal - 1.0
    return errors


# ---------------------------------------------------------------------------
# Frames with SUBEN low
# ---------------------------------------------------------------------------

def frame_controls(starts, vdd):
    """RST, SMR, INT and SMP of frames whose RST rises at `starts`, RST held from 0 to the first."""
    reset, reset_sample, integrate, sample = [(0, vdd)], [(0, 0)], [(0, vdd)], [(0, 0)]
    for start in starts:
        reset += [(start + RESET_TIME, vdd), (start + RESET_TIME + EDGE, 0),
                  (start + FRAME_PERIOD, 0), (start + FRAME_PERIOD + EDGE, vdd)]
        tracked = start + RESET_TIME - RESET_SAMPLE_TIME
        reset_sample += [(tracked, 0), (tracked + EDGE, vdd), (start + RESET_TIME, vdd), (start + RESET_TIME + EDGE, 0)]
        opened = start + RESET_TIME + INTEGRATION_TIME
        integrate += [(opened, vdd), (opened + EDGE, 0),
                      (start + FRAME_PERIOD, 0), (start + FRAME_PERIOD + EDGE, vdd)]
        sampled = opened + 1e-6
        sample += [(sampled, 0), (sampled + EDGE, vdd),
                   (start + FRAME_PERIOD, vdd), (start + FRAME_PERIOD + EDGE, 0)]
    return reset, reset_sample, integrate, sample


def photocurrent(currents, starts):
    """Each frame's current from LIGHT_DELAY into its RST, with 10 ns edges."""
    points = [(0, currents[0])]
    for start, current in zip(starts[1:], currents[1:]):
        points += [(start + LIGHT_DELAY, points[-1][1]), (start + LIGHT_DELAY + 10e-9, current)]
    return points


def frames_deck(folder, vdd, temp, currents, starts, enabled, name, law=NOMINAL):
    reset, reset_sample, integrate, sample = frame_controls(starts, vdd)
    stop = starts[-1] + FRAME_PERIOD + HOLD_READ + 0.2e-6
    lines = deck_head(f"* RENDI model: channel frames, SUBEN {'high' if enabled else 'low'}", folder)
    lines += [
        f".include {BENCHES / 'model_frames.spice'}",
        f".param law={law}",
        f"Vsub   suben 0 {vdd if enabled else 0}",
        f"Vrst   rst 0 {pwl(reset)}",
        f"Vsmr   smr 0 {pwl(reset_sample)}",
        f"Vint   int 0 {pwl(integrate)}",
        f"Vsmp   smp 0 {pwl(sample)}",
        f"Iphoto vdetcom det {pwl(photocurrent(currents, starts))}",
        "",
        ".control",
        f"option temp={temp}",
        "save v(xchan.cto) v(xchan.hld) v(out) v(outr) v(vref) v(det)",
        f"tran 20n {stop:.9g} 0 50n",
        "let cto = v(xchan.cto)",
        "let hld = v(xchan.hld)",
        "let vout = v(out)",
        "let voutr = v(outr)",
        "let ref = v(vref)",
        "let excursion = v(det) - v(vref)",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata {name}.dat cto hld vout voutr ref excursion",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def frame_readings(time, cto, hld, out, out_reset, ref, starts):
    """Per frame: CTO and VREF at the end of RST, static CTO, held value, both lines and the read-out."""
    readings = []
    for start in starts:
        reset_end = start + RESET_TIME - 20e-9
        static = start + RESET_TIME + INTEGRATION_TIME + 1e-6 - 20e-9
        held = start + FRAME_PERIOD + EDGE
        readings.append({
            "reset": measure.value_at(time, cto, reset_end) - measure.value_at(time, ref, reset_end),
            "vref": measure.value_at(time, ref, reset_end),
            "cto": measure.value_at(time, cto, static),
            "hld_first": measure.value_at(time, hld, held + HOLD_FIRST),
            "hld_read": measure.value_at(time, hld, held + HOLD_READ),
            "out": measure.value_at(time, out, held + HOLD_READ),
            "out_reset": measure.value_at(time, out_reset, held + HOLD_READ),
            "readout": measure.value_at(time, out, held + HOLD_READ) - measure.value_at(time, out_reset, held + HOLD_READ),
        })
    return readings


def excursion_peak(time, excursion, starts):
    """Largest |DET - VREF| while INT is open, from 50 ns after it opens to the next RST."""
    peaks = []
    for start in starts:
        opened = start + RESET_TIME + INTEGRATION_TIME + 50e-9
        chosen = (time >= opened) & (time <= start + FRAME_PERIOD)
        if np.count_nonzero(chosen) < 2:
            raise MeasureError(f"fewer than 2 points while INT is open in the frame at {start * 1e6:.1f} us")
        peaks.append(float(np.max(np.abs(excursion[chosen]))))
    return max(peaks)


def frame_parameters(readings, currents, dark, off):
    """Gain, offsets, pedestal, buffer and droop from two frames at two photocurrents."""
    low, high = (readings[frame] for frame in GAIN_FRAMES)
    low_current, high_current = (currents[frame] for frame in GAIN_FRAMES)
    if high_current <= low_current:
        raise MeasureError("the second gain frame must carry the larger photocurrent")
    gain = (low["cto"] - high["cto"]) / ((high_current - low_current) * INTEGRATION_TIME)
    if gain <= 0:
        raise MeasureError(f"the held CTO does not fall with photocurrent (gain {gain:.3g} V/C)")

    vref = low["vref"]
    v_reset = (low["reset"] + high["reset"]) / 2
    charge = (low_current + dark - off) * INTEGRATION_TIME
    v_inject = low["cto"] - vref - v_reset + gain * charge

    droop = np.mean([(entry["hld_read"] - entry["hld_first"]) / (HOLD_READ - HOLD_FIRST) for entry in (low, high)])
    sampled = [entry["hld_first"] - droop * HOLD_FIRST for entry in (low, high)]
    pedestal = [held - entry["cto"] for held, entry in zip(sampled, (low, high))]
    ped_slope = (pedestal[1] - pedestal[0]) / (low["cto"] - high["cto"])
    ped0 = pedestal[0] - ped_slope * (vref - low["cto"])

    offset = [entry["out"] - entry["hld_read"] for entry in (low, high)]
    buf_slope = (offset[1] - offset[0]) / (low["hld_read"] - high["hld_read"])
    buf0 = offset[0] - buf_slope * (vref - low["hld_read"])

    # The reset-level line, a level and a slope in the current through the reset switch
    through = [current + dark - off for current in (low_current, high_current)]
    r_slope = (high["out_reset"] - low["out_reset"]) / (through[1] - through[0])
    r_offset = low["out_reset"] - vref - v_reset - r_slope * through[0]
    return {
        "vref": vref, "v_reset": v_reset, "v_inject": v_inject, "gain": gain,
        "ped0": ped0, "ped_slope": ped_slope, "buf0": buf0, "buf_slope": buf_slope, "droop": float(droop),
        "r_offset": r_offset, "r_slope": r_slope,
    }


# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------

def write_parameters(path, title, frames, currents, errors):
    """A parameter file of the model: frame parameters, DET currents and every code's mirror error."""
    if sorted(errors) != list(CODES):
        raise MeasureError(f"{path.name} would hold {len(errors)} of 64 mirror errors")
    lines = [f"# {title}"]
    values = dict(frames)
    values.update({"i_dark": currents["dark"], "i_blind": currents["blind"], "i_off": currents["off"],
                   "cmp_offset": 0.0})
    for name in ("vref", "v_reset", "v_inject", "gain", "i_dark", "i_blind", "i_off", "ped0", "ped_slope",
                 "buf0", "buf_slope", "droop", "r_offset", "r_slope", "cmp_offset"):
        lines.append(f"{name:<16} {values[name]:.10g}")
    for code, error in sorted(errors.items()):
        lines.append(f"mirror_error_{code:<3} {error:.10g}")
    path.write_text("\n".join(lines) + "\n")


def block_title(corner, temp, law):
    detectors = "on their temperature law" if law == ON_LAW else "at 10 nA"
    return f"{corner} at {temp} C, detectors {detectors}, from the model bench's block runs"


def run_model(*arguments):
    if not MODEL_TB.exists():
        raise BenchError(f"{MODEL_TB} is not built")
    result = subprocess.run(["vvp", "-n", str(MODEL_TB), *arguments], capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError("the model run failed:\n" + result.stdout + result.stderr)
    return result.stdout


def model_held(text, count):
    """Held output of each sweep frame and the time each frame's current is set."""
    held, starts = {}, {}
    for line in text.splitlines():
        if match := re.match(r"^held (\d+) (\S+)$", line):
            held[int(match.group(1))] = float(match.group(2))
        elif match := re.match(r"^frame (\d+) start (\S+) us current", line):
            starts[int(match.group(1))] = float(match.group(2)) * 1e-6
    if sorted(held) != list(range(count)) or sorted(starts) != list(range(count)):
        raise MeasureError(f"the model printed {len(held)} held values and {len(starts)} frame starts of {count}")
    return [held[frame] for frame in range(count)], [starts[frame] for frame in range(count)]


def model_figure(text, name):
    match = re.search(rf"^{name} = (\S+)$", text, re.M)
    if not match:
        raise MeasureError(f"the model printed no {name}")
    return float(match.group(1))


def search_code(path):
    """Code that the logic's search finds in the model, and its residual."""
    text = run_model(f"+params={path}", "+search")
    return int(model_figure(text, "code")), model_figure(text, "residual_pct")


def model_residual(path, code):
    return model_figure(run_model(f"+params={path}", "+residual", f"+code={code}"), "residual_pct")


# ---------------------------------------------------------------------------
# Transistor sweep
# ---------------------------------------------------------------------------

def sweep_currents():
    order = list(SWEEP_CURRENTS)
    random.Random(SWEEP_SEED).shuffle(order)
    return [0.0] * WARMUP_FRAMES + order


def sweep_starts(model_starts):
    """RST rise of each model frame: SMP falls as RST rises, the current follows LIGHT_DELAY later."""
    later = [start - LIGHT_DELAY for start in model_starts[1:]]
    return [later[0] - FRAME_PERIOD] + later


def agreement(model, transistors, skip):
    """Worst |model - transistors| over the frames after the warm-up."""
    if len(model) != len(transistors):
        raise MeasureError(f"{len(model)} model frames against {len(transistors)} transistor frames")
    if len(model) <= skip:
        raise MeasureError("no frame after the warm-up")
    return max(abs(a - b) for a, b in zip(model[skip:], transistors[skip:]))


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def corner_settings():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner_temp = round(float(os.environ["SIGNOFF_TEMP"]))
    standard_cells(folder / "standard_cells.spice")
    return folder, corner, vdd, corner_temp


def frame_law(temp, law):
    """Law of the detectors in the calibration frames at `temp`.

    The frames hold 100 nA on the nominal 10 nA of dark current for 1 us. On the
    law the detector carries 274 nA at 70 C, which would clip them, so above 27 C
    they run at 10 nA. Gain, offsets, pedestal, buffer and droop are the channel's
    own. Frames with SUBEN high stay in range too, but the detector's shunt on the
    law then takes 0.2% of the photocurrent off their gain.
    """
    return law if temp <= LAW_REFERENCE else NOMINAL


def core_currents(folder, vdd, law, codes_at, name, idark=10e-9):
    return parse_core(run_ngspice(folder, name, core_deck(folder, vdd, law, codes_at, idark)), codes_at)


def block_parameters(folder, corner, vdd, temps, law, nominal_temps=()):
    """Run the core and the frames at each temperature and write the model's parameter files.

    With the detectors on the law, the core also runs at 10 nA where the frames do,
    and at every code at each of `nominal_temps`. Returns the parameter files, the
    frame parameters and the core currents of each law.
    """
    core = {law: core_currents(folder, vdd, law, {temp: CODES for temp in temps}, "core")}
    nominal_at = {temp: () for temp in temps if frame_law(temp, law) != law}
    nominal_at.update({temp: CODES for temp in nominal_temps})
    if law != NOMINAL and nominal_at:
        core[NOMINAL] = core_currents(folder, vdd, NOMINAL, nominal_at, "core_nominal")

    parameters, frames_at = {}, {}
    starts = [FRAME_PERIOD * frame for frame in range(len(CALIBRATION_CURRENTS))]
    for temp in temps:
        name = f"frames_{temp}"
        used = frame_law(temp, law)
        run_ngspice(folder, name, frames_deck(folder, vdd, temp, CALIBRATION_CURRENTS, starts, False, name, used))
        data = measure.read_wrdata(folder / f"{name}.dat")
        readings = frame_readings(*need(data, "time", "cto", "hld", "vout", "voutr", "ref"), starts)
        frames = frame_parameters(readings, CALIBRATION_CURRENTS, core[used][temp]["dark"], core[used][temp]["off"])
        frames_at[temp] = frames
        parameters[temp] = folder / f"model_{temp}.params"
        currents = core[law][temp]
        write_parameters(parameters[temp], block_title(corner, temp, law), frames, currents, mirror_errors(currents))
        print(f"{temp} C: dark {currents['dark'] * 1e9:.4f} nA, blind {currents['blind'] * 1e9:.4f} nA, "
              f"off {currents['off'] * 1e12:.2f} pA, error at {SWEEP_CODE} "
              f"{mirror_errors(currents)[SWEEP_CODE] * 100:.4f}%; frames at "
              f"{core[used][temp]['dark'] * 1e9:.2f} nA: gain {frames['gain'] * 1e-12:.4f} mV/fC, "
              f"reset {frames['v_reset'] * 1e3:.3f} mV, inject {frames['v_inject'] * 1e3:.3f} mV, "
              f"pedestal {frames['ped0'] * 1e3:.3f} mV, buffer {frames['buf0'] * 1e3:.3f} mV")
    return parameters, frames_at, core


def nominal_parameters(folder, corner, temp, parameters, frames_at, core):
    """Parameter file at `temp` with the detectors at 10 nA, for the sweep.

    At the law's reference temperature both laws are the same circuit.
    """
    if temp == LAW_REFERENCE:
        return parameters[temp]
    currents = core[NOMINAL][temp]
    path = folder / "model_nominal.params"
    write_parameters(path, block_title(corner, temp, NOMINAL), frames_at[temp], currents, mirror_errors(currents))
    print(f"{temp} C at 10 nA: dark {currents['dark'] * 1e9:.4f} nA, blind {currents['blind'] * 1e9:.4f} nA, "
          f"off {currents['off'] * 1e12:.2f} pA, error at {SWEEP_CODE} {mirror_errors(currents)[SWEEP_CODE] * 100:.4f}%")
    return path


def trim_drift(parameters, temps):
    """Code searched in the model at TRIM_TEMP, and its residual at each of `temps`."""
    code, residual = search_code(parameters[TRIM_TEMP])
    print(f"trim at {TRIM_TEMP} C: code {code}, residual {residual:.4f}%")
    drift = {}
    for temp in temps:
        drift[temp] = model_residual(parameters[temp], code)
        print(f"code {code} at {temp} C: residual {drift[temp]:.4f}%")
    return code, drift


def main():
    folder, corner, vdd, corner_temp = corner_settings()
    if corner_temp not in TEMPS:
        raise BenchError(f"the corner's {corner_temp} C is not among the block runs' {TEMPS}")
    nominal_temps = () if corner_temp == LAW_REFERENCE else (corner_temp,)
    parameters, frames_at, core = block_parameters(folder, corner, vdd, TEMPS, ON_LAW, nominal_temps)

    # Model against transistors at the corner's temperature, detectors at 10 nA
    nominal = nominal_parameters(folder, corner, corner_temp, parameters, frames_at, core)
    currents = sweep_currents()
    (folder / "sweep.txt").write_text("".join(f"{current:.6g}\n" for current in currents))
    text = run_model(f"+params={nominal}", f"+sweep={folder / 'sweep.txt'}", f"+code={SWEEP_CODE}")
    model, model_starts = model_held(text, len(currents))
    starts = sweep_starts(model_starts)
    run_ngspice(folder, "sweep", frames_deck(folder, vdd, corner_temp, currents, starts, True, "sweep"))
    data = measure.read_wrdata(folder / "sweep.dat")
    readings = frame_readings(*need(data, "time", "cto", "hld", "vout", "voutr", "ref"), starts)
    transistors = [entry["readout"] for entry in readings]
    excursion = excursion_peak(*need(data, "time", "excursion"), starts)
    for frame, (current, a, b) in enumerate(zip(currents, model, transistors)):
        print(f"frame {frame}: {current * 1e9:5.1f} nA  model {a:.5f} V  transistors {b:.5f} V  "
              f"difference {(a - b) * 1e3:+.3f} mV")
    show("agree_mv", agreement(model, transistors, WARMUP_FRAMES) * 1e3)
    show("gain_mv_per_fc", frames_at[corner_temp]["gain"] * 1e-12)
    show("pedestal_mv", frames_at[corner_temp]["ped0"] * 1e3)
    show("det_open_mv", excursion * 1e3)
    (folder / "sweep.csv").write_text("frame,photocurrent_a,model_v,transistors_v\n" + "".join(
        f"{frame},{current:.4g},{a:.7f},{b:.7f}\n"
        for frame, (current, a, b) in enumerate(zip(currents, model, transistors))))

    # Trim set at 27 C, residual at 0 and 70 C on the law
    code, drift = trim_drift(parameters, DRIFT_TEMPS)
    show("trim_code", code)
    show("trim_temp_pct", max(abs(value) for value in drift.values()))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, KeyError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
