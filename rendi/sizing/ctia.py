# ---------------------------------------------------------------------------
# ctia.py  sizes of rendi_ctia from the gm/ID tables
# ---------------------------------------------------------------------------

import math

import numpy as np

from rendi import gmid
from rendi.sizing import bias

SUPPLY = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
VREF = 1.15
SWING = (0.45, 1.15)
SWITCH_RANGE = (1.1, 1.2)
PHOTO_CURRENT = 100e-9
BRIGHT_CURRENT = 3e-6
MIM_DENSITY = 2e-15  # F/um2

# Bias units (rendi_bias): nfet w=2 l=2 on VBN sinks 1 uA, pfet w=3 l=2 on VBP sources 1 uA
UNIT_CURRENT = 1e-6
TAIL_UNITS = 6
FOLD_UNITS = 6

# Devices (width, length) in um
INPUT = (24.0, 1.0)
PFET_CASCODE = (10.5, 0.5)
NFET_CASCODE = (5.0, 1.0)
MIRROR = (1.5, 4.0)
INT_PFET = (4.0, 0.35)
INT_NFET = (1.0, 0.15)
INT_DUMMY_P = (2.01, 0.35)
INT_DUMMY_N = (0.5, 0.15)
RESET_PFET = (0.42, 0.35)
RESET_NFET = (0.42, 0.15)
CLAMP_PFET = (8.0, 0.35)
OUTPUT_CLAMP = (20.0, 0.5)
OUTPUT_CLAMP_SWITCH = (0.42, 0.35)

# Output clamp level: a divider of VCL in two res_high_po of w = 0.35, about 1 kohm per um,
# plus the bias diode's current in the divider's Thevenin resistance
CLAMP_BIAS = 0.21e-6         # a VBP unit drawn four times as long (w=3 l=8), from DC runs
LEVEL_TOP = 790.0            # um of res_high_po
LEVEL_BOTTOM = 175.0
RESISTOR_OHM_PER_UM = 1.0e3

# Capacitors (square side in um) and loads
CINT_SIDE = 10.0
CSUM_SIDE = 10.0
DETECTOR = 1.02e-12          # detector 1 pF and XMON's drain (noise bench: 1.018 pF)
SUM_EXTRA = 35e-15           # switches, dummies and wire on SUM (estimate)
CTO_EXTRA = 50e-15           # S&H switch, reset switch, drains and wire on CTO (estimate)
FOLD_EXTRA = 25e-15          # drains of the input device and folding source on FA and FB (estimate)
HOLD = 2e-12                 # S&H capacitor while SMP is high
GAMMA = 2 / 3                # channel noise factor, white part
BOLTZMANN = 1.380649e-23
TEMPERATURE = {"tt": 27.0, "ss_cold": 0.0, "ff_hot": 70.0}

REASONS = {
    "input pair XM1 XM2": "weak inversion for gm at 3 uA a side, 24 um against the loads' gm",
    "pfet cascodes XM5 XM6": "leaves 0.3 V on the folding sources at ss_cold with 3 uA",
    "nfet cascodes XM7 XM8": "half the unit density at 3 uA, 0.29 V left on XM10 at ss_cold",
    "mirror XM9 XM10": "gm/ID near 10 keeps its noise under the input pair's",
    "INT pfet lvt XSIP": "2.5 kohm worst at ss_cold over 1.1 to 1.2 V",
    "INT nfet XSIN": "helps at tt and ff, off at ss_cold",
    "INT dummy XDIP": "just under half of XSIP and half of XCE, cancels the reset injection too",
    "INT dummy XDIN": "half of XSIN",
    "reset pfet lvt XSRP": "minimum lvt",
    "reset nfet XSRN": "minimum, cancels part of XSRP's feedthrough",
    "DET clamp pfet lvt XSCP": "holds DET within 4 mV of VCL at 3 uA while INT is open",
    "output clamp XCL and XCD": "weak inversion up to 3 uA, short for little gate charge on CTO",
    "clamp switches XCE XCV": "minimum lvt, XCE opens the clamp in hold and XCV holds CP at VCL",
}


def point(device, length, density, corner):
    """Table row of a device of length l carrying density A/um, by interpolation on the current."""
    data = gmid.table(device, corner)
    rows = data[np.isclose(data["l_um"], length)]
    order = np.argsort(rows["id_per_um"])
    rows = rows[order]
    return {name: float(np.interp(density, rows["id_per_um"], rows[name])) for name in gmid.HEADER[1:]}


def on_resistance(device, length, width, vgs, corner):
    """Switch resistance near zero Vds, taken as 1/gm in saturation at the same Vgs (no body effect)."""
    data = gmid.table(device, corner)
    rows = data[np.isclose(data["l_um"], length)]
    conductance = np.interp(vgs, rows["vgs"], rows["id_per_um"] * rows["gm_id"]) * width
    return 1.0 / max(conductance, 1e-15)


def series(first, second):
    return first * second / (first + second)


def corner_budget(corner):
    vdd = SUPPLY[corner]
    tail = TAIL_UNITS * UNIT_CURRENT
    source = FOLD_UNITS * UNIT_CURRENT
    branch = tail / 2
    fold = source - branch

    # Cascode bias levels from rendi_bias
    vcn, _ = bias.vgs_at("nfet", bias.CASCODE_L, UNIT_CURRENT / bias.CASCODE_W, corner)
    vcp_drop, _ = bias.vgs_at("pfet", bias.PFET_CASCODE_L, UNIT_CURRENT / bias.PFET_CASCODE_W, corner)

    # Operating points
    pair = point("nfet", INPUT[1], branch / INPUT[0], corner)
    pcas = point("pfet", PFET_CASCODE[1], fold / PFET_CASCODE[0], corner)
    ncas = point("nfet", NFET_CASCODE[1], fold / NFET_CASCODE[0], corner)
    mirror = point("nfet", MIRROR[1], fold / MIRROR[0], corner)
    psource = point("pfet", 2.0, UNIT_CURRENT / bias.PFET_UNIT_W, corner)

    gm = pair["gm_id"] * branch
    source_vsd = vcp_drop - pcas["vgs"]
    mirror_vds = vcn - ncas["vgs"]
    low = mirror_vds + 2 / ncas["gm_id"]
    high = vdd - source_vsd - 2 / pcas["gm_id"]

    # Open-loop gain from the intrinsic gains at Vds = 0.6 V
    r_source = psource["gm_gds"] / (psource["gm_id"] * source)
    r_input = pair["gm_gds"] / gm
    r_mirror = mirror["gm_gds"] / (mirror["gm_id"] * fold)
    r_up = pcas["gm_gds"] * (r_source * r_input / (r_source + r_input))
    r_down = ncas["gm_gds"] * r_mirror
    gain = gm * series(r_up, r_down)

    # Loops: reset, integration and hold with SUM isolated
    cint = MIM_DENSITY * CINT_SIDE ** 2
    csum = MIM_DENSITY * CSUM_SIDE ** 2 + pair["cgg_per_um"] * INPUT[0] + SUM_EXTRA
    cto = CTO_EXTRA
    hold_beta = cint / (cint + csum)
    hold_load = cto + series(cint, csum)
    integrate_beta = cint / (cint + csum + DETECTOR)
    integrate_load = cto + series(cint, csum + DETECTOR)
    reset_load = cto + csum + DETECTOR
    fold_pole = pcas["gm_id"] * fold / (2 * math.pi * (pcas["cgg_per_um"] * PFET_CASCODE[0] + FOLD_EXTRA))
    mirror_pole = mirror["gm_id"] * fold / (2 * math.pi * (2 * mirror["cgg_per_um"] * MIRROR[0] + 10e-15))

    # Sample: slew on the hold capacitor, then the loop's time constant with SUM isolated
    slew = min(tail, 2 * source - tail)
    sample_tau = (HOLD + cto) / (gm * hold_beta)

    # Any charge that the hold buffer draws from HLD during the sample is left on
    # the held value as that current times this resistance.
    sample_zout = 1 / (gm * hold_beta)

    # Ramp start: the extra output current that the ramp takes from CTO's own capacitance
    slope = PHOTO_CURRENT / cint
    sum_step = slope * cto / gm

    # Switches
    int_worst = max(1 / (1 / on_resistance("pfet_lvt", INT_PFET[1], INT_PFET[0], level, corner)
                         + 1 / on_resistance("nfet", INT_NFET[1], INT_NFET[0], vdd - level, corner))
                    for level in np.linspace(*SWITCH_RANGE, 11))
    reset_on = 1 / (1 / on_resistance("pfet_lvt", RESET_PFET[1], RESET_PFET[0], VREF, corner)
                    + 1 / on_resistance("nfet", RESET_NFET[1], RESET_NFET[0], vdd - VREF, corner))
    clamp_on = on_resistance("pfet_lvt", CLAMP_PFET[1], CLAMP_PFET[0], VREF, corner)

    # Noise frozen at INT opening, white part. The OTA's input noise reaches DET through the
    # integration loop's pole, and the DET side's charge C_DET v(DET) moves CTO by that over Cint.
    # INT opens far faster than the loop answers, so its own partition sees the DET side in
    # series with SUM's capacitance.
    kelvin = TEMPERATURE[corner] + 273.15
    loads = psource["gm_id"] * source + mirror["gm_id"] * fold
    density = 2 * 4 * BOLTZMANN * kelvin * GAMMA / gm * (1 + loads / gm)
    integrate_unity = gm * integrate_beta / (2 * math.pi * integrate_load)
    amplifier = DETECTOR / cint * math.sqrt(density * math.pi / 2 * integrate_unity)
    partition = math.sqrt(BOLTZMANN * kelvin * series(DETECTOR, csum + series(cint, cto))) / cint

    return {
        "VCN V": vcn, "VCP drop V": vcp_drop,
        "pair gm/ID": pair["gm_id"], "pair gm uS": gm * 1e6, "pair vgs V": pair["vgs"],
        "XM3 Vsd V": source_vsd, "XM10 Vds V": mirror_vds,
        "pcas gm/ID": pcas["gm_id"], "ncas gm/ID": ncas["gm_id"], "mirror gm/ID": mirror["gm_id"],
        "CTO low V": low, "CTO high V": high,
        "gain dB": 20 * math.log10(gain),
        "hold beta": hold_beta, "hold unity MHz": gm * hold_beta / (2 * math.pi * hold_load) / 1e6,
        "int beta": integrate_beta, "int unity MHz": integrate_unity / 1e6,
        "reset unity MHz": gm / (2 * math.pi * reset_load) / 1e6,
        "folding pole MHz": fold_pole / 1e6, "mirror pole MHz": mirror_pole / 1e6,
        "slew uA": slew * 1e6, "sample tau ns": sample_tau * 1e9,
        "sample Zout kohm": sample_zout / 1e3,
        "0.7 V sample us": (0.7 * HOLD / slew + math.log(0.05 / 50e-6) * sample_tau) * 1e6,
        "ramp SUM step mV": sum_step * 1e3,
        "INT Ron kohm": int_worst / 1e3, "RST Ron kohm": reset_on / 1e3,
        "clamp Ron kohm": clamp_on / 1e3, "DET in hold mV": PHOTO_CURRENT * clamp_on * 1e3,
        "loads / pair gm": loads / gm,
        "frozen OTA uV": amplifier * 1e6, "INT partition uV": partition * 1e6,
        "DET bright hold mV": BRIGHT_CURRENT * clamp_on * 1e3,
        "current uA": (tail + 2 * fold) * 1e6,
    }


def main():
    print("Devices (w x l um)")
    for label, size in (("input pair XM1 XM2", INPUT), ("pfet cascodes XM5 XM6", PFET_CASCODE),
                        ("nfet cascodes XM7 XM8", NFET_CASCODE), ("mirror XM9 XM10", MIRROR),
                        ("INT pfet lvt XSIP", INT_PFET), ("INT nfet XSIN", INT_NFET),
                        ("INT dummy XDIP", INT_DUMMY_P), ("INT dummy XDIN", INT_DUMMY_N),
                        ("reset pfet lvt XSRP", RESET_PFET), ("reset nfet XSRN", RESET_NFET),
                        ("DET clamp pfet lvt XSCP", CLAMP_PFET), ("output clamp XCL and XCD", OUTPUT_CLAMP),
                        ("clamp switches XCE XCV", OUTPUT_CLAMP_SWITCH)):
        print(f"  {label:24} {size[0]:6.2f} x {size[1]:.2f}   {REASONS[label]}")
    print(f"  {'tail XM0':24} {TAIL_UNITS} VBN units (w=2 l=2)   gm for the hold loop and the sample")
    print(f"  {'folding XM3 XM4':24} {FOLD_UNITS} VBP units (w=3 l=2)   no less than the tail for full slew")
    print(f"  {'Cint XCI':24} {CINT_SIDE:.1f} um square, {MIM_DENSITY * CINT_SIDE ** 2 * 1e15:.0f} fF")
    print(f"  {'SUM capacitor XCS':24} {CSUM_SIDE:.1f} um square, {MIM_DENSITY * CSUM_SIDE ** 2 * 1e15:.0f} fF"
          "   hold feedback factor 0.37")
    ratio = LEVEL_BOTTOM / (LEVEL_TOP + LEVEL_BOTTOM)
    thevenin = RESISTOR_OHM_PER_UM * LEVEL_TOP * LEVEL_BOTTOM / (LEVEL_TOP + LEVEL_BOTTOM)
    drawn = VREF / (RESISTOR_OHM_PER_UM * (LEVEL_TOP + LEVEL_BOTTOM))
    print(f"  {'clamp level XRT XRB':24} {LEVEL_TOP:g} and {LEVEL_BOTTOM:g} um from VCL, {ratio:.3f} of VCL plus "
          f"{CLAMP_BIAS * thevenin * 1e3:.0f} mV of XCB's current   LVL {VREF * ratio + CLAMP_BIAS * thevenin:.3f} V, "
          f"{drawn * 1e6:.1f} uA from VCL")

    results = {corner: corner_budget(corner) for corner in SUPPLY}
    print(f"\n{'':20}" + "".join(f"{corner:>10}" for corner in SUPPLY))
    for name in results["tt"]:
        print(f"{name:20}" + "".join(f"{results[corner][name]:10.3g}" for corner in SUPPLY))

    current = results["tt"]["current uA"]
    print(f"\nsupply current {current:.1f} uA, {current * SUPPLY['tt']:.1f} uW at {SUPPLY['tt']} V")
    print("Estimates from tables at Vds = 0.6 V and Vsb = 0; the benches give the figures.")


if __name__ == "__main__":
    main()
