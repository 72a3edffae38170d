import pytest

from onevra import ngspice, smallsignal


def test_followers_of_the_extracted_macro_are_found_by_their_nets(flat):
    netlist, roles = flat
    groups = smallsignal.follower_units(netlist)
    assert list(groups) == ["q_ef_1", "q_ef_2", "q_ef2_3", "q_ef1"]
    assert [device.path for device in groups["q_ef_1"]] == roles["q_ef_1_p"]
    assert [device.path for device in groups["q_ef2_3"]] == roles["q_ef_3_p"]
    assert [device.path for device in groups["q_ef1"]] == roles["q_ef1_p"]
    assert [device.path for device in smallsignal.input_units_p(netlist)] == roles["q_i_p"]


def test_followers_of_the_schematic_are_its_groups(schematic):
    groups = smallsignal.follower_units(schematic)
    assert groups["q_ef_2"][0].path == "xdut.xcore.xp.xf2.xq.xq1"
    assert groups["q_ef1"][15].path == "xdut.xoutp.xqef1.xq16"


def test_a_follower_short_of_units_fails(flat):
    netlist, roles = flat
    unit = roles["q_ef_1_p"][3].rsplit(".", 1)[1].upper()
    netlist.write_text(netlist.read_text().replace(f"{unit} xp_xf1_c xp_n1 xp_e1 vss npn13g2 nx=1 selft=0\n", ""))
    with pytest.raises(ngspice.SimulationError, match="q_ef_1 of half p: 15 npn13g2"):
        smallsignal.follower_units(netlist)


def test_the_q_i_sum_names_every_unit(schematic):
    lines = smallsignal.current_sum(smallsignal.input_units_p(schematic), "q_i").splitlines()
    assert lines[0] == "let q_i = 0"
    assert lines[1:] == [f"let q_i = q_i + @q.xdut.xinp.xqi.xq{k}.qnpn13g2[ic]" for k in range(1, 17)]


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
