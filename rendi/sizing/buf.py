# ---------------------------------------------------------------------------
# buf.py  sizes of rendi_buf from the gm/ID tables
# ---------------------------------------------------------------------------

import math

from rendi import gmid
from rendi.sizing.bias import vgs_at

VDD = 1.8
SUPPLY = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
DECISION = 1.15                     # VREF, where the comparator reads the bus

# Bias units (rendi_bias)
NFET_UNIT = (2.0, 2.0, 1.0e-6)      # w, l, current
PFET_UNIT = (3.0, 2.0, 1.0e-6)
NFET_CASCODE_DENSITY = 0.5e-6       # A/um at l = 0.5, the VCN unit density
PFET_CASCODE_DENSITY = 1.0e-6 / 3.0

# Currents
NTAIL = 2.0e-6
PTAIL = 2.0e-6
FOLD = 5.0e-6                       # more than both tails together
OUTPUT = 14.0e-6

# Devices (w, l) in um
NPAIR = (16.0, 4.0)
PPAIR = (32.0, 2.0)                 # pfet_01v8_lvt
FOLD_UNIT = (8.0, 16.0)             # pfet_01v8_lvt, 1 uA from the local diode
MIRROR = (2.0, 8.0)
NFET_CASCODE = (8.0, 0.5)
PFET_CASCODE = (36.0, 0.5)
OUTPUT_NFET = (4.8, 0.5)

# The tables stop at l = 8. A device with w and l both halved has the same
# current a square, so the same inversion, and stands in for the source unit.
FOLD_TABLE = (FOLD_UNIT[0] / 2, FOLD_UNIT[1] / 2)

# Threshold mismatch of the kit (sw_mm_vth0): sigma = A / sqrt(w l mult), A in mV um
AVT = {"nfet": 3.356, "pfet": 5.856, "pfet_lvt": 10.89}

# Reset-level follower: one nmos pair into an lvt mirror, the line its only pole
RESET_TAIL = 2.0e-6
RESET_PAIR = (8.0, 4.0)
RESET_MIRROR = (2.0, 4.0)           # pfet_01v8_lvt
RESET_LEVEL = 1.15
CGG_DENSITY = 8.5e-15               # F/um2 of gate, strong inversion

# Load and compensation
BUS_C = 5.0e-12                     # both bus capacitors below the crossing
CC = 1.5e-12
MIM_DENSITY = 2.0e-15               # F/um2
MIM_DW = 0.15                       # um added to each side by the kit
RES_SHEET = 325.0                   # ohm/sq
RES_W = 0.35


def units(current, unit):
    return round(current / unit[2])


def sigma(device, size, count=1):
    return AVT[device] / math.sqrt(size[0] * size[1] * count)


def gm_id(device, size, current, corner="tt"):
    return vgs_at(device, size[1], current / size[0], corner)[1]


def main():
    branch_n, branch_p = NTAIL / 2, PTAIL / 2
    mirror = FOLD - branch_n + branch_p
    fold_units = units(FOLD, (0, 0, 1e-6))
    rows = [
        ("nmos tail (VBN)", "nfet", NFET_UNIT[:2], units(NTAIL, NFET_UNIT), NTAIL, None),
        ("pmos tail (VBP)", "pfet", PFET_UNIT[:2], units(PTAIL, PFET_UNIT), PTAIL, None),
        ("nmos pair", "nfet", NPAIR, 1, branch_n, gm_id("nfet", NPAIR, branch_n)),
        ("pmos pair (lvt)", "pfet_lvt", PPAIR, 1, branch_p, gm_id("pfet_lvt", PPAIR, branch_p)),
        ("local diode sink (VBN)", "nfet", NFET_UNIT[:2], 1, 1.0e-6, None),
        ("fold sources (lvt)", "pfet_lvt", FOLD_UNIT, fold_units, FOLD, gm_id("pfet_lvt", FOLD_TABLE, 1.0e-6)),
        ("pfet cascodes (VCP)", "pfet", PFET_CASCODE, 1, FOLD - branch_n, None),
        ("nfet cascodes (VCN)", "nfet", NFET_CASCODE, 1, mirror - branch_p, None),
        ("fold mirror", "nfet", MIRROR, 1, mirror, gm_id("nfet", MIRROR, mirror)),
        ("output nfet", "nfet", OUTPUT_NFET, 1, OUTPUT, gm_id("nfet", OUTPUT_NFET, OUTPUT)),
        ("output source (VBP)", "pfet", PFET_UNIT[:2], units(OUTPUT, PFET_UNIT), OUTPUT, None),
    ]
    print(f"{'device':24} {'w um':>6} {'l um':>5} {'m':>3} {'I uA':>6} {'gm/ID':>6} {'sigma mV':>9}")
    for name, device, size, count, current, ratio in rows:
        shown = f"{ratio:6.1f}" if ratio else f"{'':6}"
        print(f"{name:24} {size[0]:6.2f} {size[1]:5.2f} {count:3d} {current * 1e6:6.2f} {shown} "
              f"{sigma(device, size, count):9.2f}")
    print(f"cascode densities: pfet {(FOLD - branch_n) / PFET_CASCODE[0] / PFET_CASCODE_DENSITY:.2f}, "
          f"nfet {(mirror - branch_p) / NFET_CASCODE[0] / NFET_CASCODE_DENSITY:.2f} of the unit's")

    # Slewing: every branch keeps current
    print()
    print(f"HLD far below OUT: mirror keeps {(FOLD - NTAIL) * 1e6:.1f} uA against the pmos pair's "
          f"{PTAIL * 1e6:.1f} uA, so the pair never starves")
    print(f"HLD far above OUT: folding node keeps {(FOLD - NTAIL) * 1e6:.1f} uA above the nmos pair's "
          f"{NTAIL * 1e6:.1f} uA")
    print(f"slew {(NTAIL + PTAIL) / CC / 1e6:.1f} V/us either way on Cc, "
          f"{OUTPUT / (BUS_C + CC) / 1e6:.1f} V/us rising on the bus")

    # Input range of each pair
    print()
    saturation = 0.15
    for corner in gmid.CORNERS:
        nvgs, _ = vgs_at("nfet", NPAIR[1], branch_n / NPAIR[0], corner)
        pvgs, _ = vgs_at("pfet_lvt", PPAIR[1], branch_p / PPAIR[0], corner)
        print(f"{corner:8} nmos pair from {nvgs + saturation:.2f} V, "
              f"pmos pair up to {SUPPLY[corner] - saturation - pvgs:.2f} V")

    # Offset: every device's threshold through its gm, against the input pairs' gm
    print()
    gm_n = gm_id("nfet", NPAIR, branch_n) * branch_n
    gm_p = gm_id("pfet_lvt", PPAIR, branch_p) * branch_p
    gm_fold = gm_id("pfet_lvt", FOLD_TABLE, 1.0e-6) * FOLD
    gm_mirror = gm_id("nfet", MIRROR, mirror) * mirror
    for label, gm_in, pmos_on in (("both pairs", gm_n + gm_p, 1), ("nmos pair alone", gm_n, 0)):
        terms = (gm_n * sigma("nfet", NPAIR), pmos_on * gm_p * sigma("pfet_lvt", PPAIR),
                 gm_fold * sigma("pfet_lvt", FOLD_UNIT, fold_units), gm_mirror * sigma("nfet", MIRROR))
        total = math.sqrt(2 * sum(term ** 2 for term in terms)) / gm_in
        print(f"offset sigma, {label:15} {total:.2f} mV (pairs, sources, mirror: "
              + ", ".join(f"{math.sqrt(2) * term / gm_in:.2f}" for term in terms) + ")")
    print(f"at {DECISION} V the nmos pair works alone at ss_cold and both pairs at tt and ff_hot")

    # Loop estimate
    gm2 = gm_id("nfet", OUTPUT_NFET, OUTPUT) * OUTPUT
    pole2 = gm2 / (2 * math.pi * BUS_C)
    rz = (CC + BUS_C) / (gm2 * CC)
    side = math.sqrt(CC / MIM_DENSITY) - MIM_DW
    print()
    print(f"crossing {gm_n / (2 * math.pi * CC) / 1e6:.1f} MHz (nmos pair) to "
          f"{(gm_n + gm_p) / (2 * math.pi * CC) / 1e6:.1f} MHz (both pairs)")
    print(f"settling time constant {CC / gm_p * 1e9:.0f} ns with the pmos pair alone")
    print(f"output pole {pole2 / 1e6:.1f} MHz on {BUS_C * 1e12:.0f} pF; Rz {rz / 1e3:.1f} kohm cancels it "
          f"(res_high_po w={RES_W} l={math.ceil(rz / RES_SHEET * RES_W):.0f})")
    print(f"Cc {CC * 1e12:.1f} pF, cap_mim_m3_1 w=l={side:.1f}")

    supply = PTAIL + 2 * FOLD + OUTPUT + 1.0e-6
    print(f"\nsupply {supply * 1e6:.1f} uA, {supply * VDD * 1e6:.1f} uW at {VDD} V (budget 50 uW)")

    # Reset-level follower
    branch = RESET_TAIL / 2
    gm_pair = gm_id("nfet", RESET_PAIR, branch) * branch
    gm_mirror = gm_id("pfet_lvt", RESET_MIRROR, branch) * branch
    mirror_pole = gm_mirror / (2 * math.pi * 2 * CGG_DENSITY * RESET_MIRROR[0] * RESET_MIRROR[1])
    mirror_vgs, _ = vgs_at("pfet_lvt", RESET_MIRROR[1], branch / RESET_MIRROR[0], "ss_cold")
    offset = math.hypot(sigma("nfet", RESET_PAIR), gm_mirror / gm_pair * sigma("pfet_lvt", RESET_MIRROR)) * math.sqrt(2)
    print()
    print(f"reset-level follower: pair gm {gm_pair * 1e6:.1f} uS, crossing {gm_pair / (2 * math.pi * BUS_C) / 1e6:.2f} MHz "
          f"on {BUS_C * 1e12:.0f} pF, mirror pole {mirror_pole / 1e6:.1f} MHz")
    print(f"mirror diode {mirror_vgs:.2f} V at ss_cold against {SUPPLY['ss_cold'] - RESET_LEVEL:.2f} V left on its copy")
    print(f"offset sigma {offset:.2f} mV, supply {RESET_TAIL * 1e6:.1f} uA, {RESET_TAIL * VDD * 1e6:.1f} uW")


if __name__ == "__main__":
    main()
