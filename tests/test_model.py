import math

import numpy as np
import pytest

from onevra.measure import MeasureError, emission_voltage, node_capacitance
from onevra.model import (
    bisect_level,
    generator_power,
    group_power,
    lift_ratio,
    mirror_devices,
    mirror_lines,
    noise_entries,
    noise_groups,
    schematic_devices,
    tagged_rows,
    worst_error,
)
from onevra.netlist import Macro
from onevra.ngspice import PINS
from onevra.ngspice import SimulationError

FREQS = np.array([0.5e6, 1e6, 2e6])


def node_admittance(freqs, capacitance, inductance=3e-3, conductance=4e-4):
    omega = 2 * np.pi * freqs
    return conductance + 1j * omega * capacitance + 1 / (1j * omega * inductance)


def test_node_capacitance_removes_feedback():
    assert node_capacitance(FREQS, node_admittance(FREQS, 22.5e-12)) == pytest.approx(22.5e-12, rel=1e-6)
    assert node_capacitance(FREQS, node_admittance(FREQS, 45e-12)) == pytest.approx(45e-12, rel=1e-6)


def test_node_capacitance_single_frequency_reading_would_be_off():
    single = node_admittance(FREQS, 22.5e-12).imag / (2 * np.pi * FREQS)
    assert abs(single[0] / 22.5e-12 - 1) > 0.01


@pytest.mark.parametrize(
    "freqs, admittances",
    [
        (FREQS[:1], node_admittance(FREQS[:1], 22.5e-12)),
        (FREQS, node_admittance(FREQS, 22.5e-12)[:2]),
        (FREQS, np.array([1j, np.nan, 1j])),
        (np.array([1e6, 1e6, 1e6]), node_admittance(FREQS, 22.5e-12)),
        (FREQS, -node_admittance(FREQS, 22.5e-12)),
        (FREQS, ["a", "b", "c"]),
    ],
)
def test_node_capacitance_rejects_bad_records(freqs, admittances):
    with pytest.raises(MeasureError):
        node_capacitance(freqs, admittances)


def test_emission_voltage_known_slope():
    vbe = np.arange(0.55, 0.95, 0.5e-3)
    for nvt in (0.0258, 0.0301):
        ic = 1e-17 * np.exp(vbe / nvt)
        assert emission_voltage(vbe, ic, 234e-9) == pytest.approx(nvt, rel=1e-6)


def test_emission_voltage_reads_the_slope_where_asked():
    vbe = np.arange(0.4, 0.95, 0.5e-3)
    ideal = 1e-17 * np.exp(vbe / 0.026)
    injected = ideal / (1 + ideal / 1e-4)
    assert emission_voltage(vbe, injected, 1e-8) == pytest.approx(0.026, rel=1e-3)
    assert emission_voltage(vbe, injected, 5e-5) == pytest.approx(2 * 0.026, rel=0.02)


@pytest.mark.parametrize(
    "vbe, ic, at",
    [
        (np.arange(0.6, 0.7, 0.01), 1e-17 * np.exp(np.arange(0.6, 0.7, 0.01) / 0.026), 1.0),
        (np.arange(0.7, 0.6, -0.01), 1e-17 * np.exp(np.arange(0.7, 0.6, -0.01) / 0.026), 1e-7),
        (np.arange(0.6, 0.7, 0.01), -1e-17 * np.exp(np.arange(0.6, 0.7, 0.01) / 0.026), 1e-7),
        (np.arange(0.6, 0.62, 0.01), 1e-17 * np.exp(np.arange(0.6, 0.62, 0.01) / 0.026), 1e-7),
    ],
)
def test_emission_voltage_rejects_bad_sweeps(vbe, ic, at):
    with pytest.raises(MeasureError):
        emission_voltage(vbe, ic, at)


NOISE_LOG = """\
section macro
onoise_total = 5.000000e-09
onoise_total_q.xdut.xcore.x1.qnpn13g2 = 3.000000e-09
onoise_total_q.xdut.xcore.x1.qnpn13g2_ic = 3.000000e-09
onoise_total_q.xdut.xcore.x1.qnpn13g2_ib = 0.000000e+00
onoise_total_n.xdut.xdac.xbp.nsg13_hv_pmos = 9.000000e-09
onoise_total_n.xdut.xdac.xbp.nsg13_hv_pmos_idid = 4.000000e-09
onoise_total_rsp = 1.000000e-10
inoise_total_rsp = 7.000000e-03
section state1
onoise_total = 2.000000e-09
onoise_total_q.xdut.xcore.x2.qnpn13g2_ic = 1.000000e-09
onoise_total_q.xdut.xinp.xqi.xq1.qnpn13g2_ic = 2.000000e-09
"""


def test_noise_entries_and_device_totals():
    total, entries = noise_entries(NOISE_LOG, "macro")
    assert total == pytest.approx(5e-9)
    assert generator_power(entries) == pytest.approx((9 + 16 + 0.01) * 1e-18)
    assert generator_power(entries, lambda name: "xdac" in name) == pytest.approx(16e-18)
    total, entries = noise_entries(NOISE_LOG, "state1")
    assert total == pytest.approx(2e-9)
    assert generator_power(entries) == pytest.approx(5e-18)


# rms values in na, by the device's group in the extracted netlist: each stage of half p, its twin in
# half n, the core, and the device total that ngspice prints beside the generators
STAGE_GENERATORS = [
    ("q_i_p", 0, "q.{}.qnpn13g2_ic", 3.0),
    ("q_i_p", 0, "q.{}.qnpn13g2", 9.0),
    ("q_i_p", 15, "r.{}.rsub_thermal", 1.0),
    ("q_f_p", 0, "q.{}.qnpn13g2_ib", 2.0),
    ("q_i_n", 0, "q.{}.qnpn13g2_ic", 4.0),
    ("q_o_p", 31, "q.{}.qnpn13g2_ic", 5.0),
    ("q_ef1_p", 2, "q.{}.qnpn13g2_ic", 1.5),
    ("q_o_n", 0, "q.{}.qnpn13g2_ic", 7.0),
    ("q_ef_2_n", 0, "q.{}.qnpn13g2_ic", 0.5),
]


def stage_entries(roles, generators=STAGE_GENERATORS):
    return [(form.format(roles[role][unit]), value * 1e-9) for role, unit, form, value in generators]


def test_noise_groups_of_the_extracted_pairs(flat):
    netlist, roles = flat
    macro = Macro.read(netlist)
    groups = noise_groups(macro)
    entries = stage_entries(roles)
    assert list(groups) == ["core", "dac", "reference", "input_p", "input_n", "output_p", "output_n"]
    assert group_power(entries, macro, groups["input_p"], "input_p") == pytest.approx(14e-18)
    assert group_power(entries, macro, groups["input_n"], "input_n") == pytest.approx(16e-18)
    assert group_power(entries, macro, groups["output_p"], "output_p") == pytest.approx(27.25e-18)
    assert group_power(entries, macro, groups["output_n"], "output_n") == pytest.approx(49e-18)
    assert group_power(entries, macro, groups["core"], "core") == pytest.approx(0.25e-18)


def test_a_noise_group_without_generators_fails(flat):
    netlist, roles = flat
    macro = Macro.read(netlist)
    groups = noise_groups(macro)
    entries = stage_entries(roles, [row for row in STAGE_GENERATORS if not row[0].endswith("_p")])
    with pytest.raises(SimulationError, match="no noise generator in output_p"):
        group_power(entries, macro, groups["output_p"], "output_p")
    with pytest.raises(SimulationError, match="no noise generator in dac"):
        group_power(entries, macro, groups["dac"], "dac")


def test_noise_groups_of_the_schematic(schematic):
    macro = Macro.read(schematic)
    groups = noise_groups(macro)
    entries = [("q.xdut.xoutp.xqo2.xq16.qnpn13g2_ic", 2e-9), ("n.xdut.xoutp.xmfb.nsg13_hv_nmos_idid", 1e-9),
               ("q.xdut.xoutn.xqef1.xq1.qnpn13g2_ic", 3e-9), ("q.xdut.xcore.xp.xf1.xqfb2.qnpn13g2_ic", 4e-9)]
    assert group_power(entries, macro, groups["output_p"], "output_p") == pytest.approx(5e-18)
    assert group_power(entries, macro, groups["core"], "core") == pytest.approx(16e-18)


@pytest.mark.parametrize(
    "log, section",
    [
        (NOISE_LOG, "state2"),
        ("section macro\nonoise_total = 1e-9\n", "macro"),
        ("section macro\nonoise_total_rsp = 1e-9\n", "macro"),
        ("section macro\nonoise_total = 1e-9\nonoise_total_rsp = nan\n", "macro"),
        ("section macro\nonoise_total = 1e-9\nonoise_total_rsp = 1e-9x\n", "macro"),
    ],
)
def test_noise_entries_fail_on_missing_or_garbled_sections(log, section):
    with pytest.raises(SimulationError):
        noise_entries(log, section)


def test_bisect_level_finds_a_known_crossing():
    level = bisect_level(lambda x: x**3, 0.0, 2.0, 1.0, 30)
    assert level == pytest.approx(1.0, rel=1e-6)
    level = bisect_level(lambda x: math.exp(x), -1.0, 3.0, 5.0, 30)
    assert level == pytest.approx(math.log(5.0), rel=1e-6)


@pytest.mark.parametrize("low, high", [(1.5, 2.0), (0.0, 0.5), (2.0, 0.0)])
def test_bisect_level_needs_a_bracket(low, high):
    with pytest.raises(MeasureError):
        bisect_level(lambda x: x, low, high, 1.0, 10)


def test_worst_error_in_both_orders():
    transistors = {1: 1.00e6, 31: 1.00e6}
    assert worst_error({1: 1.02e6, 31: 0.96e6}, transistors) == (31, pytest.approx(-4.0))
    assert worst_error({1: 0.96e6, 31: 1.02e6}, transistors) == (1, pytest.approx(-4.0))
    assert worst_error({1: 1.03e6, 31: 0.99e6}, transistors) == (1, pytest.approx(3.0))


@pytest.mark.parametrize("model", [{}, {1: 1e6}, {1: 1e6, 16: 1e6}])
def test_worst_error_needs_the_same_codes(model):
    with pytest.raises(MeasureError):
        worst_error(model, {1: 1e6, 31: 1e6})


def test_lift_ratio_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt bias_dac vdda vss xp xn\n"
        "xbp xp dg vdda vdda sg13_hv_pmos w=208u l=2u\n"
        "xlp xp dg vdda vdda sg13_hv_pmos w=156u l=2u\n"
        ".ends\n"
    )
    assert lift_ratio(netlist) == pytest.approx(0.75)
    netlist.write_text(".subckt bias_dac vdda vss xp xn\nxbp xp dg vdda vdda sg13_hv_pmos w=208u l=2u\n.ends\n")
    with pytest.raises(SimulationError):
        lift_ratio(netlist)


def test_tagged_rows_fail_on_garbled_lines():
    assert tagged_rows("outputs 1e-6 2e-6\n", "outputs", 2) == [[1e-6, 2e-6]]
    for log in ("", "outputs 1e-6\n", "outputs 1e-6 x\n", "outputs 1e-6 nan\n"):
        with pytest.raises(SimulationError):
            tagged_rows(log, "outputs", 2)


CORE = """.subckt core_pair vdda vss
X1 vdda xp_xm1_m xp_n1 vdda sg13_hv_pmos w=10u l=0.65u
X2 xp_xm1_m xp_xm1_m vdda vdda sg13_hv_pmos w=10u l=0.65u
X3 xp_k1 vcol xp_xm1_m vss sg13_hv_nmos w=10u l=1u
X4 xp_n2 xp_xm2_m vdda vdda sg13_hv_pmos w=10u l=0.65u
X5 vdda xp_xm2_m xp_xm2_m vdda sg13_hv_pmos w=10u l=0.65u
X6 vdda xn_xm1_m xn_n1 vdda sg13_hv_pmos w=10u l=0.65u
X7 vdda xn_xm1_m xn_xm1_m vdda sg13_hv_pmos w=10u l=0.65u
X8 vdda xn_xm2_m xn_n2 vdda sg13_hv_pmos w=10u l=0.65u
X9 vdda xn_xm2_m xn_xm2_m vdda sg13_hv_pmos w=10u l=0.65u
X10 xp_xtune1_g vtp vdda vdda sg13_hv_pmos w=10u l=6u
.ends
"""


PORTS = "vdda vddd vss inp inn outp outn " + " ".join(PINS)


def with_top(core):
    return f".subckt onevra {PORTS}\nxcore vdda vss core_pair\n.ends\n{core}"


def test_mirror_devices_by_their_nets(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(with_top(CORE))
    mirrors = mirror_devices(netlist)
    assert mirrors["p", 1] == (["@n.xdut.xcore.x2.nsg13_hv_pmos[ids]"], ["@n.xdut.xcore.x1.nsg13_hv_pmos[ids]"])
    assert mirrors["p", 2] == (["@n.xdut.xcore.x5.nsg13_hv_pmos[ids]"], ["@n.xdut.xcore.x4.nsg13_hv_pmos[ids]"])
    assert mirrors["n", 2] == (["@n.xdut.xcore.x9.nsg13_hv_pmos[ids]"], ["@n.xdut.xcore.x8.nsg13_hv_pmos[ids]"])
    lines = mirror_lines(mirrors)
    assert "let mirror_p1 = (@n.xdut.xcore.x1.nsg13_hv_pmos[ids]) / (@n.xdut.xcore.x2.nsg13_hv_pmos[ids])" in lines


@pytest.mark.parametrize("text", [CORE.replace("X9 ", "* X9 "), CORE.replace(".subckt core_pair", ".subckt other")])
def test_mirror_devices_fail_on_a_missing_finger(tmp_path, text):
    netlist = tmp_path / "core.spice"
    netlist.write_text(with_top(text))
    with pytest.raises(SimulationError):
        mirror_devices(netlist)


UNITS = """.subckt unit_source vdda out vtp vtpc
xm g vtp vdda vdda sg13_hv_pmos w=30u l=6u ; a comment
xmc out vtpc g vdda sg13_hv_pmos w=30u l=1u
.ends
"""


def test_schematic_devices_renamed(tmp_path):
    path = tmp_path / "units.spice"
    path.write_text(UNITS)
    lines = schematic_devices(path, "unit_source", ("xm", "xmc"), {"g": "unit_g", "out": "unit"}, "xunit_")
    assert lines.splitlines() == [
        "xunit_xm unit_g vtp vdda vdda sg13_hv_pmos w=30u l=6u",
        "xunit_xmc unit vtpc unit_g vdda sg13_hv_pmos w=30u l=1u",
    ]


@pytest.mark.parametrize("subckt, names", [("unit_source", ("xm", "xmd")), ("other", ("xm",))])
def test_schematic_devices_fail_on_a_missing_device(tmp_path, subckt, names):
    path = tmp_path / "units.spice"
    path.write_text(UNITS)
    with pytest.raises(SimulationError):
        schematic_devices(path, subckt, names, {}, "x_")
