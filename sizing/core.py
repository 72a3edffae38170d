"""Sizes of log_input, core_pair and log_output, from the device tables."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# run as a script, the package root is not on the path yet
if __package__ in (None, ""):
    sys.path.insert(0, str(ROOT))

from sizing import kit, tables

UNITS_CELL = ROOT / "spice" / "units.spice"

CORNER_HZ = 1.0e6
I_TUNE = 3.75e-6
I_G = I_TUNE
UNITS = 16
UNIT_SIGMA = 0.10
CAP_DENSITY = 1.5e-15
CAP_SIDE_UM = 70.8
LADDER = {"c1": 1.0, "c2": 2.0, "c3": 1.0}
PMOS_VTH_AREA = 4.5e-3

# least term current at code 6 under the step tone with the headroom of a lift of 0.75 (step bench, tt,
# tone at 11.4 ua per half): 1.9 ua with the first mirrors, 2.25 ua with these, so the lower one is kept
TERM_LEAST = 1.9e-6
VBN_CURRENT = 0.4 * I_TUNE
MIRROR = (10e-6, 0.65e-6)
MIRROR_CASCODE = (10e-6, 1e-6)
POLE_TARGET = 150e6
TONE = 600e3


def cap_units():
    tau = 1 / (2 * math.pi * CORNER_HZ)
    nvt = tables.nvt_at(I_G / UNITS)
    unit = CAP_DENSITY * CAP_SIDE_UM**2
    print(f"n vt of a unit npn at {I_G / UNITS * 1e9:.0f} na, 27 c: {nvt * 1e3:.2f} mv")
    total = 0
    for name, value in LADDER.items():
        cap = value * tau * I_TUNE / nvt
        count = round(cap / unit)
        total += count
        print(f"{name}: {cap * 1e12:.1f} pf wanted, {count} units of {unit * 1e12:.2f} pf give {count * unit * 1e12:.1f} pf")
    print(f"core mim: {2 * total} units in both halves, {2 * total * CAP_SIDE_UM**2:.0f} um2")


def npn_units():
    sigma = UNIT_SIGMA / math.sqrt(UNITS)
    print(f"terms, followers and q_i: {UNITS} units, area sigma {sigma * 100:.1f}% a group")
    print(f"q_o: {2 * UNITS} units, twice q_ef1 for the leapfrog's dc gain of 1/2, sigma {UNIT_SIGMA / math.sqrt(2 * UNITS) * 100:.1f}%")
    for name, current in (("core term at i_g", I_G), ("q_i at code 1", 4e-6), ("q_i at code 31 peak with lift", 372e-6)):
        per_unit = current / UNITS
        print(f"{name}: {per_unit * 1e9:.0f} na a unit, vbe {tables.vbe_at(per_unit):.3f} v, beta {tables.beta_at(per_unit):.0f}")


def pmos_unit():
    width, length = 30e-6, 6e-6
    density = I_TUNE / width
    vgs = tables.vgs_at("pmos", 5e-6, density)
    gm_id = tables.gm_id_at("pmos", 5e-6, density)
    print(f"unit pmos {width * 1e6:.0f}u/{length * 1e6:.0f}u at {I_TUNE * 1e6:.2f} ua: "
          f"vsg about {vgs:.2f} v, gm/id {gm_id:.1f} (l = 5u table), area {width * length * 1e12:.0f} um2")
    sigma_mv = 4.5 / math.sqrt(width * length * 1e12)
    print(f"unit pmos vth sigma {sigma_mv:.2f} mv, current sigma {sigma_mv * 1e-3 * gm_id * 100:.2f}%")


def follower_drive():
    width, current = 20e-6, VBN_CURRENT
    gm_id = tables.gm_id_at("nmos", 1e-6, current / width)
    print(f"m_f 20u/1u at {current * 1e6:.2f} ua: gm/id {gm_id:.1f}, weak inversion keeps its vgs low")


def short_gm_id(kind, length, density):
    # the tables hold l = 0.45u and 1u, so a length between them is interpolated
    short, long = tables.gm_id_at(kind, 0.45e-6, density), tables.gm_id_at(kind, 1e-6, density)
    return short + (long - short) * (length - 0.45e-6) / (1e-6 - 0.45e-6)


def mirror_path(corner, current):
    """Phase at the tone and -3 dB frequency of the term mirror, from a current into its input to its output."""
    body = "\n".join([
        "vdda vdda 0 {vdd}",
        "vcol vcol 0 2.07",
        "vbase b 0 1.25",
        f"iemitter e 0 {current:g}",
        "cemitter e 0 1",
        "xterm in b e 0 npn16",
        "iac 0 in dc 0 ac 1",
        "xmirror vdda 0 in out vcol term_mirror",
        "vout out 0 1.25",
        ".control",
        "op",
        "let term = i(vout)",
        "echo \"out_dc = $&term\"",
        f"ac dec 50 {TONE / 10:g} 10g",
        "let h = i(vout) / i(vout)[0]",
        "let mag = db(h)",
        "meas ac f3 when mag=-3",
        "echo \"f3 = $&f3\"",
        "let phase = cph(h) * 180 / pi",
        "let tone = phase[50]",
        "echo \"phase_tone = $&tone\"",
        ".endc",
    ])
    return kit.run("term mirror pole", body, corner, [f".include {UNITS_CELL}"])


def term_mirror():
    width, length = MIRROR
    gm_id = short_gm_id("pmos", length, TERM_LEAST / width)
    area = width * length * 1e12
    pair = math.sqrt(2) * PMOS_VTH_AREA / math.sqrt(area) * short_gm_id("pmos", length, I_G / width)
    print(f"term mirror {width * 1e6:g}u/{length * 1e6:g}u, cascode {MIRROR_CASCODE[0] * 1e6:g}u/{MIRROR_CASCODE[1] * 1e6:g}u")
    print(f"  least current {TERM_LEAST * 1e6:.2f} ua, gm/id {gm_id:.1f}, gm {gm_id * TERM_LEAST * 1e6:.0f} us")
    print(f"  pair sigma {pair * 100:.1f}% at i_g, area {area:.1f} um2")
    for corner in kit.CORNERS:
        figures = mirror_path(corner, TERM_LEAST)
        verdict = "above" if figures["f3"] > POLE_TARGET else "below"
        print(f"  {corner}: mirror path -3 db at {figures['f3'] / 1e6:.0f} mhz ({verdict} {POLE_TARGET / 1e6:.0f} mhz), "
              f"{-figures['phase_tone']:.2f} deg at {TONE / 1e3:.0f} khz, term out {figures['out_dc'] * 1e6:.2f} ua")


def main():
    cap_units()
    npn_units()
    pmos_unit()
    follower_drive()
    term_mirror()


if __name__ == "__main__":
    main()
