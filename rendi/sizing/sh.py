# ---------------------------------------------------------------------------
# sh.py  switch and hold capacitor of rendi_sh
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from rendi import gmid

CHOLD = 2.0e-12
MIM_DENSITY = 2.0e-15               # F/um2
MIM_DW = 0.15                       # um added to each side by the kit
SAMPLE_TIME = 1.0e-6
SOURCE_R = 10.0e3                   # bench source of sh_droop
KT = 1.380649e-23 * 300.0

NFET = (1.0, 0.15)                  # w, l
PFET = (2.0, 0.35)
SUPPLY = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
LOW, HIGH = 0.45, 1.15


def junction(width):
    return f"ad={width * 0.29:.3f} as={width * 0.29:.3f} pd={2 * (width + 0.29):.2f} ps={2 * (width + 0.29):.2f}"


def on_resistance(corner, pfet_model):
    """Transmission gate resistance over LOW..HIGH, from a 1 mV drop in ngspice."""
    process, temp = gmid.CORNERS[corner]
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    vdd = SUPPLY[corner]
    with tempfile.TemporaryDirectory() as work:
        work = Path(work)
        (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        data = work / "ron.txt"
        deck = "\n".join([
            f"* transmission gate on-resistance {corner}",
            f".lib {lib} {process}",
            f".temp {temp}",
            f"vdd vdd 0 {vdd}",
            "vin a 0 0.8",
            "vdrop a b -0.001",
            f"xn a vdd b 0 {gmid.DEVICES['nfet']} w={NFET[0]} l={NFET[1]} {junction(NFET[0])}",
            f"xp a 0 b vdd {gmid.DEVICES[pfet_model]} w={PFET[0]} l={PFET[1]} {junction(PFET[0])}",
            ".control",
            f"dc vin {LOW} {HIGH} 0.01",
            f"wrdata {data} 0.001/abs(i(vdrop))",
            ".endc",
            ".end",
        ]) + "\n"
        (work / "ron.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "ron.sp"], cwd=work, capture_output=True, text=True)
        if done.returncode != 0 or not data.exists():
            sys.exit(f"sh: ngspice failed at {corner}:\n{done.stdout[-2000:]}")
        values = np.loadtxt(data)
    return values[:, 0], values[:, 1]


def channel_charge(device, length, width, vgs, corner):
    """Gate charge of an on switch, from the table's gate capacitance at that vgs."""
    data = gmid.table(device, corner)
    rows = data[np.isclose(data["l_um"], length)]
    order = np.argsort(rows["vgs"])
    cgg = np.interp(vgs, rows["vgs"][order], rows["cgg_per_um"][order]) * width
    vth = float(np.interp(vgs, rows["vgs"][order], rows["vth"][order]))
    return cgg * max(vgs - vth, 0.0)


def main():
    side = math.sqrt(CHOLD / MIM_DENSITY) - MIM_DW
    print(f"hold capacitor cap_mim_m3_1 w=l={side:.1f}, kT/C {math.sqrt(KT / CHOLD) * 1e6:.0f} uV")
    print(f"switch nfet w={NFET[0]} l={NFET[1]}, pfet_01v8_lvt w={PFET[0]} l={PFET[1]}; dummies half of each")

    print(f"\n{'corner':8} {'pfet':9} {'worst Ron':>10} {'at V':>5} {'tau ns':>7} {'1 us in tau':>11}")
    for corner in gmid.CORNERS:
        for model in ("pfet_lvt", "pfet"):
            level, resistance = on_resistance(corner, model)
            worst = int(np.argmax(resistance))
            tau = (resistance[worst] + SOURCE_R) * CHOLD
            print(f"{corner:8} {model:9} {resistance[worst] / 1e3:8.1f} k {level[worst]:5.2f} "
                  f"{tau * 1e9:7.1f} {SAMPLE_TIME / tau:11.1f}")

    # Pedestal without dummies, half the channel charge onto the hold capacitor
    print()
    for corner in gmid.CORNERS:
        vdd = SUPPLY[corner]
        nfet = channel_charge("nfet", NFET[1], NFET[0], vdd - LOW, corner)
        pfet = channel_charge("pfet_lvt", PFET[1], PFET[0], HIGH, corner)
        print(f"{corner:8} undummied pedestal {-nfet / 2 / CHOLD * 1e3:+.2f} mV at {LOW} V, "
              f"{pfet / 2 / CHOLD * 1e3:+.2f} mV at {HIGH} V")


if __name__ == "__main__":
    main()
