import pytest

from onevra import ngspice, smallsignal


def flat_core(units=16):
    lines = [".subckt core_pair vdda vss v3p"]
    lines += [f"X{k} xp_xf1_c xp_n1 xp_e1 vss npn13g2 nx=1 selft=0" for k in range(units)]
    lines += [f"X{100 + k} xp_xf2_c xp_n2 xp_e2 vss npn13g2 nx=1 selft=0" for k in range(16)]
    lines += [f"X{200 + k} xp_xf3_c v3p xp_e3 vss npn13g2 nx=1 selft=0" for k in range(16)]
    lines += ["X300 xp_xf1_c xp_n1 xp_e2 vss npn13g2 nx=1", ".ends"]
    return "\n".join(lines) + "\n"


def test_followers_of_the_extracted_core_are_found_by_their_nets(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(flat_core())
    groups = smallsignal.follower_units(netlist)
    assert groups["q_ef_1"] == [f"xdut.xcore.x{k}" for k in range(16)]
    assert groups["q_ef2_3"][0] == "xdut.xcore.x200"
    assert groups["q_ef1"][15] == "xdut.xoutp.xqef1.xq16"


def test_followers_of_the_schematic_are_its_groups(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core_pair vdda vss\nxp vdda vss ld_core\n.ends\n")
    assert smallsignal.follower_units(netlist)["q_ef_2"][0] == "xdut.xcore.xp.xf2.xq.xq1"


def test_a_follower_short_of_units_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(flat_core(units=15))
    with pytest.raises(ngspice.SimulationError, match="15 extracted units"):
        smallsignal.follower_units(netlist)
    netlist.write_text(".subckt log_input a\n.ends\n")
    with pytest.raises(ngspice.SimulationError, match="no core_pair"):
        smallsignal.follower_units(netlist)


def test_band_sweep_ends_at_its_band():
    assert ngspice.band_sweep(1e3, 3e6) == "lin 3000 1000 3e+06"
    assert ngspice.band_sweep(1e3, 2e6) == "lin 2000 1000 2e+06"
    assert ngspice.band_sweep(0, 10e3, 5e3) == "lin 3 0 10000"


def test_band_sweep_refuses_a_broken_band():
    with pytest.raises(ngspice.SimulationError):
        ngspice.band_sweep(1e3, 3.0005e6)
    with pytest.raises(ngspice.SimulationError):
        ngspice.band_sweep(3e6, 1e3)


def test_noise_bench_sweeps_to_3_mhz():
    assert smallsignal.NOISE_SWEEP == "noise v(sense) iinp lin 3000 1000 3e+06"
