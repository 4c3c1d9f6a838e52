# ---------------------------------------------------------------------------
# bias.py  sizes of rendi_bias from the gm/ID tables
# ---------------------------------------------------------------------------

import numpy as np

from rendi import gmid

IBN = 1.0e-6
VDD = 1.8

# Unit current sources
SOURCE_L = 2.0
NFET_UNIT_W = 2.0
PFET_UNIT_W = 3.0

# Cascode diodes
CASCODE_L = 8.0
CASCODE_W = 0.42
PFET_CASCODE_L = 4.0
PFET_CASCODE_W = 1.5
CASCODE_DEVICE_L = 0.5


def vgs_at(device, length, density, corner):
    data = gmid.table(device, corner)
    rows = data[np.isclose(data["l_um"], length)]
    order = np.argsort(rows["id_per_um"])
    return float(np.interp(density, rows["id_per_um"][order], rows["vgs"][order])), \
        float(np.interp(density, rows["id_per_um"][order], rows["gm_id"][order]))


def main():
    print(f"{'corner':8} {'device':22} {'vgs V':>7} {'gm/ID':>6}")
    for corner in gmid.CORNERS:
        for label, device, length, width in (
                ("nfet unit  (VBN)", "nfet", SOURCE_L, NFET_UNIT_W),
                ("pfet unit  (VBP)", "pfet", SOURCE_L, PFET_UNIT_W),
                ("nfet diode (VCN)", "nfet", CASCODE_L, CASCODE_W),
                ("pfet diode (VCP)", "pfet", PFET_CASCODE_L, PFET_CASCODE_W)):
            vgs, gm_id = vgs_at(device, length, IBN / width, corner)
            print(f"{corner:8} {label:22} {vgs:7.3f} {gm_id:6.1f}")

        # Drain headroom left under a cascode of the same density
        ncas, _ = vgs_at("nfet", CASCODE_DEVICE_L, IBN / NFET_UNIT_W, corner)
        vcn, _ = vgs_at("nfet", CASCODE_L, IBN / CASCODE_W, corner)
        print(f"{corner:8} {'nfet source Vds':22} {vcn - ncas:7.3f}")
        pcas, _ = vgs_at("pfet", CASCODE_DEVICE_L, IBN / PFET_UNIT_W, corner)
        vcp, _ = vgs_at("pfet", PFET_CASCODE_L, IBN / PFET_CASCODE_W, corner)
        print(f"{corner:8} {'pfet source Vsd':22} {vcp - pcas:7.3f}")

    branches = 3
    print(f"\nbranches from VDD: {branches} x {IBN * 1e6:.1f} uA, {branches * IBN * VDD * 1e6:.1f} uW at {VDD} V (budget 8 uW)")


if __name__ == "__main__":
    main()
