import pytest

from onevra import netlist
from onevra.netlist import Macro
from onevra.ngspice import SimulationError

from onevra.ngspice import ROOT

from conftest import SCHEMATIC

CELLS = ("ptat_ref", "bias_dac", "level_shifter", "log_input", "core_pair", "log_output", "units")


def paths(devices):
    return [device.path for device in devices]


def units(group):
    return [f"{group}.xq{k}" for k in range(1, 17)]


def test_cards_join_continuations_and_drop_comments():
    text = "* title\nxm d g s b sg13_hv_nmos w = 1u ; width\n+ l=2u $ length\n\nr1 a b 1k $ load\n+ tc1=1e-3\n"
    cards = netlist.cards(text)
    assert [card.words for card in cards] == [("xm", "d", "g", "s", "b", "sg13_hv_nmos", "w=1u", "l=2u"),
                                              ("r1", "a", "b", "1k", "tc1=1e-3")]
    assert (cards[0].start, cards[0].end) == (1, 2)


def test_includes_are_followed(tmp_path):
    (tmp_path / "Cells.spice").write_text(SCHEMATIC)
    (tmp_path / "top.spice").write_text("* top\n.include Cells.spice\n")
    assert len(netlist.input_units(Macro.read(tmp_path / "top.spice"), "n")) == 16


def test_a_net_reads_alike_in_the_schematic_and_the_extraction():
    assert netlist.canonical("xdut.xcore.xp.xf1.c") == netlist.canonical("xdut.xcore.xp_xf1_c") == "xdut.xcore.xp_xf1_c"
    assert netlist.canonical("XDUT.vep") == "xdut.vep"
    assert netlist.canonical("xdut.xcore.xp.xf1.c") != netlist.canonical("xdut.xcore.xp.xf2.c")


def test_the_schematic_flattens_to_ngspice_paths_and_nets(schematic):
    macro = Macro.read(schematic)
    devices = macro.paths
    assert devices["xdut.xinp.xmf"].nets == ("vdda", "xdut.xp", "xdut.xinp.nf", "0")
    assert devices["xdut.xinp.xmf"].model == "sg13_hv_nmos"
    assert devices["xdut.xcore.xn.xf2.xq.xq16"].nets == ("xdut.xcore.xn.xf2.c", "xdut.xcore.xn.n2", "xdut.xcore.xn.e2", "0")
    assert devices["xdut.xinn.cw_x"].model == "c"
    assert devices["xdut.cw_vbb"].nets == ("xdut.vbb", "0")
    assert devices["xdut.xoutp.xqo2.xq1"].block == "xdut.xoutp"
    assert macro.blocks["xdut.xoutn"] == "log_output"


def test_finders_on_the_schematic(schematic):
    macro = Macro.read(schematic)
    assert paths(netlist.input_units(macro, "p")) == units("xdut.xinp.xqi")
    assert paths(netlist.input_units(macro, "n")) == units("xdut.xinn.xqi")
    assert paths(netlist.output_units(macro, "p")) == units("xdut.xoutp.xqo1") + units("xdut.xoutp.xqo2")
    assert paths(netlist.output_follower(macro, "n")) == units("xdut.xoutn.xqef1")
    followers = netlist.core_followers(macro, "p")
    assert list(followers) == ["q_ef_1", "q_ef_2", "q_ef2_3"]
    assert paths(followers["q_ef2_3"]) == units("xdut.xcore.xp.xf3.xq")


def test_the_project_schematic_takes_the_top_level(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in CELLS))
    macro = Macro.read(path)
    assert paths(netlist.output_follower(macro, "p")) == units("xdut.xoutp.xqef1")
    assert paths(netlist.loop_breaks(macro, "p")["follower_2"]) == ["xdut.xcore.xp.xf2.xqfb1", "xdut.xcore.xp.xf2.xqfb2"]
    assert netlist.loop_breaks(macro, "n")["dac"][0].nets == ("xdut.xdac.fc", "xdut.xdac.nf", "xdut.xdac.vb", "0")
    with pytest.raises(SimulationError, match="no onevra"):
        Macro(netlist.parse(path))


def test_finders_on_the_flat_extraction(flat):
    netlist_path, roles = flat
    macro = Macro.read(netlist_path)
    assert paths(netlist.input_units(macro, "p")) == roles["q_i_p"]
    assert paths(netlist.input_units(macro, "n")) == roles["q_i_n"]
    assert paths(netlist.output_units(macro, "n")) == roles["q_o_n"]
    assert paths(netlist.output_follower(macro, "p")) == roles["q_ef1_p"]
    followers = netlist.core_followers(macro, "n")
    assert paths(followers["q_ef_2"]) == roles["q_ef_2_n"]
    assert paths(followers["q_ef2_3"]) == roles["q_ef_3_n"]


def test_loop_breaks_on_both_netlists(schematic, flat):
    breaks = netlist.loop_breaks(Macro.read(schematic), "n")
    assert {loop: paths(devices) for loop, devices in breaks.items()} == {
        "input": ["xdut.xinn.xqf"],
        "follower_1": ["xdut.xcore.xn.xf1.xqfb1", "xdut.xcore.xn.xf1.xqfb2"],
        "follower_2": ["xdut.xcore.xn.xf2.xqfb1", "xdut.xcore.xn.xf2.xqfb2"],
        "follower_3": ["xdut.xcore.xn.xf3.xqfb1", "xdut.xcore.xn.xf3.xqfb2"],
        "output": ["xdut.xoutn.xqfb"],
        "dac": ["xdut.xdac.xqf"],
    }
    netlist_path, roles = flat
    breaks = netlist.loop_breaks(Macro.read(netlist_path), "p")
    assert paths(breaks["input"]) == roles["q_f_p"]
    assert paths(breaks["follower_2"]) == roles["q_fb_2_p"]
    assert paths(breaks["output"]) == roles["q_fbo_p"]


def test_a_swapped_terminal_is_not_taken(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(SCHEMATIC.replace("xqi x vbb ve vss npn16", "xqi ve vbb x vss npn16"))
    with pytest.raises(SimulationError, match="q_i of half p: no npn13g2 with c on xdut.xp"):
        netlist.input_units(Macro.read(path), "p")


def test_empty_and_short_groups_fail(schematic, tmp_path):
    macro = Macro.read(schematic)
    with pytest.raises(SimulationError, match="no npn13g2"):
        macro.group("q_x", 16, "npn13g2", c="xdut.nowhere")
    path = tmp_path / "cells.spice"
    path.write_text(SCHEMATIC.replace("xq16 c b e vss npn13G2 Nx=1\n", ""))
    with pytest.raises(SimulationError, match="q_i of half p: 15 npn13g2 .*, not 16"):
        netlist.input_units(Macro.read(path), "p")


def test_mos_channel_matches_either_way(flat):
    macro = Macro.read(flat[0])
    assert macro.find("sg13_hv_nmos", d="xdut.xin.xp_nf", g="xdut.xp") == macro.find(
        "sg13_hv_nmos", s="xdut.xin.xp_nf", g="xdut.xp")
    assert len(macro.find("sg13_hv_nmos", d="xdut.xin.xp_nf", g="xdut.xp")) == 1
    with pytest.raises(SimulationError, match="no terminal"):
        macro.find("npn13g2", d="xdut.xp")


def test_stages_hold_one_half_each(schematic, flat):
    macro = Macro.read(schematic)
    stage = paths(netlist.input_stage(macro, "p"))
    assert sorted(stage) == sorted(units("xdut.xinp.xqi") + [f"xdut.xinp.{name}" for name in ("xsw", "xmf", "xmfb", "xqf")])
    assert len(netlist.output_stage(macro, "n")) == 16 + 32 + 3

    netlist_path, roles = flat
    macro = Macro.read(netlist_path)
    for half in "pn":
        stage = set(paths(netlist.output_stage(macro, half)))
        assert len(stage) == 16 + 32 + 2
        assert set(roles[f"q_ef1_{half}"]) <= stage
        assert not set(roles[f"q_o_{'np'[half == 'n']}"]) & stage
    assert len(netlist.input_stage(macro, "n")) == 16 + 3


def test_generators_belong_to_their_devices(schematic):
    macro = Macro.read(schematic)
    assert macro.owner("q.xdut.xinp.xqi.xq1.qnpn13g2_ic").path == "xdut.xinp.xqi.xq1"
    assert macro.owner("q.xdut.xinp.xqi.xq16.qnpn13g2").path == "xdut.xinp.xqi.xq16"
    assert macro.owner("r.xdut.xinp.xqi.xq1.rsub_thermal").path == "xdut.xinp.xqi.xq1"
    assert macro.owner("n.xdut.xdac.xbp.nsg13_hv_pmos_idid").path == "xdut.xdac.xbp"
    assert macro.owner("c.xdut.xinp.cw_x").path == "xdut.xinp.cw_x"
    assert macro.owner("rsp_thermal") is None
    with pytest.raises(SimulationError, match="no device"):
        macro.owner("q.xdut.xinp.xqz.qnpn13g2_ic")


def test_transient_currents_of_q_i_and_the_output_follower(schematic):
    before, after = netlist.transient_currents(schematic)
    saves = before.splitlines()
    assert len(saves) == 48
    assert saves[0] == "save @q.xdut.xinp.xqi.xq1.qnpn13g2[ic]"
    assert saves[16] == "save @q.xdut.xinn.xqi.xq1.qnpn13g2[ic]"
    assert saves[47] == "save @q.xdut.xoutp.xqef1.xq16.qnpn13g2[ic]"
    sums = after.splitlines()
    assert sums[0] == "let qi_p = 0"
    assert sums[17:19] == ["let qi_n = 0", "let qi_n = qi_n + @q.xdut.xinn.xqi.xq1.qnpn13g2[ic]"]
    assert sums[-1] == "let ef_out = ef_out + @q.xdut.xoutp.xqef1.xq16.qnpn13g2[ic]"


def test_transient_currents_on_the_flat_extraction(flat):
    netlist_path, roles = flat
    before, after = netlist.transient_currents(netlist_path)
    assert before.splitlines()[20] == f"save @q.{roles['q_i_n'][4]}.qnpn13g2[ic]"
    assert f"let ef_out = ef_out + @q.{roles['q_ef1_p'][15]}.qnpn13g2[ic]" in after.splitlines()


@pytest.mark.parametrize(
    "text, message",
    [
        (SCHEMATIC.replace("xq1 vbb vbb vss vss npn13G2 Nx=1", "q1 vbb vbb vss npn"), "no rule for element q1"),
        (SCHEMATIC.replace(".ends\n\n.subckt level_shifter", "\n.subckt level_shifter"), ".subckt inside"),
        (SCHEMATIC + ".subckt npn16 c b e vss\nxq1 c b e vss npn13G2 Nx=2\n.ends\n", "defined twice"),
        (SCHEMATIC.replace("xcore vdda vss vep ven v3p v3n core_pair", "xcore vdda vss vep ven v3p core_pair"), "5 nets"),
        (SCHEMATIC.replace("xdac vdda", "xdac vdda vss"), "6 nets on bias_dac"),
    ],
)
def test_unreadable_netlists_fail(tmp_path, text, message):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(SimulationError, match=message):
        Macro.read(path)


def test_npn_voltages_keep_collectors_and_emitters(schematic):
    lines = netlist.npn_voltages(schematic).splitlines()
    assert all(line.startswith("save v(") and len(line.split()) <= 9 for line in lines)
    saved = {word for line in lines for word in line.split()[1:]}
    assert {"v(vdda)", "v(xdut.xcore.xp.xf1.c)", "v(xdut.xcore.xn.e3)", "v(xdut.xoutp.cf)", "v(outn)"} <= saved
    assert "v(0)" not in saved
    assert "v(xdut.xinp.nf)" not in saved
