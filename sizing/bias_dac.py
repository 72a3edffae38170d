import math
import sys
from pathlib import Path

# run as a script, the package root is not on the path yet
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing import kit

UNIT = 4e-6
PMOS_VTH_SIGMA = 4.5e-3
PMOS_BETA_SIGMA = 0.004
MATCH_CODE = 6
MATCH_TARGET = 0.006
MIRROR_LENGTH = 1.5e-6
MIRROR_GM_ID = 9.0
CASCODE_LENGTH = 0.5e-6
CASCODE_VSG_GAP = 0.04
SWITCH_LENGTH = 0.45e-6
SWITCH_DROP = 0.04
MIRROR_VSD = 0.17
GATE_TAU = 300e-9
GATE_CAP = 0.6e-12
MIM_DENSITY = 1.5e-3
RPPD_WIDTH = 0.5e-6
BIAS_RPPD_WIDTH = 1e-6


def pmos(name, drain, gate, source, width, length):
    return kit.mos(name, "pmos", drain, gate, source, "vdda", width, length)


def ngspice(body, corner="tt"):
    return kit.run("bias_dac sizing", f"vdda vdda 0 {kit.CORNERS[corner][5]}\n{body}", corner)


def diode(width, length, corner="tt", current=UNIT, lift=0.0):
    # pmos diode at the unit current and 1% above it, vsg and gm/id, source lift below the bulk
    body = "\n".join([
        f"vlift vdda s {lift:g}",
        pmos("m", "g", "g", "s", width, length),
        f"ib g 0 {current:g}",
        ".control",
        "op",
        "let vsg1 = v(s) - v(g)",
        "echo \"vsg = $&vsg1\"",
        "set first = \"$&vsg1\"",
        f"alter ib dc = {current * 1.01:g}",
        "op",
        "let gmid = 0.01 / (v(s) - v(g) - $first)",
        "echo \"gmid = $&gmid\"",
        ".endc",
    ])
    result = ngspice(body, corner)
    return result["vsg"], result["gmid"]


def switch_drop(width, corner):
    # switch with its gate at vss, source a diode drop below vdda
    body = "\n".join([
        f"vs s 0 {kit.CORNERS[corner][5] - 0.2:g}",
        pmos("s", "d", "0", "s", width, SWITCH_LENGTH),
        f"id d 0 {UNIT:g}",
        ".control",
        "op",
        "let drop = v(s) - v(d)",
        "echo \"drop = $&drop\"",
        ".endc",
    ])
    return ngspice(body, corner)["drop"]


def switch_gate_cap(width):
    # small-signal gate capacitance of the switch in its on state
    return kit.gate_cap([
        "vs s 0 2.3",
        "vg g 0 dc 0 ac 1",
        pmos("s", "d", "g", "s", width, SWITCH_LENGTH),
        f"id d 0 {UNIT:g}",
    ], ngspice)


def rppd_length(resistance, width):
    trial = 100e-6
    measured = kit.rppd_resistance(width, trial)
    return trial * resistance / measured, measured / (trial / width)


def main():
    print("bias_dac sizing, sg13_hv pmos, unit current 4 uA")

    # mirror unit
    for width_um in (6, 8, 10, 12, 16, 20, 24):
        width = width_um * 1e-6
        vsg, gmid = diode(width, MIRROR_LENGTH)
        if gmid >= MIRROR_GM_ID:
            break
    sigma_unit = math.hypot(gmid * PMOS_VTH_SIGMA, PMOS_BETA_SIGMA) / math.sqrt(width * MIRROR_LENGTH * 1e12)
    sigma_difference = sigma_unit * math.sqrt(2 / MATCH_CODE)
    mirror_width = width
    print(f"mirror unit   w={width * 1e6:g}u l={MIRROR_LENGTH * 1e6:g}u  first width with gm/id >= {MIRROR_GM_ID}: "
          f"gm/id {gmid:.1f}, vsg {vsg:.3f} V, vdsat about {2 / gmid:.2f} V")
    print(f"              unit sigma {sigma_unit * 100:.2f} %, outp - outn sigma at code {MATCH_CODE} "
          f"{sigma_difference * 100:.2f} % (target {MATCH_TARGET * 100:g} %)")
    if sigma_difference > MATCH_TARGET:
        raise SystemExit("mirror unit too small for matching")
    for corner in ("slow_cold", "fast_hot"):
        vsg_corner, gmid_corner = diode(mirror_width, MIRROR_LENGTH, corner)
        print(f"              {corner}: vsg {vsg_corner:.3f} V, gm/id {gmid_corner:.1f}")

    # cascode unit, its source sits at the mirror drain
    for width_um in (4, 8, 12, 16, 24, 32):
        width = width_um * 1e-6
        vsg_cascode, gmid_cascode = diode(width, CASCODE_LENGTH, lift=MIRROR_VSD + SWITCH_DROP)
        if vsg - vsg_cascode >= CASCODE_VSG_GAP:
            break
    cascode_width = width
    print(f"cascode unit  w={width * 1e6:g}u l={CASCODE_LENGTH * 1e6:g}u  vsg {vsg_cascode:.3f} V with body effect, "
          f"{vsg - vsg_cascode:.3f} V below the mirror, gm/id {gmid_cascode:.1f}, vdsat about "
          f"{2 / gmid_cascode:.2f} V")

    # series switch
    for width_um in (0.5, 1, 2, 4):
        width = width_um * 1e-6
        drop = switch_drop(width, "slow_cold")
        if drop <= SWITCH_DROP:
            break
    switch_width = width
    print(f"switch unit   w={width * 1e6:g}u l={SWITCH_LENGTH * 1e6:g}u  on drop {drop * 1e3:.0f} mV at slow_cold, "
          "narrow so its turn-off spreads over a wider gate swing")

    # cascode bias resistor
    drop_tt = switch_drop(switch_width, "tt")
    resistance = (MIRROR_VSD - (vsg - vsg_cascode) + drop_tt) / UNIT
    length, sheet = rppd_length(resistance, BIAS_RPPD_WIDTH)
    print(f"bias resistor {resistance / 1e3:.1f} kOhm for mirror vsd {MIRROR_VSD} V at tt "
          f"(vsd = vsg_m - vsg_c - drop + i r), rppd w={BIAS_RPPD_WIDTH * 1e6:g}u l={length * 1e6:.1f}u "
          f"({sheet:.0f} Ohm/sq)")
    print(f"idac pin      vdda - {vsg + resistance * UNIT:.2f} V at tt")

    # switch gate rc
    gate_cap = switch_gate_cap(switch_width)
    resistance = GATE_TAU / GATE_CAP
    length, _ = rppd_length(resistance, RPPD_WIDTH)
    print(f"gate rc       tau {GATE_TAU * 1e9:g} ns, {resistance / 1e3:.0f} kOhm rppd w={RPPD_WIDTH * 1e6:g}u "
          f"l={length * 1e6:.0f}u, {GATE_CAP * 1e12:g} pF per bit, switch gate {gate_cap * 1e15:.2f} fF each")
    for bit in range(5):
        switches = 2 * 2 ** bit
        mim = GATE_CAP - switches * gate_cap
        side = math.sqrt(mim / MIM_DENSITY * 1e12)
        print(f"  bit {bit}: {switches:2d} switch gates {switches * gate_cap * 1e15:5.1f} fF, "
              f"cap_cmim {side:.2f}u square ({mim * 1e15:.0f} fF)")

    print(f"summary: mirror {mirror_width * 1e6:g}u/{MIRROR_LENGTH * 1e6:g}u, cascode "
          f"{cascode_width * 1e6:g}u/{CASCODE_LENGTH * 1e6:g}u, switch {switch_width * 1e6:g}u/"
          f"{SWITCH_LENGTH * 1e6:g}u")


if __name__ == "__main__":
    main()
