"""Sizes of log_input, core_pair and log_output, from the device tables."""

import math

from sizing import tables

CORNER_HZ = 1.0e6
I_TUNE = 5.0e-6
I_G = I_TUNE
UNITS = 16
UNIT_SIGMA = 0.10
CAP_DENSITY = 1.5e-15
CAP_SIDE_UM = 70.8
LADDER = {"c1": 1.0, "c2": 2.0, "c3": 1.0}


def cap_units():
    tau = 1 / (2 * math.pi * CORNER_HZ)
    nvt = tables.nvt_at(I_G / UNITS)
    unit = CAP_DENSITY * CAP_SIDE_UM**2
    print(f"n vt of a unit npn at {I_G / UNITS * 1e9:.0f} na, 27 c: {nvt * 1e3:.2f} mv")
    for name, value in LADDER.items():
        cap = value * tau * I_TUNE / nvt
        count = round(cap / unit)
        print(f"{name}: {cap * 1e12:.1f} pf wanted, {count} units of {unit * 1e12:.2f} pf give {count * unit * 1e12:.1f} pf")


def npn_units():
    sigma = UNIT_SIGMA / math.sqrt(UNITS)
    print(f"terms, followers and q_i: {UNITS} units, area sigma {sigma * 100:.1f}% a group")
    print(f"q_o: {2 * UNITS} units, twice q_ef1 for the leapfrog's dc gain of 1/2, sigma {UNIT_SIGMA / math.sqrt(2 * UNITS) * 100:.1f}%")
    for name, current in (("core term at i_g", I_G), ("q_i at code 1", 4e-6), ("q_i at code 31 peak", 248e-6)):
        per_unit = current / UNITS
        print(f"{name}: {per_unit * 1e9:.0f} na a unit, vbe {tables.vbe_at(per_unit):.3f} v, beta {tables.beta_at(per_unit):.0f}")


def pmos_unit():
    width, length = 30e-6, 6e-6
    density = I_TUNE / width
    vgs = tables.vgs_at("pmos", 5e-6, density)
    gm_id = tables.gm_id_at("pmos", 5e-6, density)
    print(f"unit pmos {width * 1e6:.0f}u/{length * 1e6:.0f}u at {I_TUNE * 1e6:.0f} ua: "
          f"vsg about {vgs:.2f} v, gm/id {gm_id:.1f} (l = 5u table), area {width * length * 1e12:.0f} um2")
    sigma_mv = 4.5 / math.sqrt(width * length * 1e12)
    print(f"unit pmos vth sigma {sigma_mv:.2f} mv, current sigma {sigma_mv * 1e-3 * gm_id * 100:.2f}%")


def follower_drive():
    width, current = 20e-6, 2e-6
    gm_id = tables.gm_id_at("nmos", 1e-6, current / width)
    print(f"m_f 20u/1u at 2 ua: gm/id {gm_id:.1f}, weak inversion keeps its vgs low")


def main():
    cap_units()
    npn_units()
    pmos_unit()
    follower_drive()


if __name__ == "__main__":
    main()
