import math

import pytest

from onevra import budget
from onevra.netlist import Device, Macro
from onevra.ngspice import SimulationError

# rms values in na; each device's own total is printed beside its generators and must not count
GENERATORS = [
    ("q.xdut.xinp.xqi.xq1.qnpn13g2", 9.0),
    ("q.xdut.xinp.xqi.xq1.qnpn13g2_ic", 3.0),
    ("q.xdut.xinn.xqi.xq16.qnpn13g2_ic", 4.0),
    ("q.xdut.xinp.xqf.qnpn13g2_ic", 1.0),
    ("n.xdut.xdac.xbp.nsg13_hv_pmos", 7.0),
    ("n.xdut.xdac.xbp.nsg13_hv_pmos_idid", 2.0),
    ("n.xdut.xdac.xln.nsg13_hv_pmos_idid", 1.5),
    ("n.xdut.xdac.xfc.nsg13_hv_nmos_idid", 0.1),
    ("n.xdut.xref.xm.nsg13_hv_nmos_idid", 0.2),
    ("n.xdut.xlsz.xp.nsg13_hv_pmos_idid", 0.1),
    ("q.xdut.xcore.xp.xt1a.xq1.qnpn13g2_ic", 2.0),
    ("q.xdut.xcore.xp.xf1.xq.xq1.qnpn13g2_ic", 3.0),
    ("q.xdut.xcore.xn.xf2.xqfb2.qnpn13g2_ic", 0.5),
    ("n.xdut.xcore.xp.xf3.xmf.nsg13_hv_nmos_idid", 1.0),
    ("n.xdut.xcore.xp.xsu1.nsg13_hv_nmos_idid", 1.0),
    ("n.xdut.xcore.xn.xsu1.nsg13_hv_nmos_idid", 0.5),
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
def core(schematic):
    return budget.DeviceGroups(Macro.read(schematic))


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
    "nets, model, group",
    [
        (("xdut.xcore.xp_xf1_c", "xdut.xcore.xp_n1", "xdut.xcore.xp_e1", "0"), "npn13g2", "followers"),
        (("xdut.xcore.xp_e1", "xdut.xcore.xp_n1", "xdut.xcore.xp_xf1_c", "0"), "npn13g2", "followers"),
        (("xdut.xcore.xp.xf1.c", "xdut.xcore.xp.n1", "xdut.xcore.xp.e1", "0"), "npn13g2", "followers"),
        (("xdut.xcore.xn_k2", "xdut.xcore.xn_n2", "xdut.xcore.xn_e3", "0"), "npn13g2", "terms"),
        (("xdut.xcore.xn_e3", "xdut.xcore.xn_n2", "xdut.xcore.xn_k2", "0"), "npn13g2", "terms"),
        (("xdut.xcore.xn_xf2_c", "xdut.vtpc", "xdut.xcore.xn_xf2_g", "vdda"), "sg13_hv_pmos", "followers"),
        (("xdut.xcore.xn_xf2_g", "xdut.vtpc", "xdut.xcore.xn_xf2_c", "vdda"), "sg13_hv_pmos", "followers"),
        (("vdda", "xdut.vcol", "xdut.v3n", "0"), "sg13_hv_nmos", "core_other"),
        (("xdut.xcore.xp_xm1_m", "xdut.xcore.xp_xm1_m", "vdda", "vdda"), "sg13_hv_pmos", "core_other"),
    ],
)
def test_core_devices_go_by_their_nets_in_either_order(nets, model, group):
    assert budget.core_group(Device("xdut.xcore.x7", model, nets, "core_pair", 0, "xdut.xcore")) == group


@pytest.mark.parametrize(
    "name, group",
    [
        ("q.xdut.xcore.xp.xt1a.xq1.qnpn13g2_ic", "terms"),
        ("q.xdut.xcore.xn.xf2.xq.xq16.qnpn13g2_ic", "followers"),
        ("n.xdut.xcore.xn.xf2.xmf.nsg13_hv_nmos_idid", "followers"),
        ("n.xdut.xcore.xp.xsu1.nsg13_hv_nmos_idid", "core_other"),
        ("n.xdut.xinn.xsw.nsg13_hv_pmos_idid", "input"),
        ("q.xdut.xinn.xqi.xq2.qnpn13g2_ic", "q_i"),
        ("q.xdut.xoutn.xqfb.qnpn13g2_ib", "output"),
        ("n.xdut.xdac.xlp.nsg13_hv_pmos_idid", "dac_lift"),
        ("n.xdut.xdac.xbn.nsg13_hv_pmos_idid", "dac_bias"),
        ("q.xdut.xdac.xqs.qnpn13g2_ic", "dac_shared"),
        ("n.xdut.xlsz.xp.nsg13_hv_pmos_idid", "reference"),
        ("rlogic_code0_thermal", "fixture"),
    ],
)
def test_schematic_groups(core, name, group):
    assert core.group_of(name) == group


def test_groups_of_the_extracted_pairs(flat):
    netlist, roles = flat
    groups = budget.DeviceGroups(Macro.read(netlist))
    for role, group in (("q_i_n", "q_i"), ("q_f_p", "input"), ("q_o_n", "output"), ("q_ef1_p", "output"),
                        ("q_ef_3_p", "followers"), ("q_fb_1_n", "followers")):
        assert groups.group_of(f"q.{roles[role][0]}.qnpn13g2_ic") == group, role


@pytest.mark.parametrize(
    "name, message",
    [
        ("q.xdut.xcore.x99.qnpn13g2_ic", "no device"),
        ("n.xdut.xfoo.xm1.nsg13_hv_pmos_idid", "no device"),
        ("q.xdut.xinp", "no device"),
        ("q.xdut.xinp.xqi", "no device"),
        ("qxdut.xinp.xqi.xq1.qnpn13g2_ic", "garbled"),
        ("c.xdut.xinp.cw_x", "in no group"),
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


def test_a_netlist_without_the_core_fails(schematic):
    schematic.write_text(schematic.read_text().replace("xcore vdda vss vep ven v3p v3n core_pair", ""))
    with pytest.raises(SimulationError, match="q_ef_1 of half p: no npn13g2"):
        budget.DeviceGroups(Macro.read(schematic))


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
