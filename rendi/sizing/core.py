# ---------------------------------------------------------------------------
# core.py  sizes of rendi_core from the gm/ID tables
# ---------------------------------------------------------------------------

import math

import numpy as np

from rendi.sizing import mirror

BLIND_CURRENT = 9.5e-9
INPUT_UNITS = 200
PAIR_UNITS = 168
TRIM_UNITS = (1, 2, 4, 8, 16, 32)
RING_DUMMIES = 144               # ring around the 7 x 63 array
SPARE_DUMMIES = 10               # places of the array that no group takes
UNIT_CURRENT = BLIND_CURRENT / INPUT_UNITS

# Unit device, swept at l = 8 and scaled by W/L, which holds in weak inversion
UNIT_W = 1.0
UNIT_L = 18.0
TABLE_L = 8.0

# Kit's nfet_01v8 threshold mismatch and its narrow-width factor
VTH_MISMATCH = 3.356e-3          # V um


def narrow_factor(width):
    return 0.035 * 7 / width + 0.965


DNL_LIMIT = 0.35                 # % of the copy, 3 sigma at the major carry

# Cascodes: one finger for every two units, a single longer finger for T0
CASCODE_W = 0.5
CASCODE_L = 1.0
UNITS_PER_FINGER = 2

# Mc1 works near 0.1 V of drain while the output cascodes saw about 0.95 V
# before XMON took their drains down to about 0.6 V. Their drain-induced
# barrier lowering lifted the output sources by about 9 mV at tt (schematic),
# so Mc1 is drawn 1.4 times its share to lift its own source by the same
# amount. With XMON the lift is smaller and the copy error at codes 0, 32 and
# 63 stays within 0.17% (core_copy), inside the trim's range.
INPUT_CASCODE_SCALE = 1.4

# Output cascodes XMON and XMOF: eight 0.5/2 fingers each, in weak inversion at the
# copy's 10 nA, so their gain keeps DET's and VCL's steps off ON and DUMP
OUTPUT_CASCODE = (0.5, 2.0, 8)


def junction(finger, fingers):
    """ad, as, pd, ps of a device of equal fingers; inner stripes (0.58 um) are shared."""
    if fingers == 1:
        return 0.29 * finger, 0.29 * finger, 2 * (finger + 0.29), 2 * (finger + 0.29)
    drains = fingers // 2
    outer = 2 - fingers % 2
    inner_sources = fingers + 1 - drains - outer
    area_drain = drains * finger * 0.58
    perimeter_drain = drains * 2 * (finger + 0.58)
    area_source = outer * finger * 0.29 + inner_sources * finger * 0.58
    perimeter_source = outer * 2 * (finger + 0.29) + inner_sources * 2 * (finger + 0.58)
    return area_drain, area_source, perimeter_drain, perimeter_source


def cascode(units):
    if units < UNITS_PER_FINGER:
        return CASCODE_W, CASCODE_L * UNITS_PER_FINGER / units, 1
    return CASCODE_W, CASCODE_L, units // UNITS_PER_FINGER


def unit_point(corner):
    density = UNIT_CURRENT / UNIT_W * UNIT_L / TABLE_L
    return (mirror.vgs_at("nfet", TABLE_L, density, corner),
            mirror.gm_id_at("nfet", TABLE_L, density, corner),
            mirror.curve("nfet", TABLE_L, corner))


def main():
    # Sizes
    groups = [("M1", INPUT_UNITS), ("MS", PAIR_UNITS)] + [(f"T{k}", n) for k, n in enumerate(TRIM_UNITS)]
    # A group is its units in parallel (m) with one mismatch draw scaled by mult. The kit
    # scales its corner threshold shift by 1/w, so a summed-width device would shift
    # apart from a unit and add about 0.4 step of DNL at ss and ff that the layout lacks.
    print(f"{'group':6} {'units':>5}  {'unit device, per copy':28} {'ad':>6} {'as':>6} {'pd':>6} {'ps':>6}   cascode")
    for name, units in groups:
        ad, as_, pd, ps = (value / units for value in junction(UNIT_W, units))
        width, length, fingers = cascode(units)
        if name == "M1":
            fingers = round(fingers * INPUT_CASCODE_SCALE)
        cad, _, cpd, _ = junction(width, fingers)
        print(f"{name:6} {units:5d}  w={UNIT_W:g} l={UNIT_L:g} mult={units} m={units:<4d} {ad:6.3f} {as_:6.3f} {pd:6.2f} {ps:6.2f}   "
              f"w={width * fingers:g} l={length:g} nf={fingers} (drain ad={cad:.2f} pd={cpd:.2f})")
    print(f"dummies: {RING_DUMMIES} in the ring and {SPARE_DUMMIES} spare places, every terminal on VSS")
    finger, length, fingers = OUTPUT_CASCODE
    cad, cas, cpd, cps = junction(finger, fingers)
    print(f"XMON, XMOF: w={finger * fingers:g} l={length:g} nf={fingers} ad={cad:.2f} as={cas:.2f} pd={cpd:.2f} ps={cps:.2f}, "
          f"gates on VREF")

    # Unit operating point and matching
    sigma_vth = VTH_MISMATCH * narrow_factor(UNIT_W) / math.sqrt(UNIT_W * UNIT_L)
    carry_units = sum(TRIM_UNITS)
    # Dummies have their gates on VSS, so they are not on the gate line
    units_total = INPUT_UNITS + PAIR_UNITS + sum(TRIM_UNITS)
    print(f"\nunit {UNIT_W:g}/{UNIT_L:g} ({UNIT_W * UNIT_L:g} um2) at {UNIT_CURRENT * 1e12:.1f} pA, sigma Vth {sigma_vth * 1e3:.2f} mV")
    print(f"{'corner':8} {'Vgs':>6} {'gm/ID':>6} {'sigma %':>8} {'DNL 3s %':>9} {'C(X) pF':>8} {'tau(X) us':>9}")
    for corner in mirror.TEMPERATURES:
        vgs, gm_id, rows = unit_point(corner)
        sigma_unit = gm_id * sigma_vth
        dnl = 3 * math.sqrt(carry_units) * sigma_unit / INPUT_UNITS * 100
        # gate capacitance per unit from the l = 8 sweep, scaled by area
        cgg = float(np.interp(vgs, rows["vgs"], rows["cgg_per_um"])) * UNIT_W * UNIT_L / TABLE_L
        gate_line = cgg * units_total
        tau = gate_line / (gm_id * BLIND_CURRENT)
        print(f"{corner:8} {vgs:6.3f} {gm_id:6.1f} {sigma_unit * 100:8.2f} {dnl:9.3f} {gate_line * 1e12:8.1f} {tau * 1e6:9.0f}")
    print(f"DNL limit {DNL_LIMIT}% at 3 sigma over the {carry_units} units that change at the major carry")

    # Headroom of the low-voltage cascode diode: X = Vgs(M1) must exceed the unit drain voltage
    print(f"\n{'corner':8} {'X':>6} {'unit Vds':>9} {'Mc1 Vds':>8}")
    for corner, temp in mirror.TEMPERATURES.items():
        vgs, _, _ = unit_point(corner)
        thermal = mirror.BOLTZMANN_OVER_Q * (temp + 273.15)
        _, _, line = mirror.currents(corner)
        ratio = (line / mirror.LINE_FINGERS) / (UNITS_PER_FINGER * UNIT_CURRENT)
        drain = thermal * math.log(ratio)
        print(f"{corner:8} {vgs:6.3f} {drain:9.3f} {vgs - drain:8.3f}")
    print(f"Mc1 drawn {INPUT_CASCODE_SCALE} times its share lifts its source by Ut ln {INPUT_CASCODE_SCALE} = "
          f"{mirror.BOLTZMANN_OVER_Q * 300.15 * math.log(INPUT_CASCODE_SCALE) * 1e3:.1f} mV at tt")

    print(f"\ncurrent: {BLIND_CURRENT * 1e9:g} nA in M1, {BLIND_CURRENT * (PAIR_UNITS + 32) / INPUT_UNITS * 1e9:.2f} nA out at code 32, "
          f"step {UNIT_CURRENT * 1e12:.1f} pA (0.5%); drawn from the blind diode and DET, counted in the mirror's figure")


if __name__ == "__main__":
    main()
