# ---------------------------------------------------------------------------
# mirror.py  sizes of rendi_mirror from the gm/ID tables
# ---------------------------------------------------------------------------

import math

import numpy as np

from rendi import gmid

VDD = 1.8
VREF = 1.15
BLIND_CURRENT = 9.5e-9
UNIT_CURRENT = BLIND_CURRENT / 200
BLIND_CAPACITANCES = (0.5e-12, 1e-12, 2e-12)
BLIND_EXTRA = 0.1e-12            # Mp source, amplifier gate and wiring on BLIND

BOLTZMANN_OVER_Q = 8.617e-5
TEMPERATURES = {"tt": 27.0, "ss_cold": 0.0, "ff_hot": 70.0}

# Detector law: the blind current doubles every 9 C about its 27 C value
DOUBLING = 9.0

# Core input units, swept at l = 8 and scaled by W/L
INPUT_UNITS = 200
UNIT_W = 1.0
UNIT_L = 18.0
TABLE_L = 8.0

# Bias input: VBN sinks 0.5 uA per um at l = 2
VBN_DENSITY = 0.5e-6
VBN_L = 2.0

# Loop amplifier
# The tail copies the gate line. With the crossover then in proportion to the
# blind current, as the pole at BLIND is, the margin no longer depends on it.
COPY_W = 56.0
COPY_L = 4.0
COPY_FINGERS = 8
FLOOR_W = 0.42                   # start-up floor: long device on VBN over a diode
FLOOR_L = 8.0
FLOOR_DIODE_W = 2.0
FLOOR_DIODE_L = 1.0
INPUT_W = 0.42
INPUT_L = 8.0
LOAD_W = 1.0
LOAD_L = 4.0
GATE_CAPACITANCE = 4e-12
MIM_DENSITY = 2e-15              # F per um2

# Injection device
MP_W = 5.0
MP_L = 1.0

# Cascode line
# A steering edge draws up to 50 fC from VCK. Ten sink units make the line's
# recovery on its decoupling 0.3 us, well inside the 2 us RST.
LINE_COPIES = 10
LINE_SINK_W = 0.42
LINE_SINK_L = 4.0
LINE_MIRROR_W = 1.0
LINE_MIRROR_L = 2.0
LINE_FINGERS = 70
LINE_FINGER_W = 0.5
LINE_FINGER_L = 1.0
LINE_DECOUPLING = 10e-12

# Core cascode finger, the same geometry as the line diode
CASCODE_UNITS_PER_FINGER = 2

# Steering drivers
PULLUP_W = 1.0
PULLUP_L = 0.35


def curve(device, length, corner):
    data = gmid.table(device, corner)
    rows = data[np.isclose(data["l_um"], length)]
    return rows[np.argsort(rows["vgs"])]


def vgs_at(device, length, density, corner):
    rows = curve(device, length, corner)
    return float(np.interp(math.log(density), np.log(rows["id_per_um"]), rows["vgs"]))


def density_at(device, length, vgs, corner):
    rows = curve(device, length, corner)
    return float(math.exp(np.interp(vgs, rows["vgs"], np.log(rows["id_per_um"]))))


def gm_id_at(device, length, density, corner):
    rows = curve(device, length, corner)
    return float(np.interp(math.log(density), np.log(rows["id_per_um"]), rows["gm_id"]))


def mim_side(capacitance):
    return math.sqrt(capacitance / MIM_DENSITY)


def phase_margin(unity, pole):
    """Two-pole loop: amplifier integrator to unity, then the BLIND pole."""
    crossing = math.sqrt((-pole ** 2 + math.sqrt(pole ** 4 + 4 * pole ** 2 * unity ** 2)) / 2)
    return 90.0 - math.degrees(math.atan(crossing / pole)), crossing


def law_current(temp):
    return BLIND_CURRENT * 2 ** ((temp - 27.0) / DOUBLING)


def copy_ratio(blind, corner):
    """Tail copy's current over the blind current, from the gate line's voltage."""
    line = vgs_at("nfet", TABLE_L, blind / INPUT_UNITS / UNIT_W * UNIT_L / TABLE_L, corner)
    return density_at("nfet", COPY_L, line, corner) * COPY_W / blind


def floor_current(vbn, corner):
    """Current of the floor device on VBN over its diode, by bisection in log current."""
    low, high = math.log(1e-15), math.log(1e-6)
    for _ in range(60):
        middle = 0.5 * (low + high)
        current = math.exp(middle)
        diode = vgs_at("nfet", FLOOR_DIODE_L, current / FLOOR_DIODE_W, corner)
        stack = vgs_at("nfet", TABLE_L, current / FLOOR_W * FLOOR_L / TABLE_L, corner)
        low, high = (middle, high) if diode + stack < vbn else (low, middle)
    return math.exp(low)


def currents(corner):
    vbn = vgs_at("nfet", VBN_L, VBN_DENSITY, corner)
    line = density_at("nfet", LINE_SINK_L, vbn, corner) * LINE_SINK_W * LINE_COPIES
    return vbn, line


def main():
    # Sizes
    print("device sizes (um)")
    print(f"  tail copy       nfet    w={COPY_W:g} l={COPY_L:g} nf={COPY_FINGERS}, gate on X")
    print(f"  start-up floor  nfet    w={FLOOR_W} l={FLOOR_L:g} on VBN over a w={FLOOR_DIODE_W:g} l={FLOOR_DIODE_L:g} diode")
    print(f"  input pair      nfet    w={INPUT_W} l={INPUT_L:g}")
    print(f"  load            pfet_lvt w={LOAD_W:g} l={LOAD_L:g}")
    print(f"  Mp              pfet_lvt w={MP_W:g} l={MP_L:g}, body on BLIND")
    print(f"  gate capacitor  mim     w=l={mim_side(GATE_CAPACITANCE):.1f} ({GATE_CAPACITANCE * 1e12:g} pF)")
    print(f"  line sink       nfet    w={LINE_SINK_W} l={LINE_SINK_L:g} m={LINE_COPIES}")
    print(f"  line mirror     pfet_lvt w={LINE_MIRROR_W:g} l={LINE_MIRROR_L:g} m={LINE_COPIES}")
    print(f"  line diode      nfet    {LINE_FINGERS} fingers of {LINE_FINGER_W}/{LINE_FINGER_L:g}")
    print(f"  line decoupling mim     w=l={mim_side(LINE_DECOUPLING):.1f} ({LINE_DECOUPLING * 1e12:g} pF)")
    print(f"  VCK pull-ups    pfet_lvt w={PULLUP_W:g} l={PULLUP_L}, other logic at minimum size")

    # Operating point at 9.5 nA
    print(f"\n{'corner':8} {'VBN':>6} {'floor pA':>8} {'line nA':>8} {'Mp Vsg':>7} {'Mp gate':>8} {'amp floor':>9} "
          f"{'VCK-Vs':>7} {'tau us':>6}")
    for corner, temp in TEMPERATURES.items():
        thermal = BOLTZMANN_OVER_Q * (temp + 273.15)
        vbn, line = currents(corner)
        tail = copy_ratio(BLIND_CURRENT, corner) * BLIND_CURRENT

        # Mp gate against the lowest output of the nmos-input amplifier
        vsg = vgs_at("pfet_lvt", MP_L, BLIND_CURRENT / MP_W, corner)
        gate = VREF - vsg
        floor = VREF - vgs_at("nfet", INPUT_L, tail / 2 / INPUT_W, corner) + 4 * thermal

        # Unit drain voltage: the line diode runs at k times the cascodes' current density
        ratio = (line / LINE_FINGERS) / (CASCODE_UNITS_PER_FINGER * UNIT_CURRENT)
        drain = thermal * math.log(ratio)

        # Recovery of VCK on its decoupling after a steering edge
        recovery = LINE_DECOUPLING * thermal * 1.3 / line

        print(f"{corner:8} {vbn:6.3f} {floor_current(vbn, corner) * 1e12:8.1f} {line * 1e9:8.1f} {vsg:7.3f} {gate:8.3f} "
              f"{floor:9.3f} {drain:7.3f} {recovery * 1e6:6.2f}")

    # Loop at 9.5 nA and on the detector law at the corner's temperature
    print(f"\n{'corner':8} {'blind nA':>8} {'copy':>5} {'fu kHz':>7}  phase margin at 0.5/1/2 pF")
    for corner, temp in TEMPERATURES.items():
        for blind in sorted({BLIND_CURRENT, law_current(temp)}):
            tail = copy_ratio(blind, corner) * blind
            gm_amp = gm_id_at("nfet", INPUT_L, tail / 2 / INPUT_W, corner) * tail / 2
            unity = gm_amp / (2 * math.pi * GATE_CAPACITANCE)
            gm_mp = gm_id_at("pfet_lvt", MP_L, blind / MP_W, corner) * blind
            margins = [phase_margin(unity, gm_mp / (2 * math.pi * (c + BLIND_EXTRA)))[0] for c in BLIND_CAPACITANCES]
            print(f"{corner:8} {blind * 1e9:8.2f} {tail / blind:5.2f} {unity / 1e3:7.2f}  "
                  + " ".join(f"{m:5.1f}" for m in margins))

    # Budget
    _, line = currents("tt")
    tail = copy_ratio(BLIND_CURRENT, "tt") * BLIND_CURRENT
    total = tail + 2 * line
    print(f"\nsupply current at tt: tail {tail * 1e9:.0f} nA + line {2 * line * 1e9:.0f} nA = {total * 1e9:.0f} nA, "
          f"{total * VDD * 1e6:.2f} uW at {VDD} V (budget 6 uW)")


if __name__ == "__main__":
    main()
