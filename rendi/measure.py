# ---------------------------------------------------------------------------
# measure.py  figures of the RENDI benches from simulated waveforms
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# Data files
# ---------------------------------------------------------------------------

def read_wrdata(path, pairs=True):
    """Vectors of an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    A name that appears twice in a row is a complex vector (real, imaginary). With pairs False every
    column is real, and a name written twice (the scale, which "wrdata all" writes again) must hold
    the same values both times.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")

    vectors, column = {}, 0
    while column < len(names):
        name = names[column]
        if not pairs:
            if name in vectors and not np.array_equal(vectors[name], rows[:, column]):
                raise MeasureError(f"{path}: {name} is written twice with different values")
            vectors[name] = rows[:, column]
            column += 1
        elif column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            vectors[name] = rows[:, column]
            column += 1
    return vectors


def need(vectors, *names):
    missing = [name for name in names if name not in vectors]
    if missing:
        raise MeasureError(f"missing vector {', '.join(missing)} (have {', '.join(vectors)})")
    return [vectors[name] for name in names]


def _increasing(time):
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time or frequency is not increasing")


def value_at(time, signal, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s is outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(when, time, signal))


# ---------------------------------------------------------------------------
# Edges and windows
# ---------------------------------------------------------------------------

def edges(time, signal, rising=True, level=None):
    """Times where a control signal crosses its mid level (linear between samples)."""
    _increasing(time)
    if level is None:
        level = 0.5 * (np.min(signal) + np.max(signal))
        if np.max(signal) - np.min(signal) < 0.1:
            return []
    above = signal > level
    found = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        if above[k + 1] != rising:
            continue
        span = signal[k + 1] - signal[k]
        found.append(float(time[k] + (level - signal[k]) / span * (time[k + 1] - time[k])))
    return found


def high_windows(time, signal, level=None):
    """(start, end) of every interval where a control signal is high, whole ones only."""
    starts = edges(time, signal, True, level)
    ends = edges(time, signal, False, level)
    windows = []
    for start in starts:
        later = [end for end in ends if end > start]
        if later:
            windows.append((start, later[0]))
    return windows


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------

def loop_gain(injected, fed_back):
    """T from a voltage injected at the + input and the - input that follows it: v_fb = T/(1+T) v_inj."""
    difference = injected - fed_back
    if np.any(np.abs(difference) == 0):
        raise MeasureError("the fed-back node equals the injected one, so the loop gain is unbounded")
    return fed_back / difference


def phase_margin(frequency, injected, fed_back):
    """Phase margin (deg) and unity-gain frequency (Hz) of the loop."""
    _increasing(frequency)
    gain = loop_gain(np.asarray(injected, complex), np.asarray(fed_back, complex))
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at the lowest frequency, so it never crosses unity from above")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls below unity in the sweep")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * round(phase[0] / 360.0)
    where = (0 - math.log(magnitude[k - 1])) / (math.log(magnitude[k]) - math.log(magnitude[k - 1]))
    log_f = math.log(frequency[k - 1]) + where * (math.log(frequency[k]) - math.log(frequency[k - 1]))
    crossing_phase = phase[k - 1] + where * (phase[k] - phase[k - 1])
    return 180.0 + crossing_phase, math.exp(log_f)


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def settle_time(time, signal, final, tolerance):
    """First time after which the signal stays within tolerance (a fraction) of final."""
    _increasing(time)
    if final == 0:
        raise MeasureError("a relative band around zero is empty")
    outside = np.abs(signal - final) > tolerance * abs(final)
    if outside[-1]:
        raise MeasureError(f"the signal ends {abs(signal[-1] / final - 1) * 100:.3g}% from its final value")
    if not outside.any():
        return float(time[0])
    last = np.nonzero(outside)[0][-1]
    return float(time[last + 1])


def step_response(time, signal, start, end, initial, final, tolerance):
    """Overshoot and opposite dip (% of the step) and settling time (s) of a step at start.

    The overshoot is the largest excursion beyond final in the step's direction, the dip the
    largest one below initial against it, both between start and end.
    """
    _increasing(time)
    step = final - initial
    if step == 0:
        raise MeasureError("the step does not move the settled value")
    chosen = (time >= start) & (time <= end)
    if np.count_nonzero(chosen) < 10:
        raise MeasureError(f"fewer than 10 points between {start:.4g} and {end:.4g} s")
    progress = (signal[chosen] - initial) / step
    overshoot = max(0.0, float(np.max(progress)) - 1.0) * 100.0
    dip = max(0.0, -float(np.min(progress))) * 100.0
    settled = settle_time(time[chosen], signal[chosen], final, tolerance)
    return overshoot, dip, settled - start


# ---------------------------------------------------------------------------
# Sample-and-hold
# ---------------------------------------------------------------------------

def droop(time, sample, held, hold=10e-6, delay=50e-9):
    """|held(t + delay + hold) - held(t + delay)| after the first sampling edge t with room after it."""
    for fall in edges(time, sample, rising=False):
        if fall + delay + hold <= time[-1]:
            return abs(value_at(time, held, fall + delay + hold) - value_at(time, held, fall + delay))
    raise MeasureError(f"no falling edge of the sample signal is followed by {hold * 1e6:g} us of hold")


def difference_pedestals(time, reset, sample, source, held, held_reset, before=10e-9, after=100e-9):
    """(source level, pedestal of the read-out) at every sampling edge.

    The read-out is the signal sample less the reset-level sample, which opens as RST falls. Its
    pedestal is the held difference just after the sampling edge, less the source's fall from just
    before RST fell to just before that edge.
    """
    found = []
    resets = edges(time, reset, rising=False)
    for fall in edges(time, sample, rising=False):
        opened = [edge for edge in resets if edge < fall]
        if not opened or opened[-1] - before < time[0] or fall + after > time[-1]:
            continue
        start = value_at(time, source, opened[-1] - before)
        level = value_at(time, source, fall - before)
        difference = value_at(time, held, fall + after) - value_at(time, held_reset, fall + after)
        found.append((level, difference - (level - start)))
    if len(found) < 3:
        raise MeasureError(f"{len(found)} sampling edges after a reset; a pedestal variation needs at least 3")
    return found


def held_values(time, sample, signal, delay):
    """The signal `delay` after every falling edge of the sample signal that has room after it."""
    values = [value_at(time, signal, fall + delay) for fall in edges(time, sample, rising=False)
              if fall + delay <= time[-1]]
    if not values:
        raise MeasureError(f"no falling edge of the sample signal is followed by {delay * 1e6:g} us")
    return values


def pedestal_variation(found, low=0.45, high=1.15, margin=0.05):
    levels = [level for level, _ in found]
    if min(levels) > low + margin or max(levels) < high - margin:
        raise MeasureError(f"sampled levels {min(levels):.3f} to {max(levels):.3f} V do not span {low} to {high} V")
    values = [pedestal for _, pedestal in found]
    return max(values) - min(values)


# ---------------------------------------------------------------------------
# Integrator
# ---------------------------------------------------------------------------

def slope(time, signal, start, end):
    """Least-squares slope of the signal between two times (V/s)."""
    chosen = (time >= start) & (time <= end)
    if np.count_nonzero(chosen) < 3:
        raise MeasureError(f"fewer than 3 points between {start:.4g} and {end:.4g} s")
    return float(np.polyfit(time[chosen], signal[chosen], 1)[0])


def swing_window(time, output, start, end, swing=0.7):
    """From start, the part of a falling ramp until it has fallen by the swing; it must get there before end."""
    chosen = (time >= start) & (time <= end)
    if np.count_nonzero(chosen) < 10:
        raise MeasureError("fewer than 10 points in the ramp")
    top = value_at(time, output, start)
    below = np.nonzero(chosen & (output <= top - swing))[0]
    if below.size == 0:
        reached = top - float(np.min(output[chosen]))
        raise MeasureError(f"the ramp falls {reached:.3f} V of the {swing:.2f} V swing")
    k = below[0]
    stop = float(time[k - 1] + (top - swing - output[k - 1]) / (output[k] - output[k - 1]) * (time[k] - time[k - 1]))
    if np.count_nonzero((time >= start) & (time <= stop)) < 10:
        raise MeasureError("fewer than 10 points in the swing window")
    return float(start), stop


def nonlinearity(time, output, start, end, swing=0.7):
    """Largest deviation from the best-fit line over the window, as a share of the swing (%), and the slope."""
    chosen = (time >= start) & (time <= end)
    if np.count_nonzero(chosen) < 10:
        raise MeasureError("fewer than 10 points in the linearity window")
    fit = np.polyfit(time[chosen], output[chosen], 1)
    error = output[chosen] - np.polyval(fit, time[chosen])
    return float(np.max(np.abs(error)) / swing * 100.0), float(fit[0])


def span(time, signal, start, end):
    chosen = (time >= start) & (time <= end)
    if np.count_nonzero(chosen) < 2:
        raise MeasureError("fewer than 2 points in the window")
    return float(np.max(signal[chosen]) - np.min(signal[chosen]))


def gain_mv_per_fc(ramp_slope, current):
    """Integrator gain from the ramp's slope (V/s) and the integrated current (A)."""
    if current == 0:
        raise MeasureError("no current was integrated")
    return abs(ramp_slope / current) * 1e3 / 1e15


def residual_pct(dark_slope, raw_slope):
    """Residual dark current as a share of the dark current, calibrated by the raw frame's slope."""
    if raw_slope == 0:
        raise MeasureError("the raw frame does not move, so it calibrates nothing")
    if raw_slope > 0:
        raise MeasureError("the raw frame rises; the dark current must pull CTO down")
    return dark_slope / raw_slope * 100.0


# ---------------------------------------------------------------------------
# Channel frames
# ---------------------------------------------------------------------------

def frames(time, reset, integrate, enable, code):
    """Integration windows of a frame sequence: from RST falling to INT falling.

    Each is a dict with start, end, length, enabled (SUBEN high) and code.
    """
    found = []
    closes = edges(time, integrate, rising=False)
    for start in edges(time, reset, rising=False):
        later = [end for end in closes if end > start]
        if not later:
            continue
        end = later[0]
        middle = 0.5 * (start + end)
        level = 0.5 * (np.min(enable) + np.max(enable)) if np.ptp(enable) > 0.1 else 0.5 * np.max(enable)
        found.append({"start": start, "end": end, "length": end - start,
                      "enabled": value_at(time, enable, middle) > level,
                      "code": int(round(value_at(time, code, middle)))})
    return found


def frame_slope(time, output, frame, settle=1e-6, guard=0.2e-6):
    """Slope of the integrator output inside a frame, clear of the reset and of INT opening."""
    if frame["length"] <= settle + guard:
        raise MeasureError(f"a {frame['length'] * 1e6:.2f} us frame is too short for a slope")
    return slope(time, output, frame["start"] + settle, frame["end"] - guard)


def frame_swing(time, output, frame, nominal, settle=0.2e-6, guard=10e-9):
    """Fall of the integrator output over a frame, brought to a frame of the nominal length.

    The co-simulated logic can move an edge by a few tens of ns. The fall is carried along the
    ramp's own slope over the difference in length, because the ramp starts a fixed time late
    (the load on CTO steps SUM at the start) and a fall scaled by length would scale that too.
    """
    if nominal <= 0:
        raise MeasureError("the nominal frame length must be positive")
    if frame["length"] <= settle + guard:
        raise MeasureError(f"a {frame['length'] * 1e6:.3f} us frame is too short for its ramp's slope")
    fall = value_at(time, output, frame["start"]) - value_at(time, output, frame["end"])
    ramp = slope(time, output, frame["start"] + settle, frame["end"] - guard)
    return fall - ramp * (nominal - frame["length"])


def dark_frames(found, shortest=20e-6):
    dark = [frame for frame in found if frame["enabled"] and frame["length"] >= shortest]
    if len(dark) < 2:
        raise MeasureError(f"{len(dark)} long dark frames with SUBEN high; the search gives at least 2")
    return dark


def raw_frame(found):
    raw = [frame for frame in found if not frame["enabled"]]
    if not raw:
        raise MeasureError("no raw frame (SUBEN low)")
    return raw[0]


# ---------------------------------------------------------------------------
# Sampled frames
# ---------------------------------------------------------------------------

def sampled_frames(time, reset, integrate, sample):
    """Every frame of a run that reaches its sample: RST falling, INT falling, SMP rising, SMP falling.

    Each is a dict of times: start (RST falls), end (INT falls), sample (SMP rises), hold (SMP
    falls), stop (RST rises again, or the run ends) and next (SMP rises again, or the run ends).
    A frame that the run cuts short is left out.
    """
    starts = edges(time, reset, rising=False)
    resets = edges(time, reset, rising=True)
    closes = edges(time, integrate, rising=False)
    opens = edges(time, sample, rising=True)
    releases = edges(time, sample, rising=False)

    def first(found, after):
        later = [moment for moment in found if moment > after]
        return later[0] if later else None

    frames = []
    for start in starts:
        end = first(closes, start)
        sampled = first(opens, end) if end is not None else None
        hold = first(releases, sampled) if sampled is not None else None
        if hold is None:
            continue
        following = first(starts, start)
        if following is not None and hold > following:
            raise MeasureError(f"the frame at {start * 1e6:.3f} us has no INT fall, SMP rise and SMP fall "
                               "before the next RST falls")
        stop = first(resets, start)
        if stop is None or stop < hold - 1e-9:
            raise MeasureError(f"RST rises again inside the frame at {start * 1e6:.3f} us or never")
        next_sample = first(opens, hold)
        frames.append({"start": start, "end": end, "sample": sampled, "hold": hold, "stop": stop,
                       "next": float(time[-1]) if next_sample is None else next_sample})
    return frames


def read_out(time, signal, frame, delay):
    """A frame's held value on one signal, read a fixed delay after SMP falls."""
    when = frame["hold"] + delay
    if when >= frame["next"]:
        raise MeasureError(f"the reading at {when * 1e6:.3f} us falls after the next sample starts")
    return value_at(time, signal, when)


def held_value(time, hold, bus, frame, delay):
    """Held value of a frame on the hold node and on the bus, read a fixed delay after SMP falls."""
    return {"hold": read_out(time, hold, frame, delay), "bus": read_out(time, bus, frame, delay)}


def window_mean(time, signal, start, end):
    """Time-weighted mean of a signal between two times."""
    chosen = (time >= start) & (time <= end)
    if np.count_nonzero(chosen) < 2:
        raise MeasureError(f"fewer than 2 points between {start:.4g} and {end:.4g} s")
    inside = time[chosen]
    return float(np.trapezoid(signal[chosen], inside) / (inside[-1] - inside[0]))


def line_memory(offsets, changes, least=5e-3):
    """Change of the next frame's read-out per volt of a line's offset during one hold.

    offsets holds each frame's line offset in its hold (V) and changes each frame's read-out less
    the reference column's (V). One frame must be offset up and one down by at least `least`,
    every other frame by under a tenth of the smaller, and each must have a frame after it.
    Returns the memory (next frame) and the direct term (same frame), both in V/V.
    """
    if len(offsets) != len(changes):
        raise MeasureError(f"{len(offsets)} offsets against {len(changes)} read-outs")
    up = max(range(len(offsets)), key=lambda k: offsets[k])
    down = min(range(len(offsets)), key=lambda k: offsets[k])
    if offsets[up] < least or offsets[down] > -least:
        raise MeasureError(f"the line is not offset both ways by {least * 1e3:g} mV "
                           f"({offsets[up] * 1e3:.3g} and {offsets[down] * 1e3:.3g} mV)")
    quiet = 0.1 * min(offsets[up], -offsets[down])
    if any(abs(offset) >= quiet for k, offset in enumerate(offsets) if k not in (up, down)):
        raise MeasureError("more than two frames have the line offset in their hold")
    if max(up, down) + 1 >= len(changes):
        raise MeasureError("an offset hold has no frame after it")
    span = offsets[up] - offsets[down]
    return (changes[up + 1] - changes[down + 1]) / span, (changes[up] - changes[down]) / span


def frame_level(time, signal, frame):
    """A signal at the middle of a frame's integration, such as its photocurrent."""
    return value_at(time, signal, 0.5 * (frame["start"] + frame["end"]))


def bright_frame(levels, ratio=10.0):
    """Index of the one frame whose level is at least ratio times every other's, with a frame either side."""
    if len(levels) < 3:
        raise MeasureError(f"{len(levels)} frames; a bright frame needs one before and one after it")
    order = sorted(range(len(levels)), key=lambda k: levels[k])
    brightest, next_brightest = order[-1], order[-2]
    if levels[next_brightest] <= 0 or levels[brightest] < ratio * levels[next_brightest]:
        raise MeasureError(f"no frame is {ratio:g} times brighter than every other "
                           f"({levels[brightest]:.3g} against {levels[next_brightest]:.3g})")
    if not 0 < brightest < len(levels) - 1:
        raise MeasureError(f"the bright frame is frame {brightest} of {len(levels)}, without a frame either side")
    return brightest


def excursion(time, signal, reference, start, end):
    """Largest |signal - reference| between two times."""
    chosen = (time >= start) & (time <= end)
    if np.count_nonzero(chosen) < 2:
        raise MeasureError(f"fewer than 2 points between {start:.4g} and {end:.4g} s")
    return float(np.max(np.abs(signal[chosen] - reference[chosen])))


# ---------------------------------------------------------------------------
# Supply
# ---------------------------------------------------------------------------

def mean_power(time, current, supply, start, end):
    """Time-weighted mean of supply x current between two times (W)."""
    chosen = (time >= start) & (time <= end)
    if np.count_nonzero(chosen) < 2:
        raise MeasureError("fewer than 2 points in the power window")
    inside_t = time[chosen]
    return float(np.trapezoid(current[chosen], inside_t) / (inside_t[-1] - inside_t[0]) * supply)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def reset_noise(total_capacitance, integration_capacitance, temperature):
    """Output noise (V rms) frozen when the reset opens: sqrt(k T C_T) / Cint."""
    if total_capacitance <= 0 or integration_capacitance <= 0 or temperature <= 0:
        raise MeasureError("capacitances and temperature must be positive")
    return math.sqrt(BOLTZMANN * temperature * total_capacitance) / integration_capacitance


def sampled_noise(capacitance, temperature):
    """kT/C noise (V rms) on a sampling capacitor."""
    if capacitance <= 0 or temperature <= 0:
        raise MeasureError("capacitance and temperature must be positive")
    return math.sqrt(BOLTZMANN * temperature / capacitance)


def capacitance_from_admittance(frequency, current, voltage):
    """Capacitance (F) of a node driven by an AC current, from Im(I/V)/omega at each frequency."""
    admittance = np.asarray(current, complex) / np.asarray(voltage, complex)
    return admittance.imag / (2 * np.pi * np.asarray(frequency))


def summing_node(frequency, current, summing, output):
    """C_T and Cint from an AC current into the summing node and the node and output voltages.

    The node's charge balance i / (j w) = C_T v_sum - Cint v_out gives two real equations at one
    frequency; they are solved where the output is furthest from being in phase with the node.
    """
    _increasing(frequency)
    charge = np.asarray(current, complex) / (2j * np.pi * np.asarray(frequency))
    summing, output = np.asarray(summing, complex), np.asarray(output, complex)
    skew = np.abs(np.sin(np.angle(output) - np.angle(summing)))
    k = int(np.argmax(skew))
    if skew[k] < 0.1:
        raise MeasureError("the output stays in phase with the summing node, so C_T and Cint can't be told apart")
    matrix = np.array([[summing[k].real, -output[k].real], [summing[k].imag, -output[k].imag]])
    total, integration = np.linalg.solve(matrix, [charge[k].real, charge[k].imag])
    if total <= 0 or integration <= 0:
        raise MeasureError(f"C_T {total:.3g} F and Cint {integration:.3g} F are not both positive")
    return float(total), float(integration)


def device_noise(vectors):
    """Output noise density (V/rtHz) of every device of a noise analysis, by instance path.

    A device's total is written as onoise.<type>.<path> (onoise_<type>.<path> for resistors). Its
    parts carry one more suffix (.id, .1overf, _thermal) and are left out.
    """
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    if not names:
        raise MeasureError("no per-device noise vectors; run the noise analysis with a points-per-summary count")
    present = set(names)
    devices = {}
    for name in names:
        if name.rsplit(".", 1)[0] in present or name.rsplit("_", 1)[0] in present:
            continue
        found = re.match(r"onoise[._][a-z]+\.(.+)$", name)
        if not found:
            raise MeasureError(f"unreadable noise vector name {name}")
        devices[found.group(1)] = np.asarray(vectors[name], float)
    return devices


def noise_by_device(vectors):
    """Frequency and the output noise density (V/rtHz) of every device of a noise analysis.

    The devices must add up to the total within 1% in power at every frequency, so a vector that
    was lost or misread fails here.
    """
    frequency, total = need(vectors, "frequency", "onoise_spectrum")
    _increasing(frequency)
    devices = device_noise(vectors)
    power = np.asarray(total, float) ** 2
    summed = sum(density ** 2 for density in devices.values())
    if np.any(np.abs(summed - power) > 0.01 * power):
        raise MeasureError("the per-device noise does not add up to the total")
    return np.asarray(frequency, float), devices


def window_weight(frequency, window):
    """Power weight of the output's change over a window of length T: |1 - exp(-j 2 pi f T)|^2."""
    if window <= 0:
        raise MeasureError("the window must be positive")
    return 4 * np.sin(np.pi * np.asarray(frequency) * window) ** 2


def frozen_weight(frequency, window):
    """Power weight of noise frozen a time T after a reset released the same node.

    Noise slower than T is nearly the same at both moments, so the reset takes it out and the weight
    follows 4 sin^2(pi f T). It reaches 1 at f = 1/(6 T) and stays there, the one sample at the end,
    because the sample at the reset belongs to the reset's own term.
    """
    weight = window_weight(frequency, window)
    return np.where(np.asarray(frequency) < 1 / (6 * window), weight, 1.0)


def device_terms(frequency, devices, weight):
    """Rms (V) that each device's density gives under a power weight over the sweep, and their total."""
    _increasing(frequency)
    if not devices:
        raise MeasureError("no device in the term")
    weight = np.asarray(weight, float)
    if weight.shape != np.shape(frequency) or np.any(weight < 0):
        raise MeasureError("the weight must be one non-negative value a frequency")
    values = {path: math.sqrt(float(np.trapezoid(np.asarray(density) ** 2 * weight, frequency)))
              for path, density in devices.items()}
    return values, math.sqrt(sum(value ** 2 for value in values.values()))


def block_of(path):
    """Block of a device path: its channel and cell (xint.xctia), or the bench element (xvref_i)."""
    parts = path.split(".")
    if len(parts) > 2 and parts[1].startswith("x"):
        return ".".join(parts[:2])
    return parts[0]

