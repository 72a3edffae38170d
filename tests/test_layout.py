import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("core_pair_layout", ROOT / "layout" / "core_pair.py")
layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout)


def test_every_cap_group_is_centred():
    counts, sums = {}, {}
    for r, line in enumerate(layout.CAP_MAP):
        for c, key in enumerate(line.split()):
            if key == "--":
                assert (r, c) == (2, 2)
                continue
            counts[key] = counts.get(key, 0) + 1
            sums[key] = (sums.get(key, (0, 0))[0] + r, sums.get(key, (0, 0))[1] + c)
    assert counts == {"p1": 3, "n1": 3, "p2": 6, "n2": 6, "p3": 3, "n3": 3}
    for key, (rows, cols) in sums.items():
        assert (rows, cols) == (2 * counts[key], 2 * counts[key]), key


def test_cap_units_match_the_schematic():
    devices = layout.flatten(layout.read_subckts([ROOT / "spice" / "core_pair.spice", ROOT / "spice" / "units.spice"]),
                             "core_pair")
    tops = {}
    for path, model, nets, params in devices:
        if model == "cap_cmim":
            assert layout.um(params["w"]) == layout.CAP_W
            tops[nets[0]] = tops.get(nets[0], 0) + 1
    drawn = {}
    for line in layout.CAP_MAP:
        for key in line.split():
            if key != "--":
                drawn[layout.CAP_NET[key]] = drawn.get(layout.CAP_NET[key], 0) + 1
    assert drawn == tops


def test_flatten_names_nets_by_path(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt top a vss\nx1 a n vss pair\n.ends\n"
                       ".subckt pair p q vss\nxq p q m vss npn13G2 Nx=1 ; unit\nxm m q vss vss sg13_hv_nmos w=1u l=2u\n.ends\n")
    devices = layout.flatten(layout.read_subckts([netlist]), "top")
    assert devices == [("x1.xq", "npn13g2", ["a", "n", "x1.m", "vss"], {"nx": "1"}),
                       ("x1.xm", "sg13_hv_nmos", ["x1.m", "n", "vss", "vss"], {"w": "1u", "l": "2u"})]


def test_flatten_refuses_ideal_elements(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt top a vss\ncw a vss 100f\n.ends\n")
    with pytest.raises(SystemExit, match="no kit device"):
        layout.flatten(layout.read_subckts([netlist]), "top")


def test_twins():
    assert layout.twin_of("xp.xf1.c") == "xn.xf1.c"
    assert layout.twin_of("xn.n2") == "xp.n2"
    assert layout.twin_of("v3p") == "v3n"
    assert layout.twin_of("vtp") is None


def test_trunks_keep_apart_and_mirror():
    by_net = {
        "xp.a": [(0.0, [(-10.0, 0.0)]), (20.0, [(-10.0, 0.0)])],
        "xn.a": [(0.0, [(10.0, 0.0)]), (20.0, [(10.0, 0.0)])],
        "xp.b": [(5.0, [(-9.0, 0.0)]), (30.0, [(-11.0, 0.0)])],
        "xn.b": [(5.0, [(9.0, 0.0)]), (30.0, [(11.0, 0.0)])],
        "vtp": [(10.0, [(0.0, 0.0)]), (15.0, [(0.5, 0.0)])],
    }
    ends = {net: [y for y, _ in v] for net, v in by_net.items()}
    x = layout.place_trunks(set(by_net), by_net, ends)
    assert x["xn.a"] == -x["xp.a"] and x["xn.b"] == -x["xp.b"]
    assert x["xp.a"] < 0 and x["xp.b"] < 0
    nets = sorted(x)
    for i, a in enumerate(nets):
        for b in nets[i + 1:]:
            overlap = min(max(ends[a]), max(ends[b])) >= max(min(ends[a]), min(ends[b]))
            if overlap:
                assert abs(x[a] - x[b]) >= layout.TRUNK_P - 1e-9, (a, b)


EXTRACTED = importlib.util.spec_from_file_location("extracted", ROOT / "layout" / "extracted.py")
extracted = importlib.util.module_from_spec(EXTRACTED)
EXTRACTED.loader.exec_module(extracted)


def test_selft_goes_on_every_npn_and_nothing_else():
    text = ("* core_pair, extracted by Magic\n.subckt core_pair a b vss\n"
            "X0 a b vss vss npn13g2 nx=1\nX1 a b vss vss sg13_hv_nmos w=1u l=1u\n"
            "X2 b a vss vss npn13g2 nx=1\nCw1 a vss 1e-15\nX3 vss vss vss vss npn13g2 nx=1\n.ends\n")
    out, kept, dropped = extracted.with_selft(text)
    assert (kept, dropped) == (2, 1)
    assert "X3" not in out
    lines = out.splitlines()
    assert lines[2] == "X0 a b vss vss npn13g2 nx=1 selft=0"
    assert lines[3] == "X1 a b vss vss sg13_hv_nmos w=1u l=1u"
    assert lines[5] == "Cw1 a vss 1e-15"


def test_selft_refuses_a_netlist_that_sets_it(tmp_path):
    with pytest.raises(SystemExit, match="already sets selft"):
        extracted.with_selft("X0 a b vss vss npn13g2 nx=1 selft=1\n")
    source = tmp_path / "core_pair.spice"
    source.write_text(".subckt core_pair a\n.ends\n")
    with pytest.raises(SystemExit, match="no npn13g2"):
        extracted.main([str(source), str(tmp_path / "out.spice")])
