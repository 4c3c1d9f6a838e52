# ---------------------------------------------------------------------------
# post.py  figures printed after each bench run
# ---------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from rendi import measure
from rendi.measure import MeasureError, need

# Photocurrent and frames of the ctia_lin bench, shortest first
LINEARITY_PHOTO_CURRENT = 100e-9
LINEARITY_FRAMES = (1, 2, 3, 4, 5)
RESET_SETTLE = 100e-9
SWING_BOTTOM = 0.45

# Devices whose noise reaches the cell node as a current: subtraction pair, trim units, mirror
CELL_CURRENT_SOURCES = ("xint.xcore.", "xint.xmirror.")
SAMPLE_SWITCH = "xsmp.xsh."
RESET_SAMPLE_SWITCH = "xres.xsh."

# Nominal capacitors, the lit frame's integration time and INT opening to SMP opening
INTEGRATION_CAPACITANCE = 200e-15
HOLD_CAPACITANCE = 2e-12
FRAME_TIME = 1e-6
SAMPLE_DELAY = 2e-6

# Devices listed by name down to this share of a term's power
SHARE_FLOOR = 1e-4

# Core copy: units of the pair and of the input, and the codes run
PAIR_UNITS = 168
INPUT_UNITS = 200
COPY_CODES = (0, 32, 63)

# Comparator strobes and threshold bracket
DECISION_LEAD = 10e-9
PRECHARGE_TIME = 150e-9
CMP_BRACKET = 0.5e-3
CMP_NEAR = 1.5e-3

# A frame's read-out stands on both lines from SMP's fall until the next reset-level
# sample, 1 us later, and is read 0.9 us in; the first frame warms up
READ_DELAY = 0.9e-6
WARMUP_FRAMES = 1
LINE_LEVEL = 1.15

# Least lift of the Mp gate above its final level at the start of a restart
RESTART_GATE = 0.3

# Blind-diode step: diode capacitances and the settling band
BLIND_TAGS = ("c05", "c1", "c2")
STEP_BAND = 1e-3

# Bright frame: held values read this long after SMP falls, and the least ratio of its photocurrent
BRIGHT_RATIO = 10.0

# Largest distance of the blind diode from VREF at a settled operating point (its loop offset is about 6 mV)
BLIND_SETTLED = 20e-3

STABILITY_TAGS = {
    "bdi_stab": ("c05", "c1", "c2", "law_c05", "law_c1", "law_c2"),
    "ctia_stab": ("rst", "int", "hold", "smp", "low", "clamp"),
    "buf_stab": ("bus", "reset"),
}


def show(name, value, unit=""):
    print(f"{name} = {value:.6g}" + (f"  ({unit})" if unit else ""))


def stability(folder, bench):
    data = measure.read_wrdata(folder / f"{bench}.dat")
    frequency = need(data, "frequency")[0]
    for tag in STABILITY_TAGS[bench]:
        injected, fed_back = need(data, f"inj_{tag}", f"fb_{tag}")
        margin, crossing = measure.phase_margin(frequency, injected, fed_back)
        show(f"unity_{tag}_khz", crossing / 1e3)
        show(f"pm_{tag}_deg", margin)
        show("pm_deg", margin)


def blind_stability(folder):
    point = measure.read_wrdata(folder / "bdi_stab_op.dat")
    for suffix in ("", "_law"):
        blind, copy, floor = (float(need(point, f"{name}{suffix}")[0][0]) for name in ("iblind", "icopy", "ifloor"))
        for name, current in ((f"iblind{suffix}", blind), (f"icopy{suffix}", copy), (f"ifloor{suffix}", floor)):
            if not current > 0:
                raise MeasureError(f"{name} is {current:.3g} A, so the loop's tail is not biased")
        show(f"iblind{suffix}_na", blind * 1e9)
        show(f"copy{suffix}_ratio", copy / blind)
        show(f"floor{suffix}_pa", floor * 1e12)
    stability(folder, "bdi_stab")


def startup(folder):
    data = measure.read_wrdata(folder / "startup.dat")
    point = measure.read_wrdata(folder / "startup_op.dat")
    time, current = need(data, "time", "isub")
    final = float(need(point, "isub")[0][0])
    show("isub_op_na", abs(final) * 1e9)
    show("settle_us", measure.settle_time(time, current, final, 1e-3) * 1e6)


def restart(folder):
    data = measure.read_wrdata(folder / "restart.dat")
    point = measure.read_wrdata(folder / "restart_op.dat")
    time, current, gate = need(data, "time", "isub", "gate")
    final = float(need(point, "isub")[0][0])
    if gate[0] < gate[-1] + RESTART_GATE:
        raise MeasureError(f"the Mp gate starts at {gate[0]:.3g} V, only {gate[0] - gate[-1]:.3g} V above its final level")
    show("gate_start_v", gate[0])
    show("restart_ms", measure.settle_time(time, current, final, 1e-3) * 1e3)


def bdi_step(folder):
    data = measure.read_wrdata(folder / "bdi_step.dat")
    low = measure.read_wrdata(folder / "bdi_step_low.dat")
    high = measure.read_wrdata(folder / "bdi_step_high.dat")
    time, step = need(data, "time", "step")
    if np.ptp(step) == 0:
        raise MeasureError("the blind current does not step")
    level = 0.5 * (np.min(step) + np.max(step))
    up = measure.edges(time, step, rising=True, level=level)
    down = measure.edges(time, step, rising=False, level=level)
    if not (up and down) or not up[0] < down[0]:
        raise MeasureError("the blind current does not step up and then back down")

    for tag in BLIND_TAGS:
        current = need(data, f"isub_{tag}")[0]
        before = float(need(low, f"isub_{tag}")[0][0])
        after = float(need(high, f"isub_{tag}")[0][0])
        start = measure.value_at(time, current, up[0] - 1e-6)
        if abs(start - before) > STEP_BAND * abs(before):
            raise MeasureError(f"{tag}: the current before the step is {abs(start / before - 1) * 100:.3g}% from its operating point")
        rising = measure.step_response(time, current, up[0], down[0], before, after, STEP_BAND)
        falling = measure.step_response(time, current, down[0], time[-1], after, before, STEP_BAND)
        show(f"step_{tag}_pct", (after - before) / before * 100)
        for label, (overshoot, dip, settled) in (("up", rising), ("down", falling)):
            show(f"overshoot_{tag}_{label}_pct", overshoot)
            show(f"dip_{tag}_{label}_pct", dip)
            show(f"settle_{tag}_{label}_us", settled * 1e6)
        show("overshoot_pct", max(rising[0], falling[0]))
        show("dip_pct", max(rising[1], falling[1]))
        show("settle_us", max(rising[2], falling[2]) * 1e6)


def steer(folder):
    data = measure.read_wrdata(folder / "steer.dat")
    detector, blind = (float(vector[0]) for vector in need(data, "idet", "iblind"))
    if blind == 0:
        raise MeasureError("the blind diode carries no current")
    show("idet_pa", abs(detector) * 1e12)
    show("off_pct", abs(detector / blind) * 100)


def core_copy(folder):
    data = measure.read_wrdata(folder / "core_copy.dat")
    errors = []
    for code in COPY_CODES:
        detector, blind = (float(vector[0]) for vector in need(data, f"idet{code}", f"iblind{code}"))
        if blind <= 0:
            raise MeasureError(f"the blind diode carries {blind:.3g} A at code {code}")
        ideal = blind * (PAIR_UNITS + code) / INPUT_UNITS
        error = (detector / ideal - 1) * 100
        show(f"err{code}_pct", error)
        errors.append(abs(error))
    show("copy_err_pct", max(errors))


def sh_droop(folder):
    data = measure.read_wrdata(folder / "sh_droop.dat")
    time, sample, low, high = need(data, "time", "smp", "hld_lo", "hld_hi")
    figures = [measure.droop(time, sample, low), measure.droop(time, sample, high)]
    show("droop_lo_mv", figures[0] * 1e3)
    show("droop_hi_mv", figures[1] * 1e3)
    show("droop_mv", max(figures) * 1e3)


def sh_ped(folder):
    data = measure.read_wrdata(folder / "sh_ped.dat")
    time, reset, sample, source, held, held_reset = need(data, "time", "ctl_rst", "smp", "cto", "hld", "hldr")
    found = measure.difference_pedestals(time, reset, sample, source, held, held_reset)
    for level, pedestal in found:
        print(f"pedestal at {level:.3f} V: {pedestal * 1e3:.3f} mV")
    show("ped_var_mv", measure.pedestal_variation(found) * 1e3)


def ctia_lin(folder):
    data = measure.read_wrdata(folder / "ctia_lin.dat")
    time, reset, reset_sample = need(data, "time", "ctl_rst", "ctl_smr")
    start = measure.edges(time, reset, rising=False)
    if not start:
        raise MeasureError("RST never falls")
    opened = measure.edges(time, reset_sample, rising=False)
    if not opened or opened[0] > start[0]:
        raise MeasureError("the reset-level sample does not open before RST falls")

    # Charge injection of the reset switch settles in the first tens of ns of the ramp
    ramp_start = start[0] + RESET_SETTLE
    reset_opened = opened[0]
    for preset in ("lo", "hi"):
        reasons, errors, linear = [], [], False
        for frame in LINEARITY_FRAMES:
            integrate, sample = need(data, f"ctl_int_{frame}", f"ctl_smp_{frame}")
            output, held, held_reset, bias = need(data, f"cto_{frame}_{preset}", f"hld_{frame}_{preset}",
                                                  f"hldr_{frame}_{preset}", f"det_{frame}_{preset}")
            end = measure.edges(time, integrate, rising=False)
            sampled = measure.edges(time, sample, rising=True)
            closed = measure.edges(time, sample, rising=False)
            if not (end and sampled and closed) or not start[0] < end[0] < sampled[0] < closed[0]:
                raise MeasureError(f"frame {frame} has no RST fall, INT fall and sample in that order")

            # Read-out against the static CTO's fall from its reset level, on frames that end inside
            # the operating range
            static = measure.value_at(time, output, sampled[0] - 10e-9)
            if static >= SWING_BOTTOM:
                level = measure.value_at(time, output, reset_opened - 10e-9)
                readout = measure.value_at(time, held, closed[0] + 100e-9) - measure.value_at(time, held_reset, closed[0] + 100e-9)
                errors.append(abs(readout - (static - level)))

            # Linearity on the shortest ramp that crosses the swing
            if linear:
                continue
            try:
                first, last = measure.swing_window(time, output, ramp_start, end[0])
            except MeasureError as error:
                reasons.append(f"frame {frame}: {error}")
                continue
            inl, ramp = measure.nonlinearity(time, output, first, last)
            show(f"frame_{preset}_us", (end[0] - start[0]) * 1e6)
            show(f"gain_{preset}_mv_per_fc", measure.gain_mv_per_fc(ramp, LINEARITY_PHOTO_CURRENT))
            show("inl_pct", inl)
            show("dbias_mv", measure.span(time, bias, first, last) * 1e3)
            linear = True
        if not linear:
            raise MeasureError("no frame crosses the swing: " + "; ".join(reasons))
        if not errors:
            raise MeasureError(f"no frame with the held output preset {preset} ends inside the swing")
        show(f"held_{preset}_error_mv", max(errors) * 1e3)
        show("held_error_mv", max(errors) * 1e3)


def device_name(path):
    return re.sub(r"\.msky130_fd_pr__\w+$", "", path)


def show_shares(term, values, total):
    """Each block's and each device's share of a term's power, largest first, those with none left out."""
    blocks = {}
    for path, value in values.items():
        block = measure.block_of(path)
        blocks[block] = blocks.get(block, 0.0) + value ** 2
    for block, power in sorted(blocks.items(), key=lambda item: -item[1]):
        if power > 0:
            print(f"  {term:9} block   {power / total ** 2 * 100:7.3f}%  {math.sqrt(power) * 1e6:8.2f} uV  {block}")
    rest = []
    for path, value in sorted(values.items(), key=lambda item: -item[1]):
        share = value ** 2 / total ** 2
        if share >= SHARE_FLOOR:
            print(f"  {term:9} device  {share * 100:7.3f}%  {value * 1e6:8.2f} uV  {device_name(path)}")
        elif share > 0:
            rest.append(share)
    if rest:
        print(f"  {term:9} device  {sum(rest) * 100:7.3f}%  {math.sqrt(sum(rest)) * total * 1e6:8.2f} uV"
              f"  {len(rest)} others below {SHARE_FLOOR * 100:g}% each")


def noise_spectrum(folder, name, frequency):
    grid, devices = measure.noise_by_device(measure.read_wrdata(folder / name, pairs=False))
    if grid.shape != frequency.shape or not np.allclose(grid, frequency, rtol=1e-6):
        raise MeasureError(f"{name}: the noise sweep must run on the AC sweep's frequencies")
    return devices


def noise(folder):
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan")) + 273.15
    if not temperature > 0:
        raise MeasureError("SIGNOFF_TEMP is not set")
    small = measure.read_wrdata(folder / "noise_ac.dat")
    frequency, summing, output, cell, clamped = need(small, "frequency", "sum", "cto", "det", "det_hold")
    total, integration = measure.summing_node(frequency, np.ones_like(frequency), summing, output)
    hold_capacitance = HOLD_CAPACITANCE * integration / INTEGRATION_CAPACITANCE

    # The DET side's charge leaves with DET when INT opens, and the charge left on SUM sets CTO in
    # hold. The clamp holding DET while INT is open only adds a conductance.
    side = measure.capacitance_from_admittance(frequency, np.ones_like(frequency), clamped)
    if np.any(side <= 0):
        raise MeasureError("the DET side's capacitance is not positive at every frequency")
    frozen = (side / integration) ** 2 * measure.frozen_weight(frequency, FRAME_TIME)

    # A current into DET reaches CTO as the injected AC current does, so the cell's devices are read
    # at DET and carried to CTO, where the frame integrates them.
    integrated = np.abs(output / cell) ** 2 * measure.window_weight(frequency, FRAME_TIME)

    devices = noise_spectrum(folder, "noise_det.dat", frequency)
    current = {path: density for path, density in devices.items() if path.startswith(CELL_CURRENT_SOURCES)}
    others = {path: density for path, density in devices.items() if path not in current}
    shares = {"amplifier": measure.device_terms(frequency, others, frozen),
              "current": measure.device_terms(frequency, current, integrated)}

    # The sampling switches' own noise is the hold term. The reset level is sampled as the reset
    # releases, so noise slower than the time to the signal sample leaves the read-out.
    devices = noise_spectrum(folder, "noise_smp.dat", frequency)
    devices = {path: density for path, density in devices.items() if not path.startswith(SAMPLE_SWITCH)}
    shares["sample"] = measure.device_terms(frequency, devices, measure.frozen_weight(frequency, FRAME_TIME + SAMPLE_DELAY))
    devices = noise_spectrum(folder, "noise_reset.dat", frequency)
    devices = {path: density for path, density in devices.items() if not path.startswith(RESET_SAMPLE_SWITCH)}
    shares["reset_sample"] = measure.device_terms(frequency, devices,
                                                  measure.frozen_weight(frequency, FRAME_TIME + SAMPLE_DELAY))

    # Both followers, read as the difference of their lines
    devices = noise_spectrum(folder, "noise_hold.dat", frequency)
    shares["buffer"] = measure.device_terms(frequency, devices, np.ones_like(frequency))

    terms = {
        "reset": measure.reset_noise(total, integration, temperature),
        "amplifier": shares["amplifier"][1],
        "current": shares["current"][1],
        "sample": shares["sample"][1],
        "reset_sample": shares["reset_sample"][1],
        "hold": math.sqrt(2) * measure.sampled_noise(hold_capacitance, temperature),
        "buffer": shares["buffer"][1],
    }
    show("frame_us", FRAME_TIME * 1e6)
    show("c_t_pf", total * 1e12)
    show("cint_ff", integration * 1e15)
    show("c_det_pf", side[0] * 1e12)
    for name, value in terms.items():
        show(f"{name}_uv", value * 1e6)
    show("out_uv", math.sqrt(sum(value ** 2 for value in terms.values())) * 1e6)
    for name, (values, value) in shares.items():
        show_shares(name, values, value)


def channel(folder):
    data = measure.read_wrdata(folder / "channel.dat")
    time, output, reset, integrate, enable, code, current, supply = need(
        data, "time", "cto", "ctl_rst", "ctl_int", "ctl_suben", "code", "ivdd", "supply")
    found = measure.frames(time, reset, integrate, enable, code)
    dark = measure.dark_frames(found)
    raw = measure.raw_frame(found)
    raw_slope = measure.frame_slope(time, output, raw)

    untrimmed, trimmed = dark[0], dark[-1]
    if untrimmed["code"] != 32:
        raise MeasureError(f"the first dark frame runs code {untrimmed['code']}, not the search's first trial 32")
    before = measure.residual_pct(measure.frame_slope(time, output, untrimmed), raw_slope)
    after = measure.residual_pct(measure.frame_slope(time, output, trimmed), raw_slope)
    show("code", trimmed["code"])
    show("untrimmed_signed_pct", before)
    show("untrimmed_pct", abs(before))
    show("residual_signed_pct", after)
    show("residual_pct", abs(after))

    # Lit frames after the raw frame, each swing scaled to the nominal frame length
    lit = [frame for frame in found if frame["start"] > raw["end"]]
    if len(lit) < 2:
        raise MeasureError(f"{len(lit)} lit frames follow the raw frame; the comparison needs 2")
    swings = [measure.frame_swing(time, output, frame, FRAME_TIME) for frame in lit]
    for frame, swing in zip(lit, swings):
        print(f"lit frame at {frame['start'] * 1e6:.1f} us, {frame['length'] * 1e6:.3f} us long: swing {swing * 1e3:.2f} mV")
    show("lit_step_mv", abs(swings[0] - swings[-1]) * 1e3)

    volts = float(np.median(supply))
    show("power_uw", measure.mean_power(time, current, volts, lit[0]["start"], time[-1]) * 1e6)


def array(folder):
    data = measure.read_wrdata(folder / "array.dat")
    time, reset, integrate, sample, shared, alone = need(
        data, "time", "ctl_rst", "ctl_int", "ctl_smp", "readout_array", "readout_single")
    found = measure.sampled_frames(time, reset, integrate, sample)
    if len(found) <= WARMUP_FRAMES:
        raise MeasureError(f"{len(found)} frames; the comparison needs more than {WARMUP_FRAMES}")

    # A failed operating point ends as a pseudo-transient one with the blind-diode loop still
    # settling, and the copy then drifts from frame to frame
    for column in ("array", "single", "band", "step"):
        offset = need(data, f"blind_{column}")[0][0] - LINE_LEVEL
        if abs(offset) > BLIND_SETTLED:
            raise MeasureError(f"the {column} column's blind diode sits {offset * 1e3:+.1f} mV from VREF at the "
                               f"operating point, so its loop had not settled")

    # Every column at 100 nA against one column alone
    changes = []
    for k, frame in enumerate(found):
        in_array, single = (measure.read_out(time, signal, frame, READ_DELAY) for signal in (shared, alone))
        print(f"frame {k}: read-out {in_array * 1e3:.4f} mV in the array, {single * 1e3:.4f} mV alone")
        if k >= WARMUP_FRAMES:
            changes.append(abs(in_array - single))
    for line in ("vref", "vcl"):
        for load in ("array", "single"):
            level = need(data, f"{line}_{load}")[0]
            show(f"{line}_{load}_mv", float(np.max(np.abs(level - LINE_LEVEL))) * 1e3)
    show("change_mv", max(changes) * 1e3)

    # Bright band: every column lit in one frame
    band, light, band_line = need(data, "readout_band", "light_band", "vcl_band")
    lit = measure.bright_frame([measure.frame_level(time, light, frame) for frame in found], BRIGHT_RATIO)
    before, after = (measure.read_out(time, band, found[k], READ_DELAY) for k in (lit - 1, lit + 1))
    print(f"bright band in frame {lit}: read-out {before * 1e3:.4f} mV before, {after * 1e3:.4f} mV after")
    show("vcl_band_mv", float(np.max(np.abs(band_line - LINE_LEVEL))) * 1e3)
    show("band_step_mv", abs(after - before) * 1e3)

    # Clamp line moved in two holds of a column alone
    stepped, stepped_line, single_line = need(data, "readout_step", "vcl_step", "vcl_single")
    offsets, moved = [], []
    for k, frame in enumerate(found):
        offsets.append(measure.window_mean(time, stepped_line - single_line, frame["end"], frame["stop"]))
        moved.append(measure.read_out(time, stepped, frame, READ_DELAY) - measure.read_out(time, alone, frame, READ_DELAY))
        print(f"frame {k}: VCL {offsets[-1] * 1e3:+.2f} mV in hold, read-out {moved[-1] * 1e6:+.3f} uV from the column alone")
    memory, direct = measure.line_memory(offsets, moved)
    show("vcl_direct_uv_per_mv", abs(direct) * 1e3)
    show("vcl_memory_uv_per_mv", abs(memory) * 1e3)


def steering(folder):
    data = measure.read_wrdata(folder / "steering.dat")
    time, reset, integrate, enable, code, output = need(
        data, "time", "ctl_rst", "ctl_int", "ctl_suben", "code", "cto_a")
    steady = dict(zip((31, 32), need(data, "cto_31", "cto_32")))
    found = measure.frames(time, reset, integrate, enable, code)
    raw = [frame for frame in found if not frame["enabled"]]
    if not raw:
        raise MeasureError("no raw frame (SUBEN low)")
    raw_slope = float(np.mean([measure.frame_slope(time, output, frame) for frame in raw]))

    # Each dark frame against the steady channel of its code, over the same window
    errors = []
    for frame in measure.dark_frames(found):
        if frame["code"] not in steady:
            raise MeasureError(f"a dark frame runs code {frame['code']}, not 31 or 32")
        residual = measure.residual_pct(measure.frame_slope(time, output, frame), raw_slope)
        reference = measure.residual_pct(measure.frame_slope(time, steady[frame["code"]], frame), raw_slope)
        errors.append(residual - reference)
        print(f"frame at {frame['start'] * 1e6:.1f} us, code {frame['code']}: residual {residual:.4f}%, steady {reference:.4f}%")
    show("frames", len(errors))
    show("step_error_pct", max(abs(error) for error in errors))


def bright(folder):
    data = measure.read_wrdata(folder / "bright.dat")
    time, reset, integrate, sample, light, output, hold, bus, detector, reference = need(
        data, "time", "ctl_rst", "ctl_int", "ctl_smp", "light", "cto", "hld", "bus", "det", "ref")
    found = measure.sampled_frames(time, reset, integrate, sample)
    levels = [measure.frame_level(time, light, frame) for frame in found]
    lit = measure.bright_frame(levels, BRIGHT_RATIO)

    readings, excursions = [], []
    for frame, level in zip(found, levels):
        reading = measure.held_value(time, hold, bus, frame, READ_DELAY)
        swing = measure.excursion(time, detector, reference, frame["start"], frame["stop"])
        readings.append(reading)
        excursions.append(swing)
        print(f"frame at {frame['start'] * 1e6:.1f} us, {level * 1e9:.0f} nA: held {reading['hold']:.5f} V, "
              f"bus {reading['bus']:.5f} V, DET excursion {swing * 1e3:.2f} mV")

    before, after = readings[lit - 1], readings[lit + 1]
    window = (time >= found[lit]["start"]) & (time <= found[lit]["stop"])
    show("step_mv", abs(after["bus"] - before["bus"]) * 1e3)
    show("step_hold_mv", abs(after["hold"] - before["hold"]) * 1e3)
    show("det_excursion_mv", excursions[lit] * 1e3)
    show("det_normal_mv", max(swing for k, swing in enumerate(excursions) if k != lit) * 1e3)
    show("cto_bright_v", float(np.min(output[window])))


def decisions(data):
    """Every strobe of one comparator run: held difference, decision, delay, kickback and energy."""
    time, hold, hold_reset, far, far_reset, strobe, out, set_bar, clear_bar, current = need(
        data, "time", "hold", "holdr", "far", "farr", "stb", "cmpout", "setb", "clearb", "icmp")
    supply = float(np.max(strobe))
    if supply < 1.0:
        raise MeasureError(f"the strobe reaches only {supply:.3g} V")
    falls = measure.edges(time, strobe, rising=False, level=supply / 2)
    found = []
    for rise in measure.edges(time, strobe, rising=True, level=supply / 2):
        later = [fall for fall in falls if fall > rise]
        if not later:
            raise MeasureError(f"the strobe at {rise * 1e6:.3f} us never falls")
        fall, before = later[0], rise - DECISION_LEAD
        last = fall - DECISION_LEAD

        level = measure.value_at(time, out, last)
        if level > 0.7 * supply:
            high = True
        elif level < 0.3 * supply:
            high = False
        else:
            raise MeasureError(f"CMPOUT sits at {level:.3f} V at the end of the strobe at {rise * 1e6:.3f} us")
        latched = [measure.value_at(time, node, last) < supply / 2 for node in (set_bar, clear_bar)]
        if latched != [high, not high]:
            raise MeasureError(f"SETB and CLEARB disagree with CMPOUT at the end of the strobe at {rise * 1e6:.3f} us")
        node = set_bar if high else clear_bar
        settled = [edge for edge in measure.edges(time, node, rising=False, level=supply / 2) if rise < edge < fall]
        if not settled:
            raise MeasureError(f"the latch never sets in the strobe at {rise * 1e6:.3f} us")

        inside = (time >= rise) & (time <= last)
        window = (time >= rise - DECISION_LEAD) & (time <= min(fall + PRECHARGE_TIME, time[-1]))
        if np.count_nonzero(inside) < 2 or np.count_nonzero(window) < 2:
            raise MeasureError(f"too few points in the strobe at {rise * 1e6:.3f} us")
        held = measure.value_at(time, hold, before) - measure.value_at(time, hold_reset, before)
        far_before = measure.value_at(time, far, before)
        far_reset_before = measure.value_at(time, far_reset, before)
        found.append({
            "input": held,
            "buffer": far_before - far_reset_before - held,
            "high": high,
            "delay": settled[0] - rise,
            "kick_bus": float(np.max(np.abs(far[inside] - far_before))),
            "kick_reset": float(np.max(np.abs(far_reset[inside] - far_reset_before))),
            "energy": supply * float(np.trapezoid(current[window], time[window])),
        })
    if not found:
        raise MeasureError("the run has no strobe")
    return found


def threshold(found):
    """Input between the highest low decision and the lowest high one, and that bracket's width."""
    lows = [entry["input"] for entry in found if not entry["high"]]
    highs = [entry["input"] for entry in found if entry["high"]]
    inputs = [entry["input"] for entry in found]
    if not lows or not highs:
        side = "high" if highs else "low"
        raise MeasureError(f"every decision from {min(inputs) * 1e3:.3f} to {max(inputs) * 1e3:.3f} mV is {side}, "
                           "so no threshold lies in the bracket")
    below, above = max(lows), min(highs)
    if below >= above:
        raise MeasureError(f"decisions cross: low at {below * 1e3:.3f} mV, high at {above * 1e3:.3f} mV")
    if above - below > CMP_BRACKET:
        raise MeasureError(f"the threshold lies between {below * 1e3:.3f} and {above * 1e3:.3f} mV, "
                           f"wider than {CMP_BRACKET * 1e3:g} mV")
    return (below + above) / 2, above - below


def cmp(folder):
    searches = sorted(folder.glob("cmp_search_*.dat"),
                      key=lambda path: int(re.fullmatch(r"cmp_search_(\d+)\.dat", path.name).group(1)))
    if len(searches) < 3:
        raise MeasureError(f"{len(searches)} search runs in {folder}; the bracket ends and a search need at least 3")
    found = [entry for path in searches for entry in decisions(measure.read_wrdata(path))]
    checks = decisions(measure.read_wrdata(folder / "cmp_verify.dat"))
    offset, bracket = threshold(found + checks)

    # Decisions either side of the threshold, each after one the other way
    sides = set()
    for previous, entry in zip(checks, checks[1:]):
        distance = entry["input"] - offset
        if previous["high"] != entry["high"] and 0 < abs(distance) <= CMP_NEAR:
            sides.add(entry["high"])
        print(f"decision at {distance * 1e3:+.3f} mV from the threshold after a {'high' if previous['high'] else 'low'} one: "
              f"{'high' if entry['high'] else 'low'} in {entry['delay'] * 1e9:.1f} ns")
    if sides != {True, False}:
        raise MeasureError(f"the check run holds no decision within {CMP_NEAR * 1e3:g} mV on each side of the threshold "
                           "that follows one the other way")

    every = found + checks
    buffer = float(np.mean([entry["buffer"] for entry in every]))
    show("signed_offset_mv", offset * 1e3)
    show("offset_mv", abs(offset) * 1e3)
    show("bracket_mv", bracket * 1e3)
    show("buffer_mv", buffer * 1e3)
    show("comparator_mv", (offset + buffer) * 1e3)
    show("kick_bus_mv", max(entry["kick_bus"] for entry in every) * 1e3)
    show("kick_reset_mv", max(entry["kick_reset"] for entry in every) * 1e3)
    show("delay_ns", max(entry["delay"] for entry in every) * 1e9)
    show("energy_pj", max(entry["energy"] for entry in every) * 1e12)


BENCHES = {
    "bdi_stab": blind_stability,
    "ctia_stab": lambda folder: stability(folder, "ctia_stab"),
    "buf_stab": lambda folder: stability(folder, "buf_stab"),
    "startup": startup,
    "restart": restart,
    "bdi_step": bdi_step,
    "steer": steer,
    "core_copy": core_copy,
    "sh_droop": sh_droop,
    "sh_ped": sh_ped,
    "channel": channel,
    "steering": steering,
    "array": array,
    "ctia_lin": ctia_lin,
    "noise": noise,
    "cmp": cmp,
    "bright": bright,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m rendi.post {{{'|'.join(BENCHES)}}}")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("post: SIGNOFF_DIR is not set")
    try:
        BENCHES[argv[1]](Path(folder))
    except MeasureError as error:
        sys.exit(f"post {argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
