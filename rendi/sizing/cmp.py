# ---------------------------------------------------------------------------
# cmp.py  sizes of rendi_cmp from the gm/ID tables
# ---------------------------------------------------------------------------

import numpy as np

from rendi import gmid

SUPPLY = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
VREF = 1.15

TAIL = (0.42, 8.0)                  # w, l
PAIR = (4.0, 0.5)
LATCH = (1.0, 0.15)
PRECHARGE = (0.5, 0.15)
LOGIC = (0.42, 0.15)                # output inverters and NAND latch, minimum
BUS_FAR_C = 2.5e-12                 # column bus, far end
VREF_C = 10.0e-12                   # reference decoupling


def point(device, length, column, value, corner):
    data = gmid.table(device, corner)
    rows = data[np.isclose(data["l_um"], length)]
    order = np.argsort(rows[column])
    return {name: float(np.interp(value, rows[column][order], rows[name][order])) for name in rows.dtype.names}


def main():
    print(f"tail nfet w={TAIL[0]} l={TAIL[1]}, input pair nfet w={PAIR[0]} l={PAIR[1]} "
          f"({PAIR[0] * PAIR[1]:.1f} um2 a side)")
    print(f"latch w={LATCH[0]} l={LATCH[1]}, precharge pfets w={PRECHARGE[0]} l={PRECHARGE[1]}, "
          f"inverters and decision latch w={LOGIC[0]} l={LOGIC[1]}")
    print(f"\n{'corner':8} {'tail uA':>8} {'pair gm/ID':>10} {'kick fC':>8} {'offset mV':>9}")
    for corner, vdd in SUPPLY.items():
        # The table stops at 1.8 V, so the ff_hot tail reads low.
        tail = point("nfet", TAIL[1], "vgs", min(vdd, 1.8), corner)["id_per_um"] * TAIL[0]
        pair = point("nfet", PAIR[1], "id_per_um", tail / 2 / PAIR[0], corner)

        # Charge drawn from each gate as the pair turns on. It lands on unequal
        # capacitors at the two inputs and appears as an offset.
        kick = pair["cgg_per_um"] * PAIR[0] * max(pair["vgs"] - pair["vth"], 0.05)
        offset = kick / BUS_FAR_C - kick / VREF_C
        print(f"{corner:8} {tail * 1e6:8.2f} {pair['gm_id']:10.1f} {kick * 1e15:8.2f} {offset * 1e3:9.2f}")
    print("\nno static current: the tail is off while CMPCLK is low and the latch cuts its own path")


if __name__ == "__main__":
    main()
