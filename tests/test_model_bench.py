# ---------------------------------------------------------------------------
# test_model_bench.py  known answers of the model bench's measurements
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from rendi import model_bench as bench
from rendi.measure import MeasureError


# ---------------------------------------------------------------------------
# Core currents
# ---------------------------------------------------------------------------

EVERY_CODE = {temp: bench.CODES for temp in bench.TEMPS}


def core_log(temps=bench.TEMPS, skip_code=None, blind=9.5e-9, codes=bench.CODES):
    lines = ["Circuit: RENDI model"]
    for temp in temps:
        lines += [f"temp {temp} off", "core = 2.0000000000e-12", f"blind = {blind:.10e}", "dark = 1.0000000000e-08"]
        for code in codes:
            if code == skip_code:
                continue
            ideal = blind * (168 + code) / 200 * 1.01 + 2e-12
            lines += [f"temp {temp} code {code}", f"core = {ideal:.10e}"]
    return "\n".join(lines) + "\n"


def test_core_currents_give_the_mirror_error():
    found = bench.parse_core(core_log(), EVERY_CODE)
    assert found[27]["off"] == pytest.approx(2e-12)
    assert found[27]["blind"] == pytest.approx(9.5e-9)
    assert found[70]["dark"] == pytest.approx(1e-8)
    errors = bench.mirror_errors(found[27])
    assert errors[0] == pytest.approx(0.01, abs=1e-9)
    assert errors[43] == pytest.approx(0.01, abs=1e-9)


def test_a_run_without_codes_gives_the_off_currents():
    found = bench.parse_core(core_log(temps=(70,), codes=()), {70: ()})
    assert found[70]["off"] == pytest.approx(2e-12)
    assert found[70]["codes"] == {}


def test_a_missing_code_or_temperature_fails():
    with pytest.raises(MeasureError):
        bench.parse_core(core_log(skip_code=17), EVERY_CODE)
    with pytest.raises(MeasureError):
        bench.parse_core(core_log(temps=(0, 27)), EVERY_CODE)
    with pytest.raises(MeasureError):
        bench.parse_core("core = 1e-9\n", EVERY_CODE)


def test_a_garbled_current_fails():
    text = core_log().replace("dark = 1.0000000000e-08", "dark = 1.00000Note: Starting dynamic gmin stepping", 1)
    with pytest.raises(MeasureError):
        bench.parse_core(text, EVERY_CODE)
    with pytest.raises(MeasureError):
        bench.parse_core(core_log().replace("core = 2.0000000000e-12", "core = nan", 1), EVERY_CODE)


# ---------------------------------------------------------------------------
# Detector law
# ---------------------------------------------------------------------------

def test_frames_leave_the_law_only_where_it_exceeds_10_na():
    assert bench.frame_law(0, bench.ON_LAW) == bench.ON_LAW
    assert bench.frame_law(27, bench.ON_LAW) == bench.ON_LAW
    assert bench.frame_law(70, bench.ON_LAW) == bench.NOMINAL
    assert bench.frame_law(70, bench.NOMINAL) == bench.NOMINAL


# ---------------------------------------------------------------------------
# Frame parameters
# ---------------------------------------------------------------------------

def reading(cto, hld_first, hld_read, out, reset=-0.4e-3, vref=1.15, r_offset=0.7e-3, through=10e-9):
    """One frame's readings; the reset-level line falls 5 uV a nA through the reset switch."""
    return {"reset": reset, "vref": vref, "cto": cto, "hld_first": hld_first, "hld_read": hld_read, "out": out,
            "out_reset": vref + reset + r_offset - 5e3 * through}


def test_gain_offsets_pedestal_and_buffer():
    # 5 mV/fC, 1 mV pedestal at VREF growing 2 mV per volt, buffer -0.5 mV, droop 1 mV/s
    gain, droop = 5e12, 1e3
    dark, off = 10e-9, 0.0
    low_cto = 1.15 - 0.4e-3 - 1.5e-3 - gain * dark * 1e-6
    high_cto = low_cto - gain * 100e-9 * 1e-6
    entries = []
    for cto in (low_cto, high_cto):
        sampled = cto + 1e-3 + 2e-3 * (1.15 - cto)
        first = sampled + droop * bench.HOLD_FIRST
        read = sampled + droop * bench.HOLD_READ
        entries.append(reading(cto, first, read, read - 0.5e-3, through=dark if cto == low_cto else dark + 100e-9))
    readings = [None, None] + entries
    found = bench.frame_parameters(readings, bench.CALIBRATION_CURRENTS, dark, off)
    assert found["gain"] == pytest.approx(gain, rel=1e-9)
    assert found["v_reset"] == pytest.approx(-0.4e-3, abs=1e-12)
    assert found["v_inject"] == pytest.approx(-1.5e-3, abs=1e-9)
    assert found["ped0"] == pytest.approx(1e-3, abs=1e-9)
    assert found["ped_slope"] == pytest.approx(2e-3, abs=1e-9)
    assert found["buf0"] == pytest.approx(-0.5e-3, abs=1e-9)
    assert found["buf_slope"] == pytest.approx(0.0, abs=1e-9)
    assert found["droop"] == pytest.approx(droop, rel=1e-6)
    assert found["r_offset"] == pytest.approx(0.7e-3, abs=1e-9)
    assert found["r_slope"] == pytest.approx(-5e3, rel=1e-6)


def test_a_gain_of_the_wrong_sign_fails():
    readings = [None, None, reading(0.7, 0.7, 0.7, 0.7), reading(1.1, 1.1, 1.1, 1.1)]
    with pytest.raises(MeasureError):
        bench.frame_parameters(readings, bench.CALIBRATION_CURRENTS, 10e-9, 0.0)


# ---------------------------------------------------------------------------
# Sweep and agreement
# ---------------------------------------------------------------------------

def test_agreement_is_the_worst_frame_after_the_warmup_in_either_order():
    model = [1.0, 1.0, 0.9, 0.8, 0.7]
    transistors = [1.5, 1.0, 0.9010, 0.7970, 0.7]
    assert bench.agreement(model, transistors, 2) == pytest.approx(3e-3)
    assert bench.agreement(model[::-1], transistors[::-1], 0) == pytest.approx(0.5)
    assert bench.agreement(transistors, model, 2) == pytest.approx(3e-3)


def test_agreement_needs_equal_frames():
    with pytest.raises(MeasureError):
        bench.agreement([1.0, 0.9, 0.8], [1.0, 0.9], 1)
    with pytest.raises(MeasureError):
        bench.agreement([1.0, 0.9], [1.0, 0.9], 2)


def test_model_output_is_read_frame_by_frame():
    text = "\n".join([
        "frame 0 start 5.0 us current 0.0000e+00",
        "frame 1 start 15.8 us current 1.0000e-08",
        "held 0 1.1474313",
        "held 1 1.0986762",
    ])
    held, starts = bench.model_held(text, 2)
    assert held == [1.1474313, 1.0986762]
    assert starts == pytest.approx([5.0e-6, 15.8e-6])
    with pytest.raises(MeasureError):
        bench.model_held(text.replace("held 1 1.0986762", ""), 2)


def test_sweep_frames_start_where_the_model_samples():
    starts = bench.sweep_starts([5.0e-6, 15.8e-6, 20.8e-6])
    assert starts == pytest.approx([10.5e-6, 15.5e-6, 20.5e-6])


def test_frame_controls_follow_the_logic():
    reset, reset_sample, integrate, sample = bench.frame_controls([0.0], 1.8)
    reset, reset_sample, integrate, sample = (np.array(points) for points in (reset, reset_sample, integrate, sample))

    def level(points, time):
        return np.interp(time, points[:, 0], points[:, 1])

    assert level(reset, 1.0e-6) == 1.8 and level(reset, 2.5e-6) == 0.0
    assert level(reset_sample, 0.5e-6) == 0.0 and level(reset_sample, 1.5e-6) == 1.8
    assert level(reset_sample, 2.5e-6) == 0.0
    assert level(integrate, 2.5e-6) == 1.8 and level(integrate, 3.5e-6) == 0.0
    assert level(sample, 3.5e-6) == 0.0 and level(sample, 4.5e-6) == 1.8 and level(sample, 5.5e-6) == 0.0


def test_det_excursion_is_the_peak_while_int_is_open():
    time = np.linspace(0, 10e-6, 10001)
    excursion = np.zeros_like(time)
    excursion[(time > 3.2e-6) & (time < 3.3e-6)] = -0.8e-3
    excursion[(time > 8.5e-6) & (time < 8.6e-6)] = 0.5e-3
    excursion[(time > 1.0e-6) & (time < 1.1e-6)] = 5e-3
    assert bench.excursion_peak(time, excursion, [0.0, 5e-6]) == pytest.approx(0.8e-3)
    assert bench.excursion_peak(time, -excursion, [5e-6, 0.0]) == pytest.approx(0.8e-3)
    with pytest.raises(MeasureError):
        bench.excursion_peak(time[:10], excursion[:10], [0.0])
