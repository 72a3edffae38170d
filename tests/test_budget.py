import math

import pytest

from onevra import budget
from onevra.ngspice import SimulationError

NETLIST = """\
.subckt core_pair vdda vss vep v3p vtp vbn
X0 xp_xf1_c xp_n1 xp_e1 vss npn13g2 nx=1 selft=0
X1 xp_n1 xp_n1 vep vss npn13g2 nx=1 selft=0
X2 xp_xtune1_g vtp vdda vdda sg13_hv_pmos w=10u l=6u
X3 vdda vtp xp_xf3_xsrc_g vdda sg13_hv_pmos w=10u l=6u
X4 xp_n1 vss cap_cmim l=70.8u w=70.8u
X5 xp_e2 xp_xf2_nf vss vss npn13g2 nx=1 selft=0
.ends
"""

# rms values in na; each device's own total is printed beside its generators and must not count
GENERATORS = [
    ("q.xdut.xinp.xqi.xq1.qnpn13g2", 9.0),
    ("q.xdut.xinp.xqi.xq1.qnpn13g2_ic", 3.0),
    ("q.xdut.xinn.xqi.xq16.qnpn13g2_ic", 4.0),
    ("q.xdut.xinp.xqf.qnpn13g2_ic", 1.0),
    ("n.xdut.xdac.xbp.nsg13_hv_pmos", 7.0),
    ("n.xdut.xdac.xbp.nsg13_hv_pmos_idid", 2.0),
    ("n.xdut.xdac.xln.nsg13_hv_pmos_idid", 1.5),
    ("n.xdut.xdac.xmd.nsg13_hv_pmos_idid", 0.1),
    ("n.xdut.xref.xp1.nsg13_hv_pmos_idid", 0.2),
    ("n.xdut.xls3.xpo.nsg13_hv_pmos_idid", 0.1),
    ("q.xdut.xcore.x1.qnpn13g2_ic", 2.0),
    ("q.xdut.xcore.x0.qnpn13g2_ic", 3.0),
    ("q.xdut.xcore.x5.qnpn13g2_ic", 0.5),
    ("n.xdut.xcore.x3.nsg13_hv_pmos_idid", 1.0),
    ("n.xdut.xcore.x2.nsg13_hv_pmos_idid", 1.0),
    ("r.xdut.xcore.x4.r1_thermal", 0.5),
    ("q.xdut.xoutp.xqef1.xq1.qnpn13g2_ic", 6.0),
    ("q.xdut.xoutn.xqo1.xq3.qnpn13g2_ic", 2.0),
    ("rsp", 0.3),
    ("rsp_thermal", 0.3),
]

EXPECTED = {
    "q_i": 25.0,
    "input": 1.0,
    "dac_bias": 4.0,
    "dac_lift": 2.25,
    "dac_shared": 0.01,
    "reference": 0.05,
    "terms": 4.0,
    "followers": 10.25,
    "core_other": 1.25,
    "output": 40.0,
    "fixture": 0.09,
}


def noise_log(generators=GENERATORS, total=None, band="3mhz"):
    if total is None:
        total = math.sqrt(sum(EXPECTED.values()))
    lines = [f"section {band}", f"onoise_total = {total * 1e-9:.6e}"]
    lines += [f"onoise_total_{name} = {value * 1e-9:.6e}" for name, value in generators]
    lines += [f"inoise_total_{name} = 1.0e-03" for name, _ in generators[:3]]
    return "\n".join(lines) + "\n"


@pytest.fixture
def core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    return budget.core_groups(netlist)


def test_groups_of_a_known_log(core):
    total, _, powers = budget.band_budget(noise_log(), "3mhz", core)
    assert total**2 == pytest.approx(sum(EXPECTED.values()) * 1e-18, rel=1e-6)
    assert list(powers) == list(budget.GROUPS)
    for key, power in EXPECTED.items():
        assert powers[key] == pytest.approx(power * 1e-18, rel=1e-6), key


def test_groups_do_not_depend_on_the_order_of_the_log(core):
    forward = budget.band_budget(noise_log(), "3mhz", core)[2]
    backward = budget.band_budget(noise_log(GENERATORS[::-1]), "3mhz", core)[2]
    assert backward == pytest.approx(forward, rel=1e-12)


@pytest.mark.parametrize(
    "line, group",
    [
        ("X7 xp_xf1_c xp_n1 xp_e1 vss npn13g2", "followers"),
        ("X7 xp_e1 xp_n1 xp_xf1_c vss npn13g2", "followers"),
        ("X7 xn_k2 xn_n2 xn_e3 vss npn13g2", "terms"),
        ("X7 xn_e3 xn_n2 xn_k2 vss npn13g2", "terms"),
        ("X7 xn_xf2_c vtpc xn_xf2_g vdda sg13_hv_pmos w=9.9u l=1u", "followers"),
        ("X7 xn_xf2_g vtpc xn_xf2_c vdda sg13_hv_pmos w=9.9u l=1u", "followers"),
        ("X7 vdda vcol v3n vss sg13_hv_nmos w=0.5u l=4u", "core_other"),
        ("X7 v3n vcol vdda vss sg13_hv_nmos w=0.5u l=4u", "core_other"),
    ],
)
def test_core_devices_go_by_their_nets_in_either_order(tmp_path, line, group):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt core_pair vdda vss\n{line}\n.ends\n")
    assert budget.core_groups(netlist) == {"x7": group}


@pytest.mark.parametrize(
    "name, group",
    [
        ("q.xdut.xcore.xp.xt1a.xq1.qnpn13g2_ic", "terms"),
        ("q.xdut.xcore.xn.xf2.xq.xq16.qnpn13g2_ic", "followers"),
        ("n.xdut.xcore.xn.xf2.xtrim.xs5.nsg13_hv_nmos_idid", "followers"),
        ("n.xdut.xcore.xp.xm1.xo.nsg13_hv_pmos_idid", "core_other"),
        ("n.xdut.xinn.xsw_pass.nsg13_hv_pmos_idid", "input"),
        ("n.xdut.xdac.xlp.nsg13_hv_pmos_idid", "dac_lift"),
        ("n.xdut.xdac.xbn.nsg13_hv_pmos_idid", "dac_bias"),
        ("n.xdut.xlsz.xp1.nsg13_hv_pmos_idid", "reference"),
        ("rlogic_code0_thermal", "fixture"),
    ],
)
def test_schematic_paths(name, group):
    assert budget.group_of(name, {}) == group


@pytest.mark.parametrize(
    "name, message",
    [
        ("q.xdut.xcore.x99.qnpn13g2_ic", "not in the netlist"),
        ("n.xdut.xfoo.xm1.nsg13_hv_pmos_idid", "no block"),
        ("q.xdut.xinp", "garbled"),
        ("q.xdut.xinp.xqi", "garbled"),
        ("qxdut.xinp.xqi.xq1.qnpn13g2_ic", "garbled"),
    ],
)
def test_unknown_devices_fail(core, name, message):
    with pytest.raises(SimulationError, match=message):
        budget.band_budget(noise_log(GENERATORS + [(name, 1.0)]), "3mhz", core)


def test_a_group_without_generators_fails(core):
    without = [entry for entry in GENERATORS if ".xqi." not in entry[0]]
    with pytest.raises(SimulationError, match="no noise generator in q_i"):
        budget.band_budget(noise_log(without), "3mhz", core)


@pytest.mark.parametrize(
    "log",
    [
        noise_log(band="2mhz"),
        noise_log().replace("onoise_total = ", "onoise_totl = "),
        noise_log().replace("= 3.000000e-09", "= 3.0e-09x"),
        noise_log().replace("= 6.000000e-09", "= nan"),
        "",
    ],
)
def test_missing_or_garbled_logs_fail(core, log):
    with pytest.raises(SimulationError):
        budget.band_budget(log, "3mhz", core)


def test_a_netlist_without_the_core_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt log_input a\n.ends\n")
    with pytest.raises(SimulationError, match="no core_pair"):
        budget.core_groups(netlist)


def test_the_rest_is_printed(core):
    short = math.sqrt(sum(EXPECTED.values()) + 9.0)
    totals, powers = {}, {}
    for band, total in (("3mhz", short), ("2mhz", math.sqrt(sum(EXPECTED.values())))):
        totals[band], _, powers[band] = budget.band_budget(noise_log(total=total, band=band), band, core)
    rows = {row.split("|")[1].strip(): row for row in budget.table(totals, powers).splitlines()}
    rest = rows["Rest (total less the groups)"].split("|")
    assert float(rest[2]) == pytest.approx(3.0, abs=2e-3)
    assert float(rest[3].strip(" %")) == pytest.approx(100 * 9 / short**2, abs=0.01)
    assert float(rest[4]) == pytest.approx(0.0, abs=2e-3)
    output = rows["Output stage (log_output)"].split("|")
    assert float(output[2]) == pytest.approx(math.sqrt(40.0), abs=1e-3)
    assert float(rows["Total"].split("|")[2]) == pytest.approx(short, abs=1e-3)


def test_largest_instances_join_the_halves(core):
    total, entries, _ = budget.band_budget(noise_log(), "3mhz", core)
    rows = budget.largest(total, entries, core).splitlines()[2:]
    assert len(rows) == budget.LARGEST
    cells = [[cell.strip() for cell in row.split("|")[1:4]] for row in rows[:3]]
    assert cells[0] == ["log_output", "xqef1", "6.000"]
    assert cells[1] == ["log_input", "xqi", "5.000"]
    assert cells[2][1:] == ["core followers, sinks and unit sources", f"{math.sqrt(10.25):.3f}"]


def test_every_band_keeps_its_generators():
    lines = budget.control().splitlines()
    sweeps = [line for line in lines if line.startswith("noise ")]
    assert sweeps == [
        "noise v(sense) iinp lin 3000 1000 3e+06",
        "noise v(sense) iinp lin 3000 1000 3e+06 1",
        "noise v(sense) iinp lin 2000 1000 2e+06 1",
    ]
    assert lines.index("setplot noise4") < lines.index("echo section 3mhz") < lines.index("setplot noise5")
    assert lines.index("echo section 2mhz") > lines.index("setplot noise6")


def test_band_ends_must_match():
    budget.check_ends([[3e6], [2e6]])
    with pytest.raises(SimulationError, match="3mhz sweep ends at 2.81838e"):
        budget.check_ends([[2.81838e6], [2e6]])
    with pytest.raises(SimulationError, match="2mhz sweep"):
        budget.check_ends([[3e6], [1e6]])
    with pytest.raises(SimulationError, match="1 band sweeps"):
        budget.check_ends([[3e6]])
