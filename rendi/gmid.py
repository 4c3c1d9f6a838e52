# ---------------------------------------------------------------------------
# gmid.py  gm/ID tables of nfet_01v8 and pfet_01v8 from ngspice
# ---------------------------------------------------------------------------
"""Sweep the kit's core devices in ngspice and look sizes up in the tables.

    python3 -m rendi.gmid [--corner tt|ss_cold|ff_hot]

writes build/gmid/{nfet,pfet}_{corner}.csv. The sizing scripts read them through
table() and the lookups below.
"""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gmid"

# Fixed lengths in um; every sized device uses one of them
LENGTHS = (0.15, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0)
LVT_LENGTHS = (0.35, 0.5, 1.0, 2.0, 4.0, 8.0)
WIDTH = 5.0

CORNERS = {
    "tt": ("tt", 27.0),
    "ss_cold": ("ss", 0.0),
    "ff_hot": ("ff", 70.0),
}

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
    "pfet_lvt": "sky130_fd_pr__pfet_01v8_lvt",
}


def lengths(device):
    return LVT_LENGTHS if device.endswith("_lvt") else LENGTHS

VDS = 0.6
STEP = 0.005


def deck(device, corner, length, data):
    model = DEVICES[device]
    process, temp = CORNERS[corner]
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    area, perim = WIDTH * 0.29, 2 * (WIDTH + 0.29)
    probe = f"@m.xd.m{model}"
    fields = " ".join(f"{probe}[{name}]" for name in ("id", "gm", "gds", "cgg", "vth"))

    # pfet swept as a mirror image: source at the top rail
    if device.startswith("nfet"):
        body = [f"xd d g 0 0 {model} w={WIDTH} l={length} ad={area} as={area} pd={perim} ps={perim}",
                f"vd d 0 {VDS}", "vg g 0 0"]
    else:
        body = [f"xd d g s s {model} w={WIDTH} l={length} ad={area} as={area} pd={perim} ps={perim}",
                "vs s 0 1.8", f"vd d 0 {1.8 - VDS}", "vg g 0 1.8"]
    sweep = "dc vg 0 1.8 {}".format(STEP) if device.startswith("nfet") else "dc vg 1.8 0 -{}".format(STEP)
    return "\n".join([
        f"* gm/ID sweep {device} l={length} {corner}",
        f".lib {lib} {process}",
        f".temp {temp}",
        *body,
        f".save {fields}",
        ".control",
        sweep,
        f"wrdata {data} {fields}",
        ".endc",
        ".end",
    ]) + "\n"


def sweep(device, corner):
    rows = []
    with tempfile.TemporaryDirectory() as work:
        work = Path(work)
        (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        for length in lengths(device):
            data = work / f"{device}_{length}.txt"
            path = work / f"{device}_{length}.sp"
            path.write_text(deck(device, corner, length, data))
            done = subprocess.run(["ngspice", "-b", str(path)], cwd=work, capture_output=True, text=True)
            if done.returncode != 0 or not data.exists():
                sys.exit(f"gmid: ngspice failed for {device} l={length} at {corner}:\n{done.stdout[-2000:]}")
            values = np.loadtxt(data)
            vgate = values[:, 0]
            ident, gm, gds, cgg, vth = (np.abs(values[:, 2 * k + 1]) for k in range(5))
            vgs = vgate if device.startswith("nfet") else 1.8 - vgate
            for k in range(len(vgs)):
                if ident[k] <= 0 or gm[k] <= 0:
                    continue
                rows.append((length, vgs[k], ident[k] / WIDTH, gm[k] / ident[k], gm[k] / max(gds[k], 1e-30),
                             gm[k] / (2 * np.pi * max(cgg[k], 1e-30)), cgg[k] / WIDTH, vth[k]))
    return rows


HEADER = ("l_um", "vgs", "id_per_um", "gm_id", "gm_gds", "ft_hz", "cgg_per_um", "vth")


def write(device, corner, rows):
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / f"{device}_{corner}.csv"
    with path.open("w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(HEADER)
        out.writerows(rows)
    return path


# ---------------------------------------------------------------------------
# Lookups
# ---------------------------------------------------------------------------

def table(device, corner="tt"):
    path = OUT / f"{device}_{corner}.csv"
    if not path.exists():
        sys.exit(f"gmid: {path} is missing; run 'make gmid' first")
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size == 0:
        sys.exit(f"gmid: {path} is empty")
    return data


def at(device, length, gm_id, corner="tt"):
    """Operating point of a device of length l at a given gm/ID, from the strong-inversion side down."""
    data = table(device, corner)
    rows = data[np.isclose(data["l_um"], length)]
    if rows.size == 0:
        raise ValueError(f"no {device} sweep at l={length} um; lengths are {lengths(device)}")
    order = np.argsort(rows["gm_id"])
    rows = rows[order]
    if not rows["gm_id"][0] <= gm_id <= rows["gm_id"][-1]:
        raise ValueError(f"gm/ID {gm_id} is outside {rows['gm_id'][0]:.1f} to {rows['gm_id'][-1]:.1f} for {device} l={length}")
    return {name: float(np.interp(gm_id, rows["gm_id"], rows[name])) for name in HEADER[1:]}


def width(device, length, gm_id, current, corner="tt"):
    """Width in um that carries current (A) at gm/ID, rounded up to 0.01 um."""
    point = at(device, length, gm_id, corner)
    return float(np.ceil(current / point["id_per_um"] * 100) / 100), point


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="all", choices=["all", *CORNERS])
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()
    wanted = [(device, corner) for corner in (CORNERS if args.corner == "all" else [args.corner]) for device in DEVICES]
    with ThreadPoolExecutor(args.jobs) as pool:
        for path in pool.map(lambda pair: write(*pair, sweep(*pair)), wanted):
            print(path.relative_to(ROOT))


if __name__ == "__main__":
    main()
