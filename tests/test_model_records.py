# ---------------------------------------------------------------------------
# test_model_records.py  known answers of the dark-current range record
# ---------------------------------------------------------------------------

import math

import pytest

from rendi import model_bench as bench
from rendi import model_records as records
from rendi.measure import MeasureError


def run(dark, error, off=2e-12, code=43, ratio=0.95):
    """Core currents of one run whose copy at `code` is off by `error`."""
    blind = ratio * dark
    copy = blind * (168 + code) / 200 * (1 + error) + off
    return {"dark": dark, "blind": blind, "off": off, "codes": {code: copy}}


# ---------------------------------------------------------------------------
# Points and interpolation
# ---------------------------------------------------------------------------

def test_points_span_the_range_in_equal_ratios_with_the_nominal_current():
    points = records.range_points()
    assert len(points) == 17
    assert points[0] == 1e-9 and points[-1] == 300e-9 and 10e-9 in points
    spaced = [point for point in points if point != 10e-9]
    ratios = [later / earlier for earlier, later in zip(spaced, spaced[1:])]
    assert ratios == pytest.approx([300 ** (1 / 15)] * 15)


def test_interpolation_is_linear_in_log_current():
    currents = [1e-9, 10e-9, 100e-9]
    values = [0.01, 0.03, -0.01]
    assert records.interpolate(currents, values, math.sqrt(10) * 1e-9) == pytest.approx(0.02)
    assert records.interpolate(currents, values, math.sqrt(10) * 10e-9) == pytest.approx(0.01)
    assert records.interpolate(currents, values, 100e-9) == pytest.approx(-0.01)
    assert records.interpolate(currents, values[::-1], 1e-9) == pytest.approx(-0.01)


def test_interpolation_never_reaches_beyond_the_runs():
    with pytest.raises(MeasureError):
        records.interpolate([1e-9, 10e-9], [0.0, 1.0], 0.5e-9)
    with pytest.raises(MeasureError):
        records.interpolate([1e-9, 10e-9], [0.0, 1.0], 20e-9)


def test_interpolation_needs_rising_runs_with_one_value_each():
    with pytest.raises(MeasureError):
        records.interpolate([10e-9, 1e-9], [0.0, 1.0], 5e-9)
    with pytest.raises(MeasureError):
        records.interpolate([1e-9, 10e-9], [0.0], 5e-9)
    with pytest.raises(MeasureError):
        records.interpolate([1e-9], [0.0], 1e-9)


# ---------------------------------------------------------------------------
# Residual and the model's currents
# ---------------------------------------------------------------------------

def test_transistor_residual_counts_the_copy_and_the_leakage():
    # 9.5 nA x 211 / 200 = 10.0225 nA copied, 2 pA of leakage on top
    entry = run(10e-9, 0.0)
    expected = 100 * (10e-9 - 10.0225e-9 - 2e-12) / (10e-9 - 2e-12)
    assert records.transistor_residual(entry, 43) == pytest.approx(expected, rel=1e-9)
    assert records.transistor_residual(run(10e-9, -0.02), 43) > 1.5


def test_transistor_residual_without_dark_current_fails():
    entry = run(10e-9, 0.0)
    entry["off"] = 10e-9
    with pytest.raises(MeasureError):
        records.transistor_residual(entry, 43)
    with pytest.raises(KeyError):
        records.transistor_residual(run(10e-9, 0.0), 42)


def test_model_currents_follow_the_runs():
    runs = {1e-9: run(1e-9, 0.004, off=1e-12), 100e-9: run(100e-9, -0.002, off=3e-12)}
    currents, error = records.range_currents(runs, 43, 10e-9)
    assert error == pytest.approx(0.001, abs=1e-9)
    assert currents["dark"] == pytest.approx(10e-9)
    assert currents["blind"] == pytest.approx(9.5e-9)
    assert currents["off"] == pytest.approx(2e-12)
    entry = {**currents, "codes": {43: currents["blind"] * 211 / 200 * (1 + error) + currents["off"]}}
    assert bench.mirror_errors(entry)[43] == pytest.approx(0.001, abs=1e-9)


def test_model_currents_outside_the_runs_fail():
    runs = {1e-9: run(1e-9, 0.0), 100e-9: run(100e-9, 0.0)}
    with pytest.raises(MeasureError):
        records.range_currents(runs, 43, 300e-9)


# ---------------------------------------------------------------------------
# Parameter files
# ---------------------------------------------------------------------------

def frames():
    return {"vref": 1.15, "v_reset": -0.4e-3, "v_inject": -1.7e-3, "gain": 4.9e12, "ped0": 0.0, "ped_slope": 0.0,
            "buf0": -0.4e-3, "buf_slope": 0.0, "droop": 0.0, "r_offset": 0.3e-3, "r_slope": -5e3}


def test_a_parameter_file_holds_every_code(tmp_path):
    path = tmp_path / "range.params"
    errors = {code: 0.001 * code for code in bench.CODES}
    bench.write_parameters(path, "test file", frames(), {"dark": 1e-8, "blind": 9.5e-9, "off": 1e-12}, errors)
    lines = path.read_text().splitlines()
    assert lines[0] == "# test file"
    assert "mirror_error_43  0.043" in lines
    assert len(lines) == 1 + 15 + 64


def test_a_parameter_file_with_a_missing_code_fails(tmp_path):
    errors = {code: 0.0 for code in bench.CODES if code != 17}
    with pytest.raises(MeasureError):
        bench.write_parameters(tmp_path / "short.params", "short", frames(),
                               {"dark": 1e-8, "blind": 9.5e-9, "off": 1e-12}, errors)
