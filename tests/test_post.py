# ---------------------------------------------------------------------------
# test_post.py  figures printed from known bench data
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from rendi import post


def write(path, columns):
    names = list(columns)
    header = []
    values = []
    for name in names:
        column = np.asarray(columns[name])
        if np.iscomplexobj(column):
            header += [name, name]
            values += [column.real, column.imag]
        else:
            header.append(name)
            values.append(column)
    rows = np.column_stack(values)
    path.write_text(" " + " ".join(header) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found.setdefault(name.strip(), []).append(float(value.split()[0]))
    return found


def run(bench, folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    post.main(["post", bench])


# ---------------------------------------------------------------------------
# Sample-and-hold
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("slopes", [(-20.0, -60.0), (-60.0, -20.0)])
def test_droop_takes_the_worse_copy(tmp_path, monkeypatch, capsys, slopes):
    time = np.linspace(0, 14e-6, 14001)
    sample = np.where(time < 2e-6, 1.8, 0.0)
    after = np.clip(time - 2e-6, 0, None)
    write(tmp_path / "sh_droop.dat", {"time": time, "smp": sample,
                                      "hld_lo": 0.45 + slopes[0] * after, "hld_hi": 1.15 + slopes[1] * after})
    run("sh_droop", tmp_path, monkeypatch)
    assert figures(capsys)["droop_mv"] == [pytest.approx(0.6, rel=1e-3)]


def test_droop_missing_vector_fails(tmp_path, monkeypatch):
    time = np.linspace(0, 14e-6, 141)
    write(tmp_path / "sh_droop.dat", {"time": time, "smp": time * 0, "hld_lo": time * 0})
    with pytest.raises(SystemExit, match="missing vector"):
        run("sh_droop", tmp_path, monkeypatch)


# ---------------------------------------------------------------------------
# Core copy
# ---------------------------------------------------------------------------

def copy_run(errors, blind=9.5e-9):
    """Currents of the three codes, each off its ideal copy by the share given."""
    columns = {}
    for code, error in zip((0, 32, 63), errors):
        columns[f"idet{code}"] = [blind * (168 + code) / 200 * (1 + error)]
        columns[f"iblind{code}"] = [blind]
    return columns


@pytest.mark.parametrize("errors, worst", [((0.001, -0.004, 0.002), 0.4), ((0.002, 0.001, -0.003), 0.3),
                                           ((-0.005, 0.001, 0.002), 0.5)])
def test_copy_takes_the_worst_code(tmp_path, monkeypatch, capsys, errors, worst):
    write(tmp_path / "core_copy.dat", copy_run(errors))
    run("core_copy", tmp_path, monkeypatch)
    found = figures(capsys)
    assert found["copy_err_pct"] == [pytest.approx(worst, rel=1e-6)]
    assert found["err32_pct"] == [pytest.approx(errors[1] * 100, rel=1e-6)]


def test_copy_ideal_is_not_the_pair_alone(tmp_path, monkeypatch, capsys):
    # 9.5 nA at code 63 copies as 11.49 nA; read against 168/200 alone it would be 37.5% high
    write(tmp_path / "core_copy.dat", copy_run((0.0, 0.0, 0.0)))
    run("core_copy", tmp_path, monkeypatch)
    assert figures(capsys)["copy_err_pct"] == [pytest.approx(0.0, abs=1e-9)]


def test_copy_sees_a_reversed_current(tmp_path, monkeypatch, capsys):
    columns = copy_run((0.0, 0.0, 0.0))
    columns["idet32"] = [-columns["idet32"][0]]
    write(tmp_path / "core_copy.dat", columns)
    run("core_copy", tmp_path, monkeypatch)
    assert figures(capsys)["copy_err_pct"] == [pytest.approx(200.0, rel=1e-6)]


def test_copy_without_blind_current_fails(tmp_path, monkeypatch):
    write(tmp_path / "core_copy.dat", copy_run((0.0, 0.0, 0.0), blind=0.0))
    with pytest.raises(SystemExit, match="blind diode"):
        run("core_copy", tmp_path, monkeypatch)


def test_copy_missing_code_fails(tmp_path, monkeypatch):
    columns = copy_run((0.0, 0.0, 0.0))
    del columns["idet63"]
    write(tmp_path / "core_copy.dat", columns)
    with pytest.raises(SystemExit, match="missing vector idet63"):
        run("core_copy", tmp_path, monkeypatch)


def test_copy_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "core_copy.dat").write_text(" idet0 iblind0\n 8e-9 x9.5e-9\n")
    with pytest.raises(SystemExit, match="unreadable"):
        run("core_copy", tmp_path, monkeypatch)


# ---------------------------------------------------------------------------
# Blind-diode step
# ---------------------------------------------------------------------------

def blind_step_run(folder, overshoots, low=9.5e-9, high=9.595e-9):
    """Steps at 20 and 420 us; overshoots per diode tag as (up, down), reached 50 us after the edge."""
    time = np.arange(0, 820e-6, 0.1e-6)
    step = np.where((time >= 20e-6) & (time < 420e-6), 95e-12, 0.0)
    columns = {"time": time, "step": step}
    for tag, (up, down) in overshoots.items():
        rise = np.interp(time, [20e-6, 70e-6, 120e-6], [0.0, 1.0 + up, 1.0])
        fall = np.interp(time, [420e-6, 470e-6, 520e-6], [0.0, 1.0 + down, 1.0])
        columns[f"isub_{tag}"] = np.where(time < 420e-6, low + (high - low) * rise, high + (low - high) * fall)
    write(folder / "bdi_step.dat", columns)
    write(folder / "bdi_step_low.dat", {f"isub_{tag}": [low] for tag in overshoots})
    write(folder / "bdi_step_high.dat", {f"isub_{tag}": [high] for tag in overshoots})


@pytest.mark.parametrize("up, down", [(0.04, 0.12), (0.12, 0.04)])
def test_blind_step_worst_direction(tmp_path, monkeypatch, capsys, up, down):
    blind_step_run(tmp_path, {"c05": (0.0, 0.0), "c1": (up, down), "c2": (0.02, 0.01)})
    run("bdi_step", tmp_path, monkeypatch)
    found = figures(capsys)
    assert found["overshoot_pct"] == [pytest.approx(0.0, abs=1e-6), pytest.approx(12.0, abs=0.01), pytest.approx(2.0, abs=0.01)]
    assert found["overshoot_c1_up_pct"] == [pytest.approx(up * 100, abs=0.01)]
    assert found["step_c1_pct"] == [pytest.approx(1.0, abs=1e-3)]
    # 0.1% of 9.595 nA is about a tenth of the step, reached 45 us into the 50 us rise
    assert found["settle_c05_up_us"] == [pytest.approx(45.0, abs=0.2)]


def test_blind_step_without_its_operating_point_fails(tmp_path, monkeypatch):
    blind_step_run(tmp_path, {"c05": (0.0, 0.0), "c1": (0.0, 0.0), "c2": (0.0, 0.0)})
    (tmp_path / "bdi_step_high.dat").unlink()
    with pytest.raises(SystemExit, match="no such data file"):
        run("bdi_step", tmp_path, monkeypatch)


def test_blind_step_off_its_operating_point_fails(tmp_path, monkeypatch):
    blind_step_run(tmp_path, {"c05": (0.0, 0.0), "c1": (0.0, 0.0), "c2": (0.0, 0.0)})
    write(tmp_path / "bdi_step_low.dat", {f"isub_{tag}": [9.6e-9] for tag in ("c05", "c1", "c2")})
    with pytest.raises(SystemExit, match="from its operating point"):
        run("bdi_step", tmp_path, monkeypatch)


def test_blind_step_missing_diode_fails(tmp_path, monkeypatch):
    blind_step_run(tmp_path, {"c05": (0.0, 0.0), "c1": (0.0, 0.0)})
    with pytest.raises(SystemExit, match="missing vector"):
        run("bdi_step", tmp_path, monkeypatch)


def test_blind_step_flat_source_fails(tmp_path, monkeypatch):
    blind_step_run(tmp_path, {"c05": (0.0, 0.0), "c1": (0.0, 0.0), "c2": (0.0, 0.0)})
    data = (tmp_path / "bdi_step.dat").read_text().splitlines()
    flat = [data[0]] + [" ".join(line.split()[:1] + ["0"] + line.split()[2:]) for line in data[1:]]
    (tmp_path / "bdi_step.dat").write_text("\n".join(flat) + "\n")
    with pytest.raises(SystemExit, match="does not step"):
        run("bdi_step", tmp_path, monkeypatch)


# ---------------------------------------------------------------------------
# Stability
# ---------------------------------------------------------------------------

def test_stability_prints_every_configuration(tmp_path, monkeypatch, capsys):
    frequency = np.logspace(1, 9, 401)
    columns = {"frequency": frequency}
    for tag, second in (("rst", 30e6), ("int", 3e6), ("hold", 10e6), ("smp", 20e6), ("low", 5e6), ("clamp", 8e6)):
        loop = 1e4 / ((1 + 1j * frequency / 1e2) * (1 + 1j * frequency / second))
        columns[f"inj_{tag}"] = np.ones_like(loop)
        columns[f"fb_{tag}"] = loop / (1 + loop)
    write(tmp_path / "ctia_stab.dat", columns)
    run("ctia_stab", tmp_path, monkeypatch)
    found = figures(capsys)
    assert len(found["pm_deg"]) == 6
    assert found["pm_int_deg"][0] < found["pm_low_deg"][0] < found["pm_clamp_deg"][0] < found["pm_rst_deg"][0]
    # GBW 1 MHz against a second pole at 3 MHz: unity near 0.95 MHz, 72.4 degrees
    assert found["pm_int_deg"][0] == pytest.approx(72.4, abs=0.5)


def blind_loops(folder, seconds, currents=(9.5e-9, 1.2e-9), copies=(11.4e-9, 1.3e-9), floors=(80e-12, 30e-12)):
    """Integrator to unity at 5 kHz, then the BLIND pole of each loop."""
    frequency = np.logspace(0, 7, 281)
    columns = {"frequency": frequency}
    for tag, second in zip(("c05", "c1", "c2", "law_c05", "law_c1", "law_c2"), seconds):
        loop = 5e3 / (1j * frequency) / (1 + 1j * frequency / second)
        columns[f"inj_{tag}"] = np.ones_like(loop)
        columns[f"fb_{tag}"] = loop / (1 + loop)
    write(folder / "bdi_stab.dat", columns)
    write(folder / "bdi_stab_op.dat", {"iblind": [currents[0]], "iblind_law": [currents[1]],
                                       "icopy": [copies[0]], "icopy_law": [copies[1]],
                                       "ifloor": [floors[0]], "ifloor_law": [floors[1]]})


def test_blind_loop_reads_every_loop_and_both_currents(tmp_path, monkeypatch, capsys):
    blind_loops(tmp_path, (80e3, 40e3, 20e3, 20e3, 10e3, 5e3))
    run("bdi_stab", tmp_path, monkeypatch)
    found = figures(capsys)
    assert found["iblind_na"] == [pytest.approx(9.5)]
    assert found["iblind_law_na"] == [pytest.approx(1.2)]
    assert found["copy_ratio"] == [pytest.approx(1.2)]
    assert found["copy_law_ratio"] == [pytest.approx(1.3 / 1.2, rel=1e-4)]
    assert found["floor_pa"] == [pytest.approx(80)]
    assert found["floor_law_pa"] == [pytest.approx(30)]
    assert len(found["pm_deg"]) == 6
    assert found["pm_law_c2_deg"][0] < found["pm_c2_deg"][0] < found["pm_c05_deg"][0]
    # Pole at the integrator's 5 kHz: unity at 3.93 kHz, 90 - atan(0.786) = 51.8 deg
    assert found["pm_law_c2_deg"][0] == pytest.approx(51.8, abs=0.3)
    assert found["unity_law_c2_khz"][0] == pytest.approx(3.93, rel=0.02)


def test_blind_loop_without_blind_current_fails(tmp_path, monkeypatch):
    blind_loops(tmp_path, (80e3,) * 6, currents=(9.5e-9, -1e-12))
    with pytest.raises(SystemExit, match="iblind_law is -1e-12 A"):
        run("bdi_stab", tmp_path, monkeypatch)


def test_blind_loop_copy_is_over_its_own_blind_current(tmp_path, monkeypatch, capsys):
    blind_loops(tmp_path, (80e3,) * 6, currents=(1.2e-9, 9.5e-9), copies=(2.4e-9, 4.75e-9))
    run("bdi_stab", tmp_path, monkeypatch)
    found = figures(capsys)
    assert found["copy_ratio"] == [pytest.approx(2.0)]
    assert found["copy_law_ratio"] == [pytest.approx(0.5)]


def test_blind_loop_without_floor_current_fails(tmp_path, monkeypatch):
    blind_loops(tmp_path, (80e3,) * 6, floors=(80e-12, 0.0))
    with pytest.raises(SystemExit, match="ifloor_law is 0 A"):
        run("bdi_stab", tmp_path, monkeypatch)


def test_blind_loop_missing_copy_current_fails(tmp_path, monkeypatch):
    blind_loops(tmp_path, (80e3,) * 6)
    write(tmp_path / "bdi_stab_op.dat", {"iblind": [9.5e-9], "iblind_law": [1.2e-9],
                                        "ifloor": [80e-12], "ifloor_law": [30e-12]})
    with pytest.raises(SystemExit, match="icopy"):
        run("bdi_stab", tmp_path, monkeypatch)


def test_blind_loop_without_operating_point_fails(tmp_path, monkeypatch):
    blind_loops(tmp_path, (80e3,) * 6)
    (tmp_path / "bdi_stab_op.dat").unlink()
    with pytest.raises(SystemExit, match="no such data file"):
        run("bdi_stab", tmp_path, monkeypatch)


def test_blind_loop_missing_law_loop_fails(tmp_path, monkeypatch):
    frequency = np.logspace(0, 7, 281)
    loop = 5e3 / (1j * frequency) / (1 + 1j * frequency / 80e3)
    columns = {"frequency": frequency}
    for tag in ("c05", "c1", "c2"):
        columns[f"inj_{tag}"] = np.ones_like(loop)
        columns[f"fb_{tag}"] = loop / (1 + loop)
    write(tmp_path / "bdi_stab.dat", columns)
    write(tmp_path / "bdi_stab_op.dat", {"iblind": [9.5e-9], "iblind_law": [1.2e-9], "icopy": [11.4e-9],
                                         "icopy_law": [1.3e-9], "ifloor": [80e-12], "ifloor_law": [30e-12]})
    with pytest.raises(SystemExit, match="inj_law_c05"):
        run("bdi_stab", tmp_path, monkeypatch)


def restart_run(folder, start=60e-3, gate_start=1.8):
    """Gate falls from gate_start to 0.8 V over start, then the current rises with a 5 ms time constant."""
    time = np.linspace(0, 1.2, 6001)
    gate = np.where(time < start, gate_start - (gate_start - 0.8) * time / start, 0.8)
    current = np.where(time < start, 0.0, -9.5e-9 * (1 - np.exp(-(time - start) / 5e-3)))
    write(folder / "restart.dat", {"time": time, "isub": current, "gate": gate})
    write(folder / "restart_op.dat", {"isub": [-9.5e-9]})


@pytest.mark.parametrize("start", [60e-3, 300e-3])
def test_restart_time(tmp_path, monkeypatch, capsys, start):
    restart_run(tmp_path, start)
    run("restart", tmp_path, monkeypatch)
    found = figures(capsys)
    # 0.1% band: ln(1000) = 6.91 time constants after the current starts
    assert found["restart_ms"] == [pytest.approx(start * 1e3 + 34.5, abs=0.3)]
    assert found["gate_start_v"] == [pytest.approx(1.8)]


def test_restart_from_a_low_gate_fails(tmp_path, monkeypatch):
    restart_run(tmp_path, gate_start=0.9)
    with pytest.raises(SystemExit, match="Mp gate starts at 0.9 V"):
        run("restart", tmp_path, monkeypatch)


def test_restart_that_never_starts_fails(tmp_path, monkeypatch):
    restart_run(tmp_path, start=1.3)
    with pytest.raises(SystemExit, match="ends 100% from its final value"):
        run("restart", tmp_path, monkeypatch)


def test_restart_without_gate_fails(tmp_path, monkeypatch):
    time = np.linspace(0, 1.2, 101)
    write(tmp_path / "restart.dat", {"time": time, "isub": -9.5e-9 + 0 * time})
    write(tmp_path / "restart_op.dat", {"isub": [-9.5e-9]})
    with pytest.raises(SystemExit, match="gate"):
        run("restart", tmp_path, monkeypatch)


def test_stability_without_file_fails(tmp_path, monkeypatch):
    with pytest.raises(SystemExit, match="no such data file"):
        run("buf_stab", tmp_path, monkeypatch)


# ---------------------------------------------------------------------------
# Channel
# ---------------------------------------------------------------------------

def channel_run(residual, untrimmed, code_first=32, lit=((1e-6, -10.0), (1e-6, -10.0)), lag=0.0):
    """Two dark frames, a raw frame and lit frames, with known slopes, each ramp starting lag late."""
    time = np.arange(0, 150e-6, 20e-9)
    reset = np.zeros_like(time)
    integrate = np.zeros_like(time)
    enable = np.full_like(time, 1.8)
    code = np.full_like(time, 32.0)
    output = np.full_like(time, 1.15)
    dark_slope = -10e-9 / 200e-15
    plan = [(0e-6, 50e-6, untrimmed, code_first, True),
            (60e-6, 50e-6, residual, 42, True),
            (120e-6, 5e-6, 1.0, 42, False)]
    plan += [(130e-6 + 6e-6 * k, length, share, 42, True) for k, (length, share) in enumerate(lit)]
    for start, length, share, value, enabled in plan:
        frame = (time >= start) & (time < start + length + 4e-6)
        reset[frame & (time < start + 2e-6)] = 1.8
        integrate[frame & (time < start + 2e-6 + length)] = 1.8
        code[frame] = value
        if not enabled:
            enable[frame] = 0.0
        # The output ramps while INT is closed and holds once it opens
        after = frame & (time >= start + 2e-6)
        output[after] = 1.15 + share * dark_slope * np.clip(time[after] - start - 2e-6 - lag, 0, length - lag)
    current = np.where(time > 125e-6, 50e-6, 40e-6)
    return {"time": time, "cto": output, "ctl_rst": reset, "ctl_int": integrate, "ctl_suben": enable,
            "code": code, "ivdd": current, "supply": np.full_like(time, 1.8), "hld": output}


@pytest.mark.parametrize("residual, untrimmed", [(0.004, -0.05), (-0.015, 0.06)])
def test_channel_residual_and_spread(tmp_path, monkeypatch, capsys, residual, untrimmed):
    write(tmp_path / "channel.dat", channel_run(residual, untrimmed))
    run("channel", tmp_path, monkeypatch)
    found = figures(capsys)
    assert found["residual_pct"] == [pytest.approx(abs(residual) * 100, rel=1e-3)]
    assert found["residual_signed_pct"] == [pytest.approx(residual * 100, rel=1e-3)]
    assert found["untrimmed_pct"] == [pytest.approx(abs(untrimmed) * 100, rel=1e-3)]
    assert found["untrimmed_signed_pct"] == [pytest.approx(untrimmed * 100, rel=1e-3)]
    assert found["code"] == [42]
    assert found["power_uw"] == [pytest.approx(90.0, rel=1e-3)]


# Share -10 of the dark slope is a 500 mV swing a microsecond, and 0.4% of it is 2 mV. The edges of
# these square controls fall half a 20 ns step early, which leaves 0.1 mV between a 1 us and a
# 0.98 us frame, where an unscaled swing would differ by 10 mV.
@pytest.mark.parametrize("lit, step", [
    (((1e-6, -10.0), (1e-6, -10.0)), 0.0),
    (((1e-6, -10.0), (0.98e-6, -10.0)), 0.0),
    (((1e-6, -10.04), (1e-6, -10.0), (1e-6, -10.0)), 2.0),
    (((1e-6, -10.0), (1e-6, -10.0), (1e-6, -10.04)), 2.0),
])
def test_channel_first_lit_frame_against_the_last(tmp_path, monkeypatch, capsys, lit, step):
    write(tmp_path / "channel.dat", channel_run(0.004, -0.05, lit=lit))
    run("channel", tmp_path, monkeypatch)
    assert figures(capsys)["lit_step_mv"] == [pytest.approx(step, abs=0.15)]


# A ramp that starts 40 ns late: scaling the whole fall of a 0.92 us frame by its length would put
# about 2 mV between it and a 1 us frame of the same slope.
@pytest.mark.parametrize("lit", [((1e-6, -10.0), (0.92e-6, -10.0)), ((0.92e-6, -10.0), (1e-6, -10.0))])
def test_channel_lit_frames_of_unequal_length_with_a_late_ramp(tmp_path, monkeypatch, capsys, lit):
    write(tmp_path / "channel.dat", channel_run(0.004, -0.05, lit=lit, lag=40e-9))
    run("channel", tmp_path, monkeypatch)
    assert figures(capsys)["lit_step_mv"] == [pytest.approx(0.0, abs=0.15)]


def test_channel_needs_two_lit_frames(tmp_path, monkeypatch):
    write(tmp_path / "channel.dat", channel_run(0.004, -0.05, lit=((1e-6, -10.0),)))
    with pytest.raises(SystemExit, match="lit frames"):
        run("channel", tmp_path, monkeypatch)


def steering_run(errors):
    """Dark frames at codes 32, 31, 32 and a raw frame; channel a is off its code's steady slope by errors."""
    time = np.arange(0, 200e-6, 50e-9)
    reset = np.zeros_like(time)
    integrate = np.zeros_like(time)
    enable = np.full_like(time, 1.8)
    code = np.full_like(time, 32.0)
    outputs = {name: np.full_like(time, 1.15) for name in ("cto_a", "cto_31", "cto_32")}
    dark_slope = -10e-9 / 200e-15
    steady = {31: 0.003, 32: -0.002}
    plan = [(0e-6, 50e-6, 32, True), (60e-6, 50e-6, 31, True), (120e-6, 50e-6, 32, True), (180e-6, 5e-6, 31, False)]
    for (start, length, value, enabled), error in zip(plan, list(errors) + [0.0]):
        frame = (time >= start) & (time < start + length + 4e-6)
        reset[frame & (time < start + 2e-6)] = 1.8
        integrate[frame & (time < start + 2e-6 + length)] = 1.8
        code[frame] = value
        after = frame & (time >= start + 2e-6)
        ramp = np.minimum(time[after] - start - 2e-6, length) * dark_slope
        if not enabled:
            enable[frame] = 0.0
            outputs["cto_a"][after] = 1.15 + ramp
            continue
        outputs["cto_a"][after] = 1.15 + (steady[value] + error) * ramp
        outputs[f"cto_{value}"][after] = 1.15 + steady[value] * ramp
    return {"time": time, "ctl_rst": reset, "ctl_int": integrate, "ctl_suben": enable, "code": code, **outputs}


@pytest.mark.parametrize("errors, worst", [((0.0, 0.0, 0.0), 0.0),
                                           ((0.001, 0.0, -0.0003), 0.1),
                                           ((0.0003, 0.0, -0.001), 0.1)])
def test_steering_frames_against_their_codes(tmp_path, monkeypatch, capsys, errors, worst):
    write(tmp_path / "steering.dat", steering_run(errors))
    run("steering", tmp_path, monkeypatch)
    found = figures(capsys)
    assert found["frames"] == [3]
    assert found["step_error_pct"] == [pytest.approx(worst, abs=0.002)]


def test_steering_needs_the_steady_channels(tmp_path, monkeypatch):
    data = steering_run((0.0, 0.0, 0.0))
    del data["cto_31"]
    write(tmp_path / "steering.dat", data)
    with pytest.raises(SystemExit, match="cto_31"):
        run("steering", tmp_path, monkeypatch)


def test_channel_first_dark_frame_must_be_midscale(tmp_path, monkeypatch):
    write(tmp_path / "channel.dat", channel_run(0.004, -0.05, code_first=33))
    with pytest.raises(SystemExit, match="not the search's first trial"):
        run("channel", tmp_path, monkeypatch)


def test_channel_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "channel.dat").write_text(" time cto\n 0 1.15\n 1e-6 nan?\n")
    with pytest.raises(SystemExit):
        run("channel", tmp_path, monkeypatch)


# ---------------------------------------------------------------------------
# Integrator linearity
# ---------------------------------------------------------------------------

def linearity_run(bow, bias_step, slope=0.5e6, held_errors=(0.3e-3, 0.2e-3, 0.1e-3, 0.1e-3, 0.1e-3)):
    """Frames of 1.15 to 1.95 us; at the default slope the ramp crosses the swing in 1.5 us. The
    reset-level sample opens a step before RST falls and holds the reset level plus 0.4 mV."""
    time = np.arange(0, 6.9e-6, 2e-9)
    columns = {"time": time, "ctl_rst": np.where(time < 2e-6, 1.8, 0.0), "ctl_smr": np.where(time < 1.998e-6, 1.8, 0.0)}
    for frame, length, error in zip((1, 2, 3, 4, 5), (1.15e-6, 1.35e-6, 1.55e-6, 1.75e-6, 1.95e-6), held_errors):
        open_at = 2e-6 + length
        columns[f"ctl_int_{frame}"] = np.where(time < open_at, 1.8, 0.0)
        columns[f"ctl_smp_{frame}"] = np.where((time > open_at + 1e-6) & (time < open_at + 2e-6), 1.8, 0.0)
        ramp = np.clip(time - 2e-6, 0, length)
        output = 1.2 - slope * ramp + bow * (ramp / length) ** 2
        held = np.where(time > open_at + 1e-6, output[-1] + error + 0.4e-3, 0.45)
        held_reset = np.full_like(time, 1.2 + 0.4e-3)
        bias = 1.15 + bias_step * ramp / length
        for preset in ("lo", "hi"):
            columns |= {f"cto_{frame}_{preset}": output, f"hld_{frame}_{preset}": held,
                        f"hldr_{frame}_{preset}": held_reset, f"det_{frame}_{preset}": bias}
    return columns


def test_linearity_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "ctia_lin.dat", linearity_run(bow=0.0, bias_step=2e-3))
    run("ctia_lin", tmp_path, monkeypatch)
    found = figures(capsys)
    assert found["inl_pct"] == [pytest.approx(0.0, abs=1e-3)] * 2
    assert found["frame_lo_us"] == [pytest.approx(1.55, abs=0.01)]
    # frames 1 and 2 end inside the swing (at 0.625 and 0.525 V), and frame 1 holds worst
    assert found["held_hi_error_mv"] == [pytest.approx(0.3, abs=1e-3)]
    assert found["gain_lo_mv_per_fc"] == [pytest.approx(5.0, rel=1e-3)]
    assert max(found["dbias_mv"]) < 2.0 and min(found["dbias_mv"]) > 1.2


def test_linearity_sees_a_bow(tmp_path, monkeypatch, capsys):
    write(tmp_path / "ctia_lin.dat", linearity_run(bow=0.02, bias_step=0.0))
    run("ctia_lin", tmp_path, monkeypatch)
    assert min(figures(capsys)["inl_pct"]) > 0.1


def test_linearity_takes_the_shortest_frame_that_crosses(tmp_path, monkeypatch, capsys):
    write(tmp_path / "ctia_lin.dat", linearity_run(bow=0.0, bias_step=0.0, slope=0.6e6))
    run("ctia_lin", tmp_path, monkeypatch)
    assert figures(capsys)["frame_hi_us"] == [pytest.approx(1.35, abs=0.01)]


def test_held_error_worst_in_either_order(tmp_path, monkeypatch, capsys):
    write(tmp_path / "ctia_lin.dat", linearity_run(bow=0.0, bias_step=0.0, held_errors=(0.1e-3, 0.4e-3, 0.0, 0.0, 0.0)))
    run("ctia_lin", tmp_path, monkeypatch)
    assert figures(capsys)["held_lo_error_mv"] == [pytest.approx(0.4, abs=1e-3)]


def test_linearity_fails_when_no_frame_crosses(tmp_path, monkeypatch):
    write(tmp_path / "ctia_lin.dat", linearity_run(bow=0.0, bias_step=0.0, slope=0.3e6))
    with pytest.raises(SystemExit, match="no frame crosses"):
        run("ctia_lin", tmp_path, monkeypatch)


def test_linearity_needs_the_sequence(tmp_path, monkeypatch):
    columns = linearity_run(bow=0.0, bias_step=0.0)
    columns["ctl_smp_1"] = np.zeros_like(columns["time"])
    write(tmp_path / "ctia_lin.dat", columns)
    with pytest.raises(SystemExit, match="in that order"):
        run("ctia_lin", tmp_path, monkeypatch)


# ---------------------------------------------------------------------------
# Comparator
# ---------------------------------------------------------------------------

def comparator_run(levels, decisions, buffer=0.2e-3, kicks=(1.3e-3, 0.4e-3), delays=None, stuck=None, drawn=10e-6):
    """Decisions every 5 us on held differences (V, signal less reset level), strobe from 3 to 4 us of each."""
    delays = delays or [8e-9] * len(levels)
    rises = [5e-6 * k + 3e-6 for k in range(len(levels))]
    fine = [rise + np.arange(-20e-9, 200e-9, 0.25e-9) for rise in rises]
    edges = [rise + 1e-6 + np.arange(-20e-9, 20e-9, 0.25e-9) for rise in rises]
    time = np.unique(np.concatenate([np.arange(0, rises[-1] + 1.2e-6, 20e-9), *fine, *edges]))

    hold, hold_reset, far, far_reset = (np.full_like(time, 1.15) for _ in range(4))
    strobe, current = np.zeros_like(time), np.zeros_like(time)
    set_bar, clear_bar, out = np.full_like(time, 1.8), np.full_like(time, 1.8), np.full_like(time, 0.9)
    for k, (level, high, delay, rise) in enumerate(zip(levels, decisions, delays, rises)):
        hold[time >= 5e-6 * k] = 1.16 + level
        hold_reset[time >= 5e-6 * k] = 1.16
        strobe += np.interp(time, [rise - 0.5e-9, rise + 0.5e-9, rise + 1e-6 - 0.5e-9, rise + 1e-6 + 0.5e-9],
                            [0, 1.8, 1.8, 0], left=0, right=0)
        after = np.clip(time - rise, 0, None)
        inside = (time > rise) & (time < rise + 1e-6)
        shape = np.where(inside, np.exp(-after / 20e-9) * (1 - np.exp(-after / 1e-9)), 0)
        shape /= np.max(shape)
        far -= kicks[0] * shape
        far_reset -= kicks[1] * shape
        (set_bar if high else clear_bar)[inside & (after > delay)] = 0.0
        out[time > rise + delay + 1e-9] = 0.9 if stuck == k else 1.8 if high else 0.0
        current[inside & (after < 10e-9)] = drawn
    far += hold - 1.15 + buffer
    far_reset += hold_reset - 1.15
    return {"time": time, "hold": hold, "holdr": hold_reset, "far": far, "farr": far_reset, "stb": strobe, "cmpout": out,
            "setb": set_bar, "clearb": clear_bar, "icmp": current}


def comparator_bench(folder, threshold, sense=1, memory=0.0, checks=(1e-3, -1e-3, 1e-3, -1e-3), reverse=False,
                     slow_step=None):
    """Search and check runs of the cmp deck around a comparator with a known threshold and memory.

    The search step slow_step decides late, kicks harder and draws twice the charge.
    """
    def decide(level, previous):
        shift = memory if previous else -memory
        return sense * (level - threshold + shift) > 0

    low, high = -40e-3, 40e-3
    for step in range(12):
        level = low if step == 0 else high if step == 1 else (low + high) / 2
        decided = decide(level, False)
        worst = {"delays": [30e-9], "kicks": (2.6e-3, 0.9e-3), "drawn": 20e-6} if step == slow_step else {}
        write(folder / f"cmp_search_{11 - step if reverse else step}.dat", comparator_run([level], [decided], **worst))
        if step > 1:
            high, low = (level, low) if decided else (high, level)

    levels = [(low + high) / 2 + check for check in checks]
    decisions, previous = [], False
    for level in levels:
        previous = decide(level, previous)
        decisions.append(previous)
    write(folder / "cmp_verify.dat", comparator_run(levels, decisions))


@pytest.mark.parametrize("threshold", [3.2e-3, -7.5e-3])
def test_comparator_offset_both_signs(tmp_path, monkeypatch, capsys, threshold):
    comparator_bench(tmp_path, threshold)
    run("cmp", tmp_path, monkeypatch)
    found = figures(capsys)
    assert found["signed_offset_mv"] == [pytest.approx(threshold * 1e3, abs=0.05)]
    assert found["offset_mv"] == [pytest.approx(abs(threshold) * 1e3, abs=0.05)]
    assert found["bracket_mv"][0] < 0.1
    assert found["buffer_mv"] == [pytest.approx(0.2, abs=1e-3)]
    assert found["comparator_mv"] == [pytest.approx(threshold * 1e3 + 0.2, abs=0.05)]
    assert found["kick_bus_mv"] == [pytest.approx(1.3, rel=0.02)]
    assert found["kick_reset_mv"] == [pytest.approx(0.4, rel=0.02)]
    assert found["delay_ns"] == [pytest.approx(8.0, abs=0.2)]
    # 10 uA for 10 ns from 1.8 V
    assert found["energy_pj"] == [pytest.approx(0.18, rel=0.05)]


@pytest.mark.parametrize("reverse, slow_step", [(False, 2), (True, 2), (False, 11)])
def test_comparator_search_order_and_worst_strobe(tmp_path, monkeypatch, capsys, reverse, slow_step):
    comparator_bench(tmp_path, 2.1e-3, reverse=reverse, slow_step=slow_step)
    run("cmp", tmp_path, monkeypatch)
    found = figures(capsys)
    assert found["signed_offset_mv"] == [pytest.approx(2.1, abs=0.05)]
    assert found["delay_ns"] == [pytest.approx(30.0, abs=0.2)]
    assert found["kick_bus_mv"] == [pytest.approx(2.6, rel=0.02)]
    assert found["kick_reset_mv"] == [pytest.approx(0.9, rel=0.02)]
    assert found["energy_pj"] == [pytest.approx(0.36, rel=0.05)]


def test_comparator_memory_fails(tmp_path, monkeypatch):
    comparator_bench(tmp_path, 1.0e-3, memory=1.5e-3)
    with pytest.raises(SystemExit, match="decisions cross"):
        run("cmp", tmp_path, monkeypatch)


def test_comparator_swapped_sense_fails(tmp_path, monkeypatch):
    comparator_bench(tmp_path, 1.0e-3, sense=-1)
    with pytest.raises(SystemExit, match="decisions cross"):
        run("cmp", tmp_path, monkeypatch)


def test_comparator_without_crossing_fails(tmp_path, monkeypatch, capsys):
    comparator_bench(tmp_path, 60e-3)
    with pytest.raises(SystemExit, match="no threshold lies in the bracket"):
        run("cmp", tmp_path, monkeypatch)
    assert "offset_mv" not in figures(capsys)


def test_comparator_needs_checks_near_the_threshold(tmp_path, monkeypatch):
    comparator_bench(tmp_path, 1.0e-3, checks=(5e-3, -5e-3, 5e-3, -5e-3))
    with pytest.raises(SystemExit, match="on each side of the threshold"):
        run("cmp", tmp_path, monkeypatch)


def test_comparator_undecided_strobe_fails(tmp_path, monkeypatch):
    comparator_bench(tmp_path, 1.0e-3)
    write(tmp_path / "cmp_search_3.dat", comparator_run([0.0], [True], stuck=0))
    with pytest.raises(SystemExit, match="CMPOUT sits at"):
        run("cmp", tmp_path, monkeypatch)


def test_comparator_missing_check_run_fails(tmp_path, monkeypatch):
    comparator_bench(tmp_path, 1.0e-3)
    (tmp_path / "cmp_verify.dat").unlink()
    with pytest.raises(SystemExit, match="no such data file"):
        run("cmp", tmp_path, monkeypatch)


def test_comparator_garbled_run_fails(tmp_path, monkeypatch):
    comparator_bench(tmp_path, 1.0e-3)
    (tmp_path / "cmp_search_5.dat").write_text(" time hold holdr far farr stb cmpout setb clearb icmp\n 0 1.15 1.15 1.15 1.15 0 0 1.8 1.8 x\n")
    with pytest.raises(SystemExit, match="unreadable number"):
        run("cmp", tmp_path, monkeypatch)


# ---------------------------------------------------------------------------
# Array lines
# ---------------------------------------------------------------------------

def array_run(steps, warmup_step=5e-3, vcl_move=0.6e-3, band=(0.0, 0.0), moves=(0.0, 0.0, 0.0, 0.0, 0.0),
              offsets=(0.0, 20e-3, 0.0, -20e-3, 0.0)):
    """Five 5 us frames as the array bench runs them: RST to 2 us, INT to 3 us and SMP from 4 to 5 us of
    each, with both samples closed for the first 0.2 us. The array's read-out moves by `steps` after the
    warm-up frame and the single column's holds -0.5 V. The band column is lit in frame 3 and reads
    band[0] in frame 2 and band[1] in frame 4. The stepped column's VCL sits offsets[k] above the single
    column's in the hold of frame k, and its read-out moves[k] from the single column's."""
    time = np.linspace(0, 28.6e-6, 28601)
    phase = time % 5e-6
    reset = np.where(phase < 2e-6, 1.8, 0.0)
    integrate = np.where(phase < 3e-6, 1.8, 0.0)
    sample = np.where((phase >= 4e-6) | (time < 0.2e-6), 1.8, 0.0)

    def held(values):
        signal = np.full_like(time, -0.5)
        for frame, value in enumerate(values):
            signal[time >= 5e-6 * (frame + 1)] = -0.5 + value
        return signal

    shared = held([warmup_step] + list(steps))
    single = held([0.0] * 5)
    band_readout = held([0.0, 0.0, band[0], 0.3, band[1]])
    light = np.where((time >= 15.3e-6) & (time < 20.3e-6), 3e-6, 100e-9)
    vcl = 1.15 + vcl_move * np.sin(np.pi * time / 5e-6) ** 2
    step_line = np.full_like(time, 1.15)
    for frame, offset in enumerate(offsets):
        step_line[(time >= 5e-6 * frame + 3e-6) & (time < 5e-6 * (frame + 1))] += offset
    return {"time": time, "ctl_rst": reset, "ctl_int": integrate, "ctl_smp": sample,
            "readout_array": shared, "readout_single": single, "readout_band": band_readout,
            "readout_step": held(list(moves)),
            "vref_array": np.full_like(time, 1.15), "vcl_array": vcl,
            "vref_single": np.full_like(time, 1.15), "vcl_single": np.full_like(time, 1.15),
            "vcl_band": np.full_like(time, 1.15), "vcl_step": step_line, "light_band": light,
            **{f"blind_{column}": np.full_like(time, 1.1503) for column in ("array", "single", "band", "step")}}


@pytest.mark.parametrize("steps, worst", [([0.01e-3, -0.04e-3, 0.02e-3, 0.0], 0.04),
                                          ([0.0, 0.02e-3, -0.04e-3, 0.01e-3], 0.04)])
def test_array_change_is_the_worst_frame_after_warmup(tmp_path, monkeypatch, capsys, steps, worst):
    write(tmp_path / "array.dat", array_run(steps))
    run("array", tmp_path, monkeypatch)
    found = figures(capsys)
    assert found["change_mv"] == [pytest.approx(worst, abs=1e-4)]
    assert found["vcl_array_mv"] == [pytest.approx(0.6, abs=1e-3)]
    assert found["vref_array_mv"] == [pytest.approx(0.0, abs=1e-6)]


@pytest.mark.parametrize("band, step", [((0.02e-3, 0.15e-3), 0.13), ((0.15e-3, 0.02e-3), 0.13)])
def test_array_band_step_is_after_less_before_the_lit_frame(tmp_path, monkeypatch, capsys, band, step):
    write(tmp_path / "array.dat", array_run([0.0] * 4, band=band))
    run("array", tmp_path, monkeypatch)
    assert figures(capsys)["band_step_mv"] == [pytest.approx(step, abs=1e-4)]


# The frame after the raised hold reads 3 uV high and the frame after the lowered one 1 uV low:
# 4 uV over 40 mV is 0.1 uV/mV of memory, and the holds' own frames give 0.05 uV/mV directly
@pytest.mark.parametrize("moves, offsets", [((0.0, 1e-6, 3e-6, -1e-6, -1e-6), (0.0, 20e-3, 0.0, -20e-3, 0.0)),
                                            ((0.0, -1e-6, -1e-6, 1e-6, 3e-6), (0.0, -20e-3, 0.0, 20e-3, 0.0))])
def test_array_line_memory_from_the_frames_after_each_offset(tmp_path, monkeypatch, capsys, moves, offsets):
    write(tmp_path / "array.dat", array_run([0.0] * 4, moves=moves, offsets=offsets))
    run("array", tmp_path, monkeypatch)
    found = figures(capsys)
    assert found["vcl_memory_uv_per_mv"] == [pytest.approx(0.1, abs=1e-3)]
    assert found["vcl_direct_uv_per_mv"] == [pytest.approx(0.05, abs=1e-3)]


def test_array_line_memory_needs_an_offset_both_ways(tmp_path, monkeypatch):
    write(tmp_path / "array.dat", array_run([0.0] * 4, offsets=(0.0, 20e-3, 0.0, 0.0, 0.0)))
    with pytest.raises(SystemExit, match="not offset both ways"):
        run("array", tmp_path, monkeypatch)


def test_array_band_needs_a_lit_frame(tmp_path, monkeypatch):
    columns = array_run([0.0] * 4)
    columns["light_band"] = np.full_like(columns["time"], 100e-9)
    write(tmp_path / "array.dat", columns)
    with pytest.raises(SystemExit, match="brighter than every other"):
        run("array", tmp_path, monkeypatch)


@pytest.mark.parametrize("missing", ["readout_single", "readout_band", "vcl_step"])
def test_array_needs_every_read_out(tmp_path, monkeypatch, missing):
    columns = array_run([0.0] * 4)
    del columns[missing]
    write(tmp_path / "array.dat", columns)
    with pytest.raises(SystemExit, match=missing):
        run("array", tmp_path, monkeypatch)


def test_array_needs_a_settled_blind_diode(tmp_path, monkeypatch):
    columns = array_run([0.0] * 4)
    columns["blind_band"] = 0.77 + 1e-3 * columns["time"] / 1e-6
    write(tmp_path / "array.dat", columns)
    with pytest.raises(SystemExit, match="band column's blind diode sits -380.0 mV"):
        run("array", tmp_path, monkeypatch)


def test_array_needs_frames_after_warmup(tmp_path, monkeypatch):
    columns = array_run([0.0] * 4)
    short = columns["time"] < 9e-6
    write(tmp_path / "array.dat", {name: values[short] for name, values in columns.items()})
    with pytest.raises(SystemExit, match="needs more than"):
        run("array", tmp_path, monkeypatch)


def test_linearity_needs_the_reset_level_before_the_ramp(tmp_path, monkeypatch):
    columns = linearity_run(0.0, 0.0)
    columns["ctl_smr"] = np.where(columns["time"] < 2.1e-6, 1.8, 0.0)
    write(tmp_path / "ctia_lin.dat", columns)
    with pytest.raises(SystemExit, match="does not open before RST falls"):
        run("ctia_lin", tmp_path, monkeypatch)


# Noise
# ---------------------------------------------------------------------------

NOISE_GRID = np.linspace(1e3, 5e6, 5000)
CAPACITANCES = {"total": 1.6e-12, "integration": 0.2e-12, "side": 1.2e-12}
DENSITIES = {"xm1": 20e-9, "rsrc": 2e-9, "core": 5e-9, "sample": 5e-9, "switch": 50e-9, "reset": 7e-9,
             "buffer": 3e-9, "bus": 4e-9}


def write_noise(path, frequency, devices):
    """A noise plot as wrdata all writes it: the scale twice, device totals, their parts, the total."""
    columns = [("frequency", frequency), ("frequency", frequency), ("inoise_spectrum", np.ones_like(frequency))]
    for name, density in devices.items():
        columns.append((name, np.full_like(frequency, density)))
        columns.append((name + "_thermal" if name.startswith("onoise_r") else name + ".id", np.full_like(frequency, 1.0)))
    columns.append(("onoise_spectrum", np.full_like(frequency, math.sqrt(sum(d ** 2 for d in devices.values())))))
    header = " " + " ".join(name for name, _ in columns)
    rows = np.column_stack([values for _, values in columns])
    path.write_text(header + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")


def noise_bench(folder, side_sign=1.0, grid_shift=0.0):
    frequency = NOISE_GRID
    omega = 2 * np.pi * frequency
    gain = 1e4 / (1 + 1j * frequency / 1e3)
    summing = 1 / (1j * omega * (CAPACITANCES["total"] + CAPACITANCES["integration"] * gain))
    clamped = 1 / (1e-4 + side_sign * 1j * omega * CAPACITANCES["side"])
    write(folder / "noise_ac.dat", {"frequency": frequency, "sum": summing, "cto": -gain * summing,
                                    "det": summing, "det_hold": clamped})
    model = "msky130_fd_pr__nfet_01v8"
    write_noise(folder / "noise_det.dat", frequency, {
        f"onoise.m.xint.xctia.xm1.{model}": DENSITIES["xm1"],
        "onoise_r.xvref_i.rsrc": DENSITIES["rsrc"],
        f"onoise.m.xint.xcore.x28.{model}": DENSITIES["core"]})
    write_noise(folder / "noise_smp.dat", frequency, {
        f"onoise.m.xsmp.xctia.xm2.{model}": DENSITIES["sample"],
        f"onoise.m.xsmp.xsh.xmn.{model}": DENSITIES["switch"]})
    write_noise(folder / "noise_reset.dat", frequency, {
        f"onoise.m.xres.xctia.xm2.{model}": DENSITIES["reset"],
        f"onoise.m.xres.xsh.xmnr.{model}": DENSITIES["switch"]})
    write_noise(folder / "noise_hold.dat", frequency + grid_shift, {
        f"onoise.m.xhold.xbuf.xmo.{model}": DENSITIES["buffer"],
        "onoise_r.xbus_h.rwire": DENSITIES["bus"]})


def frozen_band(window, low=NOISE_GRID[0], high=NOISE_GRID[-1]):
    """Integral of the frozen weight: 2 f - sin(2 pi f T) / (pi T) up to 1/(6 T), then 1."""
    corner = 1 / (6 * window)
    rising = 2 * (corner - low) - (math.sin(2 * math.pi * corner * window) - math.sin(2 * math.pi * low * window)) / (math.pi * window)
    return rising + high - corner


def shares_of(capsys_text, term):
    found = {}
    for line in capsys_text.splitlines():
        words = line.split()
        if len(words) == 6 and words[0] == term:
            found[(words[1], words[5])] = float(words[2].rstrip("%"))
    return found


def test_noise_terms_and_shares(tmp_path, monkeypatch, capsys):
    noise_bench(tmp_path)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    run("noise", tmp_path, monkeypatch)
    text = capsys.readouterr().out
    found = {line.split(" = ")[0]: float(line.split(" = ")[1].split()[0]) for line in text.splitlines() if " = " in line}

    kelvin = 300.15
    boltzmann = 1.380649e-23
    ratio = CAPACITANCES["side"] / CAPACITANCES["integration"]
    amplifier = ratio * math.hypot(DENSITIES["xm1"], DENSITIES["rsrc"]) * math.sqrt(frozen_band(1e-6))
    # The core's density at DET reaches CTO as 1e7 / f, integrated over 1 us, less the tail above the sweep
    current = DENSITIES["core"] * 1e7 * math.sqrt(2 * math.pi ** 2 * 1e-6 - 2 / NOISE_GRID[-1])
    sample = DENSITIES["sample"] * math.sqrt(frozen_band(3e-6))
    reset_sample = DENSITIES["reset"] * math.sqrt(frozen_band(3e-6))
    buffer = math.hypot(DENSITIES["buffer"], DENSITIES["bus"]) * math.sqrt(NOISE_GRID[-1] - NOISE_GRID[0])
    reset = math.sqrt(boltzmann * kelvin * CAPACITANCES["total"]) / CAPACITANCES["integration"]
    # Two hold capacitors
    hold = math.sqrt(2 * boltzmann * kelvin / 2e-12)
    assert found["c_t_pf"] == pytest.approx(1.6, rel=1e-4)
    assert found["cint_ff"] == pytest.approx(200, rel=1e-4)
    assert found["c_det_pf"] == pytest.approx(1.2, rel=1e-4)
    assert found["amplifier_uv"] == pytest.approx(amplifier * 1e6, rel=1e-3)
    assert found["current_uv"] == pytest.approx(current * 1e6, rel=5e-3)
    assert found["sample_uv"] == pytest.approx(sample * 1e6, rel=1e-3)
    assert found["reset_sample_uv"] == pytest.approx(reset_sample * 1e6, rel=1e-3)
    assert found["buffer_uv"] == pytest.approx(buffer * 1e6, rel=1e-3)
    assert found["reset_uv"] == pytest.approx(reset * 1e6, rel=1e-4)
    assert found["hold_uv"] == pytest.approx(hold * 1e6, rel=1e-4)
    terms = ("reset", "amplifier", "current", "sample", "reset_sample", "hold", "buffer")
    assert found["out_uv"] == pytest.approx(math.sqrt(sum(found[f"{t}_uv"] ** 2 for t in terms)), rel=1e-5)

    share = DENSITIES["xm1"] ** 2 / (DENSITIES["xm1"] ** 2 + DENSITIES["rsrc"] ** 2) * 100
    assert shares_of(text, "amplifier") == {("device", "xint.xctia.xm1"): pytest.approx(share, abs=1e-3),
                                            ("device", "xvref_i.rsrc"): pytest.approx(100 - share, abs=1e-3),
                                            ("block", "xint.xctia"): pytest.approx(share, abs=1e-3),
                                            ("block", "xvref_i"): pytest.approx(100 - share, abs=1e-3)}
    assert shares_of(text, "sample") == {("device", "xsmp.xctia.xm2"): 100.0, ("block", "xsmp.xctia"): 100.0}
    assert shares_of(text, "reset_sample") == {("device", "xres.xctia.xm2"): 100.0, ("block", "xres.xctia"): 100.0}
    assert shares_of(text, "buffer")[("device", "xbus_h.rwire")] == pytest.approx(64.0, abs=1e-3)


def test_noise_missing_sample_run_fails(tmp_path, monkeypatch):
    noise_bench(tmp_path)
    (tmp_path / "noise_smp.dat").unlink()
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(SystemExit, match="no such data file"):
        run("noise", tmp_path, monkeypatch)


def test_noise_lost_device_fails(tmp_path, monkeypatch):
    noise_bench(tmp_path)
    path = tmp_path / "noise_det.dat"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    drop = names.index("onoise_r.xvref_i.rsrc")
    path.write_text("\n".join(" ".join(w for k, w in enumerate(line.split()) if k != drop) for line in lines) + "\n")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(SystemExit, match="add up"):
        run("noise", tmp_path, monkeypatch)


def test_noise_garbled_run_fails(tmp_path, monkeypatch):
    noise_bench(tmp_path)
    path = tmp_path / "noise_hold.dat"
    path.write_text(path.read_text().replace("e-09", "e-0x", 1))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(SystemExit, match="unreadable number"):
        run("noise", tmp_path, monkeypatch)


def test_noise_sweeps_on_other_grids_fail(tmp_path, monkeypatch):
    noise_bench(tmp_path, grid_shift=10.0)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(SystemExit, match="AC sweep's frequencies"):
        run("noise", tmp_path, monkeypatch)


def test_noise_negative_side_capacitance_fails(tmp_path, monkeypatch):
    noise_bench(tmp_path, side_sign=-1.0)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(SystemExit, match="DET side's capacitance"):
        run("noise", tmp_path, monkeypatch)


def test_noise_needs_the_temperature(tmp_path, monkeypatch):
    noise_bench(tmp_path)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_TEMP"):
        run("noise", tmp_path, monkeypatch)


# Bright frame
# ---------------------------------------------------------------------------

def bright_run(held=(0.66, 0.66, 0.2, 0.6605, 0.66), lights=(100e-9, 100e-9, 3e-6, 100e-9, 100e-9),
               peaks=(2e-3, 2e-3, 60e-3, 2e-3, 2e-3), droop=0.0):
    """Frames of 5 us on the logic's timing, each with its held value, light and DET bump."""
    time = np.arange(0, 28.7e-6, 10e-9)
    reset, integrate, sample = (np.zeros_like(time) for _ in range(3))
    light = np.full_like(time, lights[0])
    hold = np.full_like(time, 0.5)
    output = np.full_like(time, 1.15)
    detector = np.full_like(time, 1.15)
    for k in range(len(held) + 1):
        start = 5e-6 * k
        reset[(time >= start) & (time < start + 2e-6)] = 1.8
        integrate[(time >= start) & (time < start + 3e-6)] = 1.8
        if k == len(held):
            reset[time >= start] = 1.8
            integrate[time >= start] = 1.8
            break
        sample[(time >= start + 4e-6) & (time < start + 5e-6)] = 1.8
        light[time >= start + 0.3e-6] = lights[k]
        after = time >= start + 4e-6
        hold[after] = held[k] + droop * np.clip(time[after] - start - 5e-6, 0, None)
        ramp = (time >= start + 2e-6) & (time < start + 5e-6)
        output[ramp] = 1.15 + (held[k] - 1.15) * np.clip((time[ramp] - start - 2e-6) / 1e-6, 0, 1)
        output[(time >= start) & (time < start + 2e-6)] = 1.15
        bump = ramp & (time < start + 4e-6)
        detector[bump] = 1.15 + peaks[k] * (1 - np.abs(time[bump] - start - 3e-6) / 1e-6)
    return {"time": time, "ctl_rst": reset, "ctl_int": integrate, "ctl_smp": sample, "light": light,
            "cto": output, "hld": hold, "bus": hold - 0.5e-3, "det": detector, "ref": np.full_like(time, 1.15)}


@pytest.mark.parametrize("after, step", [(0.6605, 0.5), (0.659, 1.0), (0.66, 0.0)])
def test_bright_step_either_sign(tmp_path, monkeypatch, capsys, after, step):
    write(tmp_path / "bright.dat", bright_run(held=(0.66, 0.66, 0.2, after, 0.66)))
    run("bright", tmp_path, monkeypatch)
    found = figures(capsys)
    assert found["step_mv"] == [pytest.approx(step, abs=1e-3)]
    assert found["step_hold_mv"] == [pytest.approx(step, abs=1e-3)]
    assert found["det_excursion_mv"] == [pytest.approx(60.0, rel=1e-3)]
    assert found["cto_bright_v"] == [pytest.approx(0.2, abs=1e-6)]


def test_bright_compares_the_frames_either_side(tmp_path, monkeypatch, capsys):
    write(tmp_path / "bright.dat", bright_run(held=(0.65, 0.66, 0.2, 0.6605, 0.67)))
    run("bright", tmp_path, monkeypatch)
    assert figures(capsys)["step_mv"] == [pytest.approx(0.5, abs=1e-3)]


# The hold node droops 0.1 mV a microsecond after the frame that follows the bright one, so its
# reading 0.9 us after SMP falls is 0.09 mV off the frame before.
def test_bright_reads_the_held_value_after_its_delay(tmp_path, monkeypatch, capsys):
    write(tmp_path / "bright.dat", bright_run(held=(0.66, 0.66, 0.2, 0.66, 0.66), droop=100.0))
    run("bright", tmp_path, monkeypatch)
    assert figures(capsys)["step_mv"] == [pytest.approx(0.0, abs=1e-3)]

    data = bright_run(held=(0.66, 0.66, 0.2, 0.66, 0.66))
    data["hld"] = np.where(data["time"] > 20e-6, 0.66 + 100.0 * (data["time"] - 20e-6), data["hld"])
    data["bus"] = data["hld"] - 0.5e-3
    write(tmp_path / "bright.dat", data)
    run("bright", tmp_path, monkeypatch)
    assert figures(capsys)["step_mv"] == [pytest.approx(0.09, abs=2e-3)]


@pytest.mark.parametrize("peaks", [(2e-3, 5e-3, 60e-3, 3e-3, 1e-3), (1e-3, 3e-3, 60e-3, 5e-3, 2e-3)])
def test_bright_takes_the_worst_normal_frame(tmp_path, monkeypatch, capsys, peaks):
    write(tmp_path / "bright.dat", bright_run(peaks=peaks))
    run("bright", tmp_path, monkeypatch)
    found = figures(capsys)
    assert found["det_normal_mv"] == [pytest.approx(5.0, rel=1e-3)]
    assert found["det_excursion_mv"] == [pytest.approx(60.0, rel=1e-3)]


@pytest.mark.parametrize("lights, reason", [
    ((100e-9,) * 5, "10 times brighter"),
    ((100e-9, 3e-6, 100e-9, 3e-6, 100e-9), "10 times brighter"),
    ((100e-9, 100e-9, 100e-9, 100e-9, 3e-6), "without a frame either side"),
])
def test_bright_needs_one_bright_frame_inside_the_run(tmp_path, monkeypatch, lights, reason):
    write(tmp_path / "bright.dat", bright_run(lights=lights))
    with pytest.raises(SystemExit, match=reason):
        run("bright", tmp_path, monkeypatch)


def test_bright_swapped_sample_fails(tmp_path, monkeypatch):
    data = bright_run()
    data["ctl_smp"], data["ctl_int"] = data["ctl_int"], data["ctl_smp"]
    write(tmp_path / "bright.dat", data)
    with pytest.raises(SystemExit, match="no INT fall, SMP rise and SMP fall"):
        run("bright", tmp_path, monkeypatch)


def test_bright_missing_bus_fails(tmp_path, monkeypatch):
    data = bright_run()
    del data["bus"]
    write(tmp_path / "bright.dat", data)
    with pytest.raises(SystemExit, match="missing vector bus"):
        run("bright", tmp_path, monkeypatch)


def test_bright_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "bright.dat").write_text(" time ctl_rst ctl_int ctl_smp light cto hld bus det ref\n 0 1.8 1.8 0 1e-7 1.15 nan 0.5 1.15 1.15\n")
    with pytest.raises(SystemExit, match="not finite"):
        run("bright", tmp_path, monkeypatch)
