# ---------------------------------------------------------------------------
# buf.py  sizes of rendi_buf from the gm/ID tables
# ---------------------------------------------------------------------------

import math

from rendi import gmid
from rendi.sizing.bias import vgs_at

VDD = 1.8

# Bias units (rendi_bias)
NFET_UNIT = (2.0, 2.0, 1.0e-6)      # w, l, current
PFET_UNIT = (3.0, 2.0, 1.0e-6)
NFET_CASCODE_W = 2.0                # l = 0.5 at the unit density
PFET_CASCODE_W = 3.0

# Currents
TAIL = 4.0e-6
FOLD = 3.0e-6
OUTPUT = 14.0e-6

# Input pairs
NPAIR_L, NPAIR_GM_ID = 2.0, 20.0
PPAIR_L, PPAIR_GM_ID = 1.0, 15.0
MIRROR_L, MIRROR_GM_ID = 2.0, 16.0
OUTPUT_L, OUTPUT_GM_ID = 0.5, 15.0

# Load and compensation
BUS_C = 5.0e-12                     # both bus capacitors below the crossing
CC = 3.0e-12
MIM_DENSITY = 2.0e-15               # F/um2
MIM_DW = 0.15                       # um added to each side by the kit
RES_SHEET = 325.0                   # ohm/sq
RES_W = 0.35


def units(current, unit):
    return round(current / unit[2])


def rounded(width, step=0.5):
    return round(width / step) * step


def main():
    print(f"{'device':26} {'w um':>6} {'l um':>5} {'m':>3} {'I uA':>6}")
    rows = [
        ("nmos tail (VBN)", *NFET_UNIT[:2], units(TAIL, NFET_UNIT), TAIL),
        ("pmos tail (VBP)", *PFET_UNIT[:2], units(TAIL, PFET_UNIT), TAIL),
        ("fold sources (VBP)", *PFET_UNIT[:2], units(FOLD, PFET_UNIT), FOLD),
        ("output source (VBP)", *PFET_UNIT[:2], units(OUTPUT, PFET_UNIT), OUTPUT),
        ("nfet cascodes (VCN)", NFET_CASCODE_W, 0.5, 1, FOLD - TAIL / 2),
        ("pfet cascodes (VCP)", PFET_CASCODE_W, 0.5, 1, FOLD - TAIL / 2),
    ]
    npair, npoint = gmid.width("nfet", NPAIR_L, NPAIR_GM_ID, TAIL / 2)
    ppair, ppoint = gmid.width("pfet_lvt", PPAIR_L, PPAIR_GM_ID, TAIL / 2)
    mirror, _ = gmid.width("nfet", MIRROR_L, MIRROR_GM_ID, FOLD)
    output, opoint = gmid.width("nfet", OUTPUT_L, OUTPUT_GM_ID, OUTPUT)
    rows += [
        ("nmos pair", rounded(npair), NPAIR_L, 1, TAIL / 2),
        ("pmos pair (lvt)", rounded(ppair), PPAIR_L, 1, TAIL / 2),
        ("fold mirror", rounded(mirror), MIRROR_L, 1, FOLD),
        ("output nfet", rounded(output, 0.1), OUTPUT_L, 1, OUTPUT),
    ]
    for name, width, length, count, current in rows:
        print(f"{name:26} {width:6.2f} {length:5.2f} {count:3d} {current * 1e6:6.2f}")

    # Input range of each pair
    print()
    saturation = 0.15
    for corner in gmid.CORNERS:
        vdd = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}[corner]
        nvgs, _ = vgs_at("nfet", NPAIR_L, TAIL / 2 / rounded(npair), corner)
        pvgs, _ = vgs_at("pfet_lvt", PPAIR_L, TAIL / 2 / rounded(ppair), corner)
        print(f"{corner:8} nmos pair from {nvgs + saturation:.2f} V, pmos pair up to {vdd - saturation - pvgs:.2f} V")

    # Loop estimate
    gm_n = NPAIR_GM_ID * TAIL / 2
    gm_p = PPAIR_GM_ID * TAIL / 2
    gm2 = OUTPUT_GM_ID * OUTPUT
    pole2 = gm2 / (2 * math.pi * BUS_C)
    rz = (CC + BUS_C) / (gm2 * CC)
    side = math.sqrt(CC / MIM_DENSITY) - MIM_DW
    print()
    print(f"crossing {gm_n / (2 * math.pi * CC) / 1e6:.1f} MHz (nmos pair) to {(gm_n + gm_p) / (2 * math.pi * CC) / 1e6:.1f} MHz (both pairs)")
    print(f"output pole {pole2 / 1e6:.1f} MHz on {BUS_C * 1e12:.0f} pF; Rz {rz / 1e3:.1f} kohm cancels it "
          f"(res_high_po w={RES_W} l={math.ceil(rz / RES_SHEET * RES_W):.0f})")
    print(f"Cc {CC * 1e12:.1f} pF, cap_mim_m3_1 w=l={side:.1f}")
    print(f"slew {TAIL / CC / 1e6:.1f} V/us, gain of the nfet output stage {opoint['gm_gds']:.0f}")

    supply = TAIL + 2 * FOLD + OUTPUT
    print(f"\nsupply {supply * 1e6:.1f} uA, {supply * VDD * 1e6:.1f} uW at {VDD} V (budget 50 uW)")


if __name__ == "__main__":
    main()
