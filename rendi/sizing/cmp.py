# ---------------------------------------------------------------------------
# cmp.py  sizes of rendi_cmp from the gm/ID tables
# ---------------------------------------------------------------------------

import math

import numpy as np

from rendi import gmid

SUPPLY = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
VREF = 1.15

# Devices: w, l (um)
TAIL = (0.42, 8.0)                  # two in series
PAIR = (16.0, 1.0)
LATCH_N = (2.0, 0.5)
LATCH_P = (1.0, 0.15)
PRECHARGE = (0.5, 0.15)
LOGIC = (0.42, 0.15)                # output inverters and NAND latch, minimum
FIRST_CUT = {"pair": (4.0, 0.5), "latch_n": (1.0, 0.15)}

# Threshold mismatch of the kit's core devices (mV um)
NFET_AVT = 3.356
PFET_AVT = 5.856

# Threshold shift per volt on one latch gate, from the cmp bench at tt with a
# 10 mV source in series with that gate (resolution 0.08 mV, so about 0.01);
# first cut, then now
LATCH_N_GAIN = (0.047, 0.032)
LATCH_P_GAIN = (0.008, 0.008)

# Buffer offset on the same path (cmp bench, 16 samples at tt)
BUFFER_SIGMA = 1.95e-3

# Threshold shift, bus and VREF kick (mV) without mismatch, cmp bench at tt
KICK = {
    "first cut, 2 um2, one tail": (0.40, 1.42, 0.43),
    "24 um2, one tail": (1.88, 4.49, 1.38),
    "24 um2, two tails": (1.26, 2.33, 0.76),
    "16 um2, two tails": (1.02, 2.06, 0.66),
}


def nfet_sigma(width, length):
    """Threshold sigma (V) of one nfet_01v8, with the kit's small-geometry factors."""
    shape = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    return NFET_AVT * 1e-3 * shape / math.sqrt(width * length)


def pfet_sigma(width, length):
    return PFET_AVT * 1e-3 / math.sqrt(width * length)


def point(device, length, column, value, corner):
    data = gmid.table(device, corner)
    rows = data[np.isclose(data["l_um"], length)]
    order = np.argsort(rows[column])
    return {name: float(np.interp(value, rows[column][order], rows[name][order])) for name in rows.dtype.names}


def offsets(pair, latch_n, stage, latch_p=LATCH_P):
    """Input-referred sigma of each pair of devices (V); stage 0 is the first cut."""
    return {
        "input pair": math.sqrt(2) * nfet_sigma(*pair),
        "latch nfets": math.sqrt(2) * nfet_sigma(*latch_n) * LATCH_N_GAIN[stage],
        "latch pfets": math.sqrt(2) * pfet_sigma(*latch_p) * LATCH_P_GAIN[stage],
    }


def main():
    print(f"tail      2 x nfet w={TAIL[0]} l={TAIL[1]} in series   about half the current of one, gate charge of one")
    print(f"pair      nfet w={PAIR[0]} l={PAIR[1]}   {PAIR[0] * PAIR[1]:.0f} um2 a side against offset")
    print(f"latch     nfet w={LATCH_N[0]} l={LATCH_N[1]}, pfet w={LATCH_P[0]} l={LATCH_P[1]}   "
          "nfets set the latch's share, pfets turn on after the decision starts")
    print(f"precharge pfet w={PRECHARGE[0]} l={PRECHARGE[1]}, inverters and NAND latch w={LOGIC[0]} l={LOGIC[1]}")

    # Random offset, first cut against this size
    print(f"\n{'offset sigma, mV':18} {'first cut':>10} {'now':>8}")
    before = offsets(FIRST_CUT["pair"], FIRST_CUT["latch_n"], 0)
    after = offsets(PAIR, LATCH_N, 1)
    for name in after:
        print(f"{name:18} {before[name] * 1e3:10.2f} {after[name] * 1e3:8.2f}")
    total = {key: math.sqrt(sum(value ** 2 for value in group.values())) for key, group in (("before", before), ("after", after))}
    print(f"{'comparator':18} {total['before'] * 1e3:10.2f} {total['after'] * 1e3:8.2f}")
    print(f"{'with the buffer':18} {math.hypot(total['before'], BUFFER_SIGMA) * 1e3:10.2f} "
          f"{math.hypot(total['after'], BUFFER_SIGMA) * 1e3:8.2f}")

    # Pair area: the random part falls as 1/sqrt(area), the kick grows with it
    print(f"\n{'pair um2':>8} {'pair mV':>8} {'with buffer mV':>15} {'gate fF':>8}")
    cgg = point("nfet", PAIR[1], "vgs", VREF - 0.35, "tt")["cgg_per_um"]
    for width in (2.0, 4.0, 8.0, 16.0, 32.0):
        pair = math.sqrt(2) * nfet_sigma(width, PAIR[1])
        print(f"{width * PAIR[1]:8.0f} {pair * 1e3:8.2f} {math.hypot(pair, BUFFER_SIGMA) * 1e3:15.2f} {cgg * width * 1e15:8.1f}")
    print(f"\n{'kick, cmp bench at tt':32} {'threshold mV':>12} {'bus mV':>7} {'VREF mV':>8}")
    for name, (shift, bus, ref) in KICK.items():
        print(f"{name:32} {shift:12.2f} {bus:7.2f} {ref:8.2f}")
    print("Past 16 um2 the pair's share is well below the buffer's, while the kick keeps growing.")
    print("Half the tail current halves the kick's rate, and the bus end and VREF recover during it.")

    # Tail current and pair bias at each corner
    print(f"\n{'corner':8} {'tail uA':>8} {'pair gm/ID':>10}")
    for corner, vdd in SUPPLY.items():
        # The table stops at 1.8 V, and two devices in series carry about half of one
        tail = point("nfet", TAIL[1], "vgs", min(vdd, 1.8), corner)["id_per_um"] * TAIL[0] / 2
        pair = point("nfet", PAIR[1], "id_per_um", tail / 2 / PAIR[0], corner)
        print(f"{corner:8} {tail * 1e6:8.2f} {pair['gm_id']:10.1f}")
    print("\nno static current: the tail is off while CMPCLK is low and the latch cuts its own path")


if __name__ == "__main__":
    main()
