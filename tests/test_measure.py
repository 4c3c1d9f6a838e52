# ---------------------------------------------------------------------------
# test_measure.py  known answers for the bench measurements
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from rendi import measure
from rendi.measure import MeasureError


# ---------------------------------------------------------------------------
# Data files
# ---------------------------------------------------------------------------

def test_read_real_and_complex(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" frequency v(a) v(a) level\n 1e3 1.0 -0.5 2.0\n 1e4 0.5 -0.25 3.0\n")
    data = measure.read_wrdata(path)
    assert list(data) == ["frequency", "v(a)", "level"]
    assert data["v(a)"][1] == pytest.approx(0.5 - 0.25j)
    assert data["level"][0] == 2.0


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such data file"):
        measure.read_wrdata(tmp_path / "absent.dat")


def test_read_garbled_row(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time cto\n 0 1.15\n 1e-6 oops\n")
    with pytest.raises(MeasureError, match="unreadable"):
        measure.read_wrdata(path)


def test_read_short_row(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time cto hld\n 0 1.15 1.0\n 1e-6 1.1\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_read_real_columns_with_the_scale_twice(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text(" frequency frequency onoise_spectrum\n 1e3 1e3 2e-9\n 1e4 1e4 1e-9\n")
    data = measure.read_wrdata(path, pairs=False)
    assert data["frequency"] == pytest.approx([1e3, 1e4])
    assert not np.iscomplexobj(data["frequency"])
    assert data["onoise_spectrum"] == pytest.approx([2e-9, 1e-9])


def test_read_real_columns_fails_on_a_name_with_two_values(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text(" frequency frequency onoise_spectrum\n 1e3 1e3 2e-9\n 1e4 2e4 1e-9\n")
    with pytest.raises(MeasureError, match="written twice"):
        measure.read_wrdata(path, pairs=False)


def test_missing_vector():
    with pytest.raises(MeasureError, match="missing vector hld"):
        measure.need({"time": np.zeros(2)}, "time", "hld")


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

def test_edges_rising_and_falling_apart():
    time = np.linspace(0, 10e-6, 1001)
    pulse = np.where((time > 2e-6) & (time < 5e-6), 1.8, 0.0)
    rising = measure.edges(time, pulse, rising=True)
    falling = measure.edges(time, pulse, rising=False)
    assert rising == [pytest.approx(2e-6, abs=2e-8)]
    assert falling == [pytest.approx(5e-6, abs=2e-8)]
    assert measure.high_windows(time, pulse) == [(rising[0], falling[0])]


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------

def two_pole(frequency, dc_gain, first, second):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def exact_margin(dc_gain, first, second):
    low, high = first, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, dc_gain, first, second)) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second)), low


@pytest.mark.parametrize("second", [1e6, 3e6, 20e6])
def test_phase_margin_of_two_pole_loop(second):
    frequency = np.logspace(1, 9, 801)
    loop = two_pole(frequency, 1e4, 1e2, second)
    injected = np.ones_like(frequency, complex)
    fed_back = loop / (1 + loop) * injected
    margin, crossing = measure.phase_margin(frequency, injected, fed_back)
    expected, unity = exact_margin(1e4, 1e2, second)
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossing == pytest.approx(unity, rel=0.02)


def test_phase_margin_scales_with_injection():
    frequency = np.logspace(1, 9, 801)
    loop = two_pole(frequency, 1e4, 1e2, 3e6)
    margin_unit, _ = measure.phase_margin(frequency, np.ones_like(loop), loop / (1 + loop))
    margin_half, _ = measure.phase_margin(frequency, 0.5 * np.ones_like(loop), 0.5 * loop / (1 + loop))
    assert margin_unit == pytest.approx(margin_half, abs=1e-9)


def test_phase_margin_needs_gain_above_unity():
    frequency = np.logspace(1, 9, 81)
    loop = two_pole(frequency, 0.5, 1e2, 1e6)
    with pytest.raises(MeasureError, match="never crosses"):
        measure.phase_margin(frequency, np.ones_like(loop), loop / (1 + loop))


def test_phase_margin_sweep_too_short():
    frequency = np.logspace(1, 3, 21)
    loop = two_pole(frequency, 1e4, 1e2, 1e6)
    with pytest.raises(MeasureError, match="never falls below"):
        measure.phase_margin(frequency, np.ones_like(loop), loop / (1 + loop))


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def test_settle_time_of_exponential():
    time = np.linspace(0, 1e-3, 100001)
    tau = 50e-6
    signal = -10e-9 * (1 - np.exp(-time / tau))
    settled = measure.settle_time(time, signal, -10e-9, 1e-3)
    assert settled == pytest.approx(tau * math.log(1e3), abs=2e-8)


def test_settle_time_fails_when_not_settled():
    time = np.linspace(0, 1e-4, 1001)
    signal = 1 - np.exp(-time / 50e-6)
    with pytest.raises(MeasureError, match="ends"):
        measure.settle_time(time, signal, 1.0, 1e-3)


def step_run(overshoot, dip, initial, final):
    """A step at 20 us: a linear dip, a linear rise to the overshoot at 70 us, back to final at 120 us."""
    time = np.arange(0, 400e-6, 0.01e-6)
    progress = np.interp(time, [20e-6, 30e-6, 70e-6, 120e-6], [0.0, -dip, 1.0 + overshoot, 1.0])
    return time, initial + (final - initial) * progress


@pytest.mark.parametrize("initial, final", [(10e-9, 10.1e-9), (10.1e-9, 10e-9), (-10e-9, -10.1e-9)])
def test_step_response_known_overshoot_both_signs(initial, final):
    time, signal = step_run(0.2, 0.05, initial, final)
    overshoot, dip, settled = measure.step_response(time, signal, 20e-6, time[-1], initial, final, 1e-3)
    assert overshoot == pytest.approx(20.0, abs=0.01)
    assert dip == pytest.approx(5.0, abs=0.01)
    # the band is 0.1% of the final current, about a tenth of the step
    band = 1e-3 * abs(final) / abs(final - initial)
    assert settled == pytest.approx(50e-6 * (1 + (0.2 - band) / 0.2), abs=0.02e-6)


def test_step_response_without_overshoot():
    time, signal = step_run(0.0, 0.0, 10e-9, 10.1e-9)
    overshoot, dip, _ = measure.step_response(time, signal, 20e-6, time[-1], 10e-9, 10.1e-9, 1e-3)
    assert overshoot == 0.0 and dip == 0.0


def test_step_response_window_ends_outside_band():
    time, signal = step_run(0.2, 0.0, 10e-9, 10.1e-9)
    with pytest.raises(MeasureError, match="ends"):
        measure.step_response(time, signal, 20e-6, 80e-6, 10e-9, 10.1e-9, 1e-3)


def test_step_response_needs_a_step():
    time, signal = step_run(0.2, 0.0, 10e-9, 10.1e-9)
    with pytest.raises(MeasureError, match="does not move"):
        measure.step_response(time, signal, 20e-6, time[-1], 10e-9, 10e-9, 1e-3)


# ---------------------------------------------------------------------------
# Sample-and-hold
# ---------------------------------------------------------------------------

def hold_waveform(leak):
    time = np.linspace(0, 15e-6, 15001)
    sample = np.where(time < 2e-6, 1.8, 0.0)
    held = np.where(time < 2e-6, 0.8, 0.8 + leak * (time - 2e-6))
    return time, sample, held


def test_droop_known_slope():
    time, sample, held = hold_waveform(-50.0)
    assert measure.droop(time, sample, held) == pytest.approx(0.5e-3, rel=1e-3)


def test_droop_needs_room():
    time, sample, held = hold_waveform(-50.0)
    short = time < 8e-6
    with pytest.raises(MeasureError, match="no falling edge"):
        measure.droop(time[short], sample[short], held[short])


def pedestal_run(offsets, reset_pedestal=0.5e-3):
    """Frames of 4 us: RST until 1 us at a reset level near 1.15 V, the source then falls to its
    level, SMP samples it from 2 to 3 us, and the reset-level sample holds its level plus a pedestal."""
    time = np.linspace(0, 4e-6 * len(offsets), 4000 * len(offsets) + 1)
    levels = np.linspace(0.45, 1.15, len(offsets))
    reset = np.zeros_like(time)
    sample = np.zeros_like(time)
    source = np.zeros_like(time)
    held = np.zeros_like(time)
    held_reset = np.zeros_like(time)
    for k, (level, offset) in enumerate(zip(levels, offsets)):
        start = 4e-6 * k
        start_level = 1.15 + 2e-3 * k
        frame = (time >= start) & (time < start + 4e-6)
        reset[frame & (time < start + 1e-6)] = 1.8
        source[frame] = np.where(time[frame] < start + 1.2e-6, start_level, level)
        sample[frame & (time >= start + 2e-6) & (time < start + 3e-6)] = 1.8
        held[frame] = np.where(time[frame] < start + 3e-6, level, level + offset)
        held_reset[frame] = start_level + reset_pedestal
    return time, reset, sample, source, held, held_reset


@pytest.mark.parametrize("offsets", [[1e-3, 2e-3, 4e-3, 3e-3], [4e-3, 3e-3, 2e-3, 1e-3]])
def test_pedestal_variation_both_orders(offsets):
    found = measure.difference_pedestals(*pedestal_run(offsets))
    assert [pedestal for _, pedestal in found] == pytest.approx([offset - 0.5e-3 for offset in offsets], abs=1e-6)
    assert [level for level, _ in found] == pytest.approx(np.linspace(0.45, 1.15, 4), abs=1e-6)
    assert measure.pedestal_variation(found) == pytest.approx(3e-3, abs=1e-6)


def test_pedestal_takes_each_frames_own_reset_level():
    time, reset, sample, source, held, held_reset = pedestal_run([1e-3] * 4, reset_pedestal=0.0)
    found = measure.difference_pedestals(time, reset, sample, source, held, held_reset)
    assert [pedestal for _, pedestal in found] == pytest.approx([1e-3] * 4, abs=1e-6)


def test_pedestal_needs_the_reset_edges():
    time, reset, sample, source, held, held_reset = pedestal_run([1e-3, 2e-3, 4e-3, 3e-3])
    with pytest.raises(MeasureError, match="after a reset"):
        measure.difference_pedestals(time, np.zeros_like(reset), sample, source, held, held_reset)


def test_held_values_read_after_each_sampling_edge():
    time, reset, sample, source, held, held_reset = pedestal_run([1e-3, 2e-3, 4e-3, 3e-3])
    values = measure.held_values(time, sample, held, 0.5e-6)
    assert values == pytest.approx([level + offset for level, offset in
                                    zip(np.linspace(0.45, 1.15, 4), [1e-3, 2e-3, 4e-3, 3e-3])], abs=1e-6)
    with pytest.raises(MeasureError, match="no falling edge"):
        measure.held_values(time, np.zeros_like(sample), held, 0.5e-6)


def test_pedestal_needs_the_whole_swing():
    time, reset, sample, source, held, held_reset = pedestal_run([1e-3, 2e-3, 3e-3, 4e-3])
    found = measure.difference_pedestals(time, reset, sample, source * 0.5 + 0.4, held, held_reset)
    with pytest.raises(MeasureError, match="do not span"):
        measure.pedestal_variation(found)


# ---------------------------------------------------------------------------
# Integrator
# ---------------------------------------------------------------------------

def test_nonlinearity_of_quadratic_bow():
    time = np.linspace(0, 1e-6, 2001)
    bow = 0.05
    output = 1.15 - 0.7 * time / 1e-6 + bow * (time / 1e-6) ** 2
    inl, fitted = measure.nonlinearity(time, output, 0, 1e-6)
    assert inl == pytest.approx(bow / 6 / 0.7 * 100, rel=1e-3)
    assert fitted == pytest.approx((-0.7 + bow) / 1e-6, rel=1e-3)


def test_swing_window_and_gain():
    time = np.linspace(0, 2e-6, 2001)
    output = np.clip(1.2 - 0.5e6 * time, 0.3, None)
    start, end = measure.swing_window(time, output, 0.1e-6, 2e-6)
    assert start == pytest.approx(0.1e-6)
    assert end == pytest.approx(1.5e-6, abs=2e-9)
    ramp = measure.slope(time, output, start, end)
    assert measure.gain_mv_per_fc(ramp, 100e-9) == pytest.approx(5.0, rel=1e-3)


def test_swing_window_too_short():
    time = np.linspace(0, 1e-6, 1001)
    output = 1.15 - 0.3e6 * time
    with pytest.raises(MeasureError, match="falls 0.300 V"):
        measure.swing_window(time, output, 0, 1e-6)


def test_residual_sign_and_scale():
    assert measure.residual_pct(-1e3, -40e3) == pytest.approx(2.5)
    assert measure.residual_pct(0.5e3, -40e3) == pytest.approx(-1.25)
    with pytest.raises(MeasureError, match="rises"):
        measure.residual_pct(-1e3, 40e3)
    with pytest.raises(MeasureError):
        measure.residual_pct(-1e3, 0.0)


def test_span_of_bias():
    time = np.linspace(0, 1, 11)
    signal = np.array([1.150, 1.151, 1.152, 1.149, 1.150, 1.150, 1.150, 1.150, 1.150, 1.150, 1.147])
    assert measure.span(time, signal, 0, 0.5) == pytest.approx(3e-3)


def late_ramp(length, lag=40e-9, rate=-0.5e6):
    time = np.arange(0, 3e-6, 10e-9)
    output = 1.15 + rate * np.clip(time - 1e-6 - lag, 0, length - lag)
    return time, output, {"start": 1e-6, "end": 1e-6 + length, "length": length}


@pytest.mark.parametrize("length", [0.92e-6, 1.0e-6, 1.05e-6])
def test_frame_swing_carries_a_late_ramp_along_its_slope(length):
    time, output, frame = late_ramp(length)
    assert measure.frame_swing(time, output, frame, 1e-6) == pytest.approx(0.5e6 * (1e-6 - 40e-9), rel=1e-6)


def test_frame_swing_needs_room_for_the_slope():
    time, output, frame = late_ramp(0.15e-6)
    with pytest.raises(MeasureError, match="too short"):
        measure.frame_swing(time, output, frame, 1e-6)


# ---------------------------------------------------------------------------
# Sampled frames
# ---------------------------------------------------------------------------

def frame_controls(count, stop):
    """RST, INT and SMP of 5 us frames on the logic's timing, RST held after the last."""
    time = np.arange(0, stop, 10e-9)
    reset, integrate, sample = (np.zeros_like(time) for _ in range(3))
    for k in range(count + 1):
        start = 5e-6 * k
        reset[(time >= start) & (time < start + 2e-6)] = 1.8
        integrate[(time >= start) & (time < start + 3e-6)] = 1.8
        if k == count:
            reset[time >= start] = 1.8
            integrate[time >= start] = 1.8
        else:
            sample[(time >= start + 4e-6) & (time < start + 5e-6)] = 1.8
    return time, reset, integrate, sample


def test_sampled_frames_times():
    time, reset, integrate, sample = frame_controls(3, 18.7e-6)
    found = measure.sampled_frames(time, reset, integrate, sample)
    assert len(found) == 3
    second = found[1]
    for key, value in (("start", 7e-6), ("end", 8e-6), ("sample", 9e-6), ("hold", 10e-6), ("stop", 10e-6),
                       ("next", 14e-6)):
        assert second[key] == pytest.approx(value, abs=10e-9)
    assert found[2]["next"] == pytest.approx(time[-1])


def test_sampled_frames_drop_a_frame_the_run_cuts_short():
    time, reset, integrate, sample = frame_controls(3, 14.5e-6)
    assert len(measure.sampled_frames(time, reset, integrate, sample)) == 2


def test_sampled_frames_sample_before_int_opens_fails():
    time, reset, integrate, sample = frame_controls(3, 18.7e-6)
    late = (time >= 7e-6) & (time < 10e-6)
    integrate[late] = np.where(time[late] < 9.5e-6, 1.8, 0.0)
    with pytest.raises(MeasureError, match="no INT fall, SMP rise and SMP fall"):
        measure.sampled_frames(time, reset, integrate, sample)


def test_held_value_after_its_delay():
    time, reset, integrate, sample = frame_controls(2, 13.7e-6)
    frame = measure.sampled_frames(time, reset, integrate, sample)[0]
    hold = 0.6 + 1e3 * np.clip(time - 5e-6, 0, None)
    reading = measure.held_value(time, hold, hold - 2e-3, frame, 3.5e-6)
    assert reading["hold"] == pytest.approx(0.6035, abs=1e-5)
    assert reading["bus"] == pytest.approx(0.6015, abs=1e-5)


def test_held_value_after_the_next_sample_fails():
    time, reset, integrate, sample = frame_controls(2, 13.7e-6)
    frame = measure.sampled_frames(time, reset, integrate, sample)[0]
    with pytest.raises(MeasureError, match="after the next sample starts"):
        measure.held_value(time, time * 0, time * 0, frame, 4.5e-6)


@pytest.mark.parametrize("levels, index", [((1e-7, 1e-7, 3e-6, 1e-7), 2), ((1e-7, 3e-6, 2e-7, 1e-7), 1),
                                           ((2e-7, 1e-7, 2.1e-6, 1e-7), 2)])
def test_bright_frame_index(levels, index):
    assert measure.bright_frame(levels) == index


@pytest.mark.parametrize("levels", [(1e-7, 3e-6, 4e-7), (2e-7, 1e-7, 1.9e-6, 1e-7), (1e-7, 3e-6, 3e-6, 1e-7), (3e-6, 1e-7, 1e-7),
                                    (1e-7, 3e-6)])
def test_bright_frame_refuses(levels):
    with pytest.raises(MeasureError):
        measure.bright_frame(levels)


def test_excursion_either_sign():
    time = np.linspace(0, 1e-6, 101)
    reference = np.full_like(time, 1.15)
    signal = reference + 0.01 * ((time > 0.2e-6) & (time < 0.3e-6)) - 0.03 * ((time > 0.7e-6) & (time < 0.8e-6))
    assert measure.excursion(time, signal, reference, 0, 0.5e-6) == pytest.approx(0.01, rel=1e-9)
    assert measure.excursion(time, signal, reference, 0, 1e-6) == pytest.approx(0.03, rel=1e-9)
    with pytest.raises(MeasureError):
        measure.excursion(time, signal, reference, 2e-6, 3e-6)


# ---------------------------------------------------------------------------
# Supply and noise
# ---------------------------------------------------------------------------

def test_mean_power_time_weighted():
    time = np.array([0.0, 1e-6, 1.001e-6, 10e-6])
    current = np.array([10e-6, 10e-6, 40e-6, 40e-6])
    power = measure.mean_power(time, current, 1.8, 0, 10e-6)
    expected = (10e-6 * 1e-6 + 25e-6 * 1e-9 + 40e-6 * 8.999e-6) / 10e-6 * 1.8
    assert power == pytest.approx(expected, rel=1e-9)


def test_reset_noise_known_answer():
    assert measure.reset_noise(1.3e-12, 200e-15, 300) == pytest.approx(367e-6, abs=1e-6)


def test_reset_noise_rejects_zero():
    with pytest.raises(MeasureError):
        measure.reset_noise(0, 200e-15, 300)


def test_sampled_noise_two_picofarad():
    assert measure.sampled_noise(2e-12, 300) == pytest.approx(45.5e-6, abs=0.2e-6)


def test_window_weight_of_a_one_microsecond_frame():
    weight = measure.window_weight(np.array([0.0, 0.5e6, 1e6, 0.25e6]), 1e-6)
    assert weight == pytest.approx([0.0, 4.0, 0.0, 2.0], abs=1e-12)


def test_window_weight_needs_a_window():
    with pytest.raises(MeasureError, match="positive"):
        measure.window_weight(np.array([1e3]), 0.0)


def test_frozen_weight_cancels_slow_noise_and_counts_the_end_once():
    window = 1e-6
    frequency = np.array([1e3, 100e3, 1 / (6 * window), 0.5e6, 10e6])
    weight = measure.frozen_weight(frequency, window)
    assert weight[:2] == pytest.approx(4 * np.sin(np.pi * frequency[:2] * window) ** 2)
    assert weight[0] == pytest.approx((2 * np.pi * 1e3 * window) ** 2, rel=1e-3)
    assert weight[2:] == pytest.approx([1.0, 1.0, 1.0])


def test_device_terms_of_integrated_white_current():
    # A current density into 200 fF, over a 1 us window: i sqrt(T / 2) / C
    window, capacitance, density = 1e-6, 200e-15, 1e-13
    frequency = np.linspace(1.0, 2000 / window, 2_000_001)
    output = density / (2 * np.pi * frequency * capacitance)
    values, total = measure.device_terms(frequency, {"xint.xcore.x0": output},
                                         measure.window_weight(frequency, window))
    assert total == pytest.approx(density * math.sqrt(window / 2) / capacitance, rel=0.01)
    assert values == {"xint.xcore.x0": total}


def test_device_terms_of_white_noise_frozen_once():
    # 10 nV/rtHz from 1 kHz to 100 MHz: the band above 1/(6T) plus the sin^2 part below it
    window, top = 1e-6, 1e8
    frequency = np.linspace(1e3, top, 2_000_001)
    values, total = measure.device_terms(frequency, {"a": np.full_like(frequency, 10e-9)},
                                         measure.frozen_weight(frequency, window))
    corner = 1 / (6 * window)
    below = 2 * corner - math.sin(2 * math.pi * corner * window) / (math.pi * window)
    assert total == pytest.approx(10e-9 * math.sqrt(top - corner + below), rel=1e-4)


def test_device_terms_add_in_power_in_either_order():
    frequency = np.linspace(0.0, 1e6, 11)
    for first, second in ((3e-9, 4e-9), (4e-9, 3e-9)):
        values, total = measure.device_terms(frequency, {"a": np.full(11, first), "b": np.full(11, second)},
                                             np.ones(11))
        assert values["a"] == pytest.approx(first * 1e3)
        assert values["b"] == pytest.approx(second * 1e3)
        assert total == pytest.approx(5e-9 * 1e3)


def test_device_terms_of_single_pole_amplifier_sampled_once():
    # 10 nV/rtHz at the output with a 1 MHz pole: 10 nV x sqrt(pi / 2 x 1 MHz) = 12.53 uV
    frequency = np.logspace(0, 11, 200_001)
    density = 10e-9 / np.sqrt(1 + (frequency / 1e6) ** 2)
    _, total = measure.device_terms(frequency, {"a": density}, np.ones_like(frequency))
    assert total == pytest.approx(12.53e-6, rel=0.01)


@pytest.mark.parametrize("weight", [np.ones(2), -np.ones(3)])
def test_device_terms_fail_on_a_bad_weight(weight):
    with pytest.raises(MeasureError, match="weight"):
        measure.device_terms(np.array([1.0, 2.0, 3.0]), {"a": np.ones(3)}, weight)


def test_device_terms_fail_without_devices():
    with pytest.raises(MeasureError, match="no device"):
        measure.device_terms(np.array([1.0, 2.0]), {}, np.ones(2))


def noise_vectors(cell, amplifier, other=0.0):
    frequency = np.array([1e3, 1e4, 1e5])
    vectors = {
        "frequency": frequency,
        "onoise.m.xint.xcore.xms.msky130_fd_pr__nfet_01v8": np.full(3, cell),
        "onoise.m.xint.xcore.xms.msky130_fd_pr__nfet_01v8.id": np.full(3, 7.0),
        "onoise.m.xint.xctia.xm1.msky130_fd_pr__nfet_01v8": np.full(3, amplifier),
        "onoise_r.xint.xcore.xrf.rbody": np.full(3, other),
        "onoise_r.xint.xcore.xrf.rbody_thermal": np.full(3, 9.0),
    }
    vectors["onoise_spectrum"] = np.sqrt(np.full(3, cell ** 2 + amplifier ** 2 + other ** 2))
    return vectors


def test_noise_by_device_keeps_each_device_once():
    frequency, devices = measure.noise_by_device(noise_vectors(3.0, 4.0, 1.0))
    assert frequency == pytest.approx([1e3, 1e4, 1e5])
    assert sorted(devices) == ["xint.xcore.xms.msky130_fd_pr__nfet_01v8", "xint.xcore.xrf.rbody",
                               "xint.xctia.xm1.msky130_fd_pr__nfet_01v8"]
    assert devices["xint.xctia.xm1.msky130_fd_pr__nfet_01v8"] == pytest.approx([4.0] * 3)
    assert devices["xint.xcore.xrf.rbody"] == pytest.approx([1.0] * 3)


def test_noise_by_device_fails_when_devices_miss_the_total():
    vectors = noise_vectors(3.0, 4.0)
    del vectors["onoise.m.xint.xctia.xm1.msky130_fd_pr__nfet_01v8"]
    with pytest.raises(MeasureError, match="add up"):
        measure.noise_by_device(vectors)


def test_noise_by_device_fails_without_device_vectors():
    with pytest.raises(MeasureError, match="per-device"):
        measure.noise_by_device({"frequency": np.array([1.0, 2.0]), "onoise_spectrum": np.ones(2)})


def test_noise_by_device_fails_on_an_unreadable_name():
    vectors = noise_vectors(3.0, 4.0)
    vectors["onoise.M_XM2.a"] = vectors.pop("onoise.m.xint.xctia.xm1.msky130_fd_pr__nfet_01v8")
    with pytest.raises(MeasureError, match="unreadable"):
        measure.noise_by_device(vectors)


@pytest.mark.parametrize("path, block", [("xint.xctia.xm1.msky130_fd_pr__nfet_01v8", "xint.xctia"),
                                         ("xint.xcore.x599.x0.rbody", "xint.xcore"),
                                         ("xint.xbt0.x0.msky130_fd_pr__nfet_01v8", "xint.xbt0"),
                                         ("xvref_i.rsrc", "xvref_i")])
def test_block_of_a_device(path, block):
    assert measure.block_of(path) == block


def test_capacitance_from_admittance():
    frequency = np.array([1e4, 1e5])
    voltage = 1 / (1j * 2 * np.pi * frequency * 1.4e-12)
    assert measure.capacitance_from_admittance(frequency, np.ones(2), voltage) == pytest.approx([1.4e-12] * 2)


def test_summing_node_splits_the_capacitances():
    frequency = np.logspace(4, 6, 21)
    omega = 2 * np.pi * frequency
    gain = 1e5 / (1 + 1j * frequency / 1e3)
    total, integration = 1.4e-12, 0.2e-12
    summing = 1 / (1j * omega * (total + integration * gain))
    output = -gain * summing
    assert measure.summing_node(frequency, np.ones_like(frequency), summing, output) == pytest.approx((total, integration), rel=1e-6)


def test_summing_node_in_phase_fails():
    frequency = np.logspace(4, 6, 3)
    summing = np.full(3, 1e-3 + 0j)
    with pytest.raises(MeasureError, match="in phase"):
        measure.summing_node(frequency, np.ones(3), summing, -100 * summing)


# ---------------------------------------------------------------------------
# Window mean and line memory
# ---------------------------------------------------------------------------

def test_window_mean_weights_by_time():
    # 1 V for the first 1 us in two points, 3 V for the next 3 us in many: 2.5 V
    time = np.concatenate([[0.0, 1e-6], np.linspace(1e-6 + 1e-12, 4e-6, 301)])
    signal = np.where(time <= 1e-6, 1.0, 3.0)
    assert measure.window_mean(time, signal, 0.0, 4e-6) == pytest.approx(2.5, abs=0.01)
    assert measure.window_mean(time, signal, 2e-6, 4e-6) == pytest.approx(3.0, abs=1e-9)


def test_window_mean_needs_points():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError, match="fewer than 2 points"):
        measure.window_mean(time, time, 2e-6, 3e-6)


@pytest.mark.parametrize("offsets, changes", [([0.0, 0.02, 0.0, -0.02, 0.0], [0.0, 1e-6, 5e-6, -1e-6, -3e-6]),
                                              ([0.0, -0.02, 0.0, 0.02, 0.0], [0.0, -1e-6, -3e-6, 1e-6, 5e-6])])
def test_line_memory_in_either_order(offsets, changes):
    memory, direct = measure.line_memory(offsets, changes)
    assert memory == pytest.approx(8e-6 / 0.04)
    assert direct == pytest.approx(2e-6 / 0.04)


@pytest.mark.parametrize("offsets, changes, message", [
    ([0.0, 0.02, 0.0, -0.02], [0.0, 0.0, 0.0], "4 offsets against 3"),
    ([0.0, 0.02, 0.01, -0.02, 0.0], [0.0] * 5, "more than two frames"),
    ([0.0, 0.02, 0.0, 0.0, -0.02], [0.0] * 5, "no frame after it"),
    ([0.0, 0.001, 0.0, -0.02, 0.0], [0.0] * 5, "not offset both ways"),
])
def test_line_memory_rejects_garbled_runs(offsets, changes, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.line_memory(offsets, changes)
