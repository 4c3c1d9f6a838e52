# ---------------------------------------------------------------------------
# test_merge_extracted.py  merged core netlist from a small known netlist
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from rendi import merge_extracted

CASES = Path(__file__).parent / "cases"
SCHEMATIC = CASES / "merge_schematic.spice"
EXTRACTED = CASES / "merge_extracted.spice"


def merged(tmp_path, extracted=EXTRACTED):
    out = tmp_path / "merged.spice"
    merge_extracted.main(["--extracted", str(extracted), "--schematic", str(SCHEMATIC),
                          "--out", str(out), "--cell", "mini"])
    devices = {}
    for line in out.read_text().splitlines():
        if line.startswith("X"):
            words = line.split()
            params = dict(word.split("=") for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            devices[" ".join(nodes)] = {key: float(value) for key, value in params.items()}
    return out.read_text(), devices


def test_units_merge_with_m_and_mult(tmp_path):
    _, devices = merged(tmp_path)
    group = devices["DA X VSS VSS sky130_fd_pr__nfet_01v8"]
    assert (group["m"], group["mult"], group["w"], group["l"]) == (3, 3, 1, 18)
    # Per-unit junctions, taken by node whichever way each unit was written
    assert group["ad"] == pytest.approx(0.89 / 3, rel=1e-5)
    assert group["as"] == pytest.approx(0.99 / 3, rel=1e-5)
    assert group["pd"] == pytest.approx(8.18 / 3, rel=1e-5)
    assert group["ps"] == pytest.approx(7.58 / 3, rel=1e-5)


def test_fingers_merge_with_nf_and_summed_junctions(tmp_path):
    _, devices = merged(tmp_path)
    cascode = devices["ON VCK DA VSS sky130_fd_pr__nfet_01v8"]
    assert (cascode["nf"], cascode["w"], cascode["l"]) == (2, 1, 1)
    assert "m" not in cascode
    assert (cascode["ad"], cascode["as"]) == (pytest.approx(0.145, rel=1e-5), pytest.approx(0.29, rel=1e-5))
    assert (cascode["pd"], cascode["ps"]) == (pytest.approx(1.58, rel=1e-5), pytest.approx(3.16, rel=1e-5))


def test_single_devices_resistors_and_capacitors_are_kept(tmp_path):
    text, devices = merged(tmp_path)
    assert devices["X X VSS VSS sky130_fd_pr__nfet_01v8"]["m"] == 1
    assert devices["VSS VSS VSS VSS sky130_fd_pr__nfet_01v8"]["m"] == 1
    assert devices["on a_1 VSS sky130_fd_pr__res_high_po_0p35"]["l"] == 12
    for line in ("Cw0 X VSS 1.5e-15", "Cw1 da on 2e-16", "Cw2 DET VSS 3f"):
        assert line in text.splitlines()
    assert text.splitlines()[1] == ".subckt mini X VCK DET VDD VSS"
    assert text.rstrip().endswith(".ends mini")


def test_wrong_count_fails(tmp_path):
    short = tmp_path / "short.spice"
    short.write_text("".join(line for line in EXTRACTED.read_text().splitlines(keepends=True)
                             if not line.startswith("X1 ")))
    with pytest.raises(SystemExit, match="2 drawn, 3 in the schematic"):
        merged(tmp_path, short)


def test_wrong_resistor_length_fails(tmp_path):
    longer = tmp_path / "longer.spice"
    longer.write_text(EXTRACTED.read_text().replace("l=8", "l=16"))
    with pytest.raises(SystemExit, match="resistor length 28"):
        merged(tmp_path, longer)


@pytest.mark.parametrize("good, bad, message", [
    ("Cw1 da on 2e-16", "Cw1 da on 2e-16 junk", "unexpected line"),
    ("ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=18\nX1", "ad=0.2x9 pd=2.58 as=0.29 ps=2.58 w=1 l=18\nX1", "unreadable value"),
])
def test_garbled_netlist_fails(tmp_path, good, bad, message):
    garbled = tmp_path / "garbled.spice"
    text = EXTRACTED.read_text()
    assert good in text
    garbled.write_text(text.replace(good, bad))
    with pytest.raises(SystemExit, match=message):
        merged(tmp_path, garbled)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="no such netlist"):
        merged(tmp_path, tmp_path / "absent.spice")
