# ---------------------------------------------------------------------------
# test_detector_law.py  temperature law of the bench's detector model
# ---------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

MODELS = Path(__file__).resolve().parents[1] / "benches" / "models.spice"
TEMPS = (0, 27, 70)

# Detector and blind diode on the law at 0.3 V and 0.6 V of reverse bias, and
# the detector off the law at 0.3 V. The shunt's share is the change from 0.3 to
# 0.6 V, because the junction is saturated at both.
DECK = f"""* detector law
.include {MODELS}
Vcom   com   0 1.45
Vhigh  high  0 1.75
Vlaw   a_law   0 1.15
Vblind a_blind 0 1.15
Vwide  a_wide  0 1.15
Vflat  a_flat  0 1.15
Xlaw   a_law   com  detector idark=10n law=1
Xblind a_blind com  detector idark=10n scale=0.95 law=1
Xwide  a_wide  high detector idark=10n law=1
Xflat  a_flat  com  detector idark=10n
.control
set numdgt=8
""" + "".join(f"""option temp={temp}
op
echo "temp {temp}"
print i(vlaw) i(vblind) i(vwide) i(vflat)
""" for temp in TEMPS) + """.endc
.end
"""


@pytest.fixture(scope="module")
def currents(tmp_path_factory):
    folder = tmp_path_factory.mktemp("law")
    (folder / "law.sp").write_text(DECK)
    result = subprocess.run(["ngspice", "-b", "law.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    found, temp = {}, None
    for line in result.stdout.splitlines():
        if match := re.match(r"^temp (\d+)$", line.strip()):
            temp = int(match.group(1))
        elif match := re.match(r"^i\((\w+)\)\s*=\s*(\S+)$", line.strip()):
            found.setdefault(temp, {})[match.group(1)] = float(match.group(2))
    assert sorted(found) == list(TEMPS), result.stdout
    return found


def test_dark_current_doubles_every_9_c(currents):
    for temp in TEMPS:
        assert currents[temp]["vlaw"] == pytest.approx(10e-9 * 2 ** ((temp - 27) / 9), rel=1e-3)
    assert currents[0]["vlaw"] == pytest.approx(1.25e-9, rel=1e-3)
    assert currents[70]["vlaw"] == pytest.approx(274.3e-9, rel=1e-3)


def test_junction_and_shunt_follow_the_law_alike(currents):
    for temp in TEMPS:
        shunt = currents[temp]["vwide"] - currents[temp]["vlaw"]
        assert shunt / currents[temp]["vlaw"] == pytest.approx(0.1, rel=1e-3)


def test_blind_diode_stays_5_percent_below(currents):
    for temp in TEMPS:
        assert currents[temp]["vblind"] / currents[temp]["vlaw"] == pytest.approx(0.95, rel=1e-6)


def test_law_0_holds_10_na(currents):
    for temp in TEMPS:
        assert currents[temp]["vflat"] == pytest.approx(10e-9, rel=1e-3)
