import math

import numpy as np
import pytest

from onevra import loops, measure
from onevra.netlist import Macro
from onevra.ngspice import SimulationError


def two_pole(freq, gain=1e4, first=1e3, second=20e6):
    s = 1j * freq
    return gain / ((1 + s / first) * (1 + s / second))


def injections(driver_gain, output_impedance, load_impedance):
    """Both runs of a Tian probe between a driver -G v_b with output impedance Zo and a load ZL."""
    load = 1 / (1 + driver_gain + output_impedance / load_impedance)
    driver = load - 1
    voltage_run = (driver, load, load / load_impedance)
    node = 1 / (1 / load_impedance + (1 + driver_gain) / output_impedance)
    current = node * (1 + driver_gain) / output_impedance
    current_run = (node, node, current)
    return voltage_run, current_run


def exact_margin(gain, low=1.0, high=1e10):
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    return 180 + math.degrees(np.angle(gain(low)))


def test_loop_gain_matches_driver_and_load():
    freq = np.logspace(2, 9, 300)
    driver_gain = two_pole(freq)
    output_impedance = 5e3 * np.ones_like(freq)
    load_impedance = 1 / (1e-5 + 1j * 2 * math.pi * freq * 1e-12)
    expected = driver_gain * load_impedance / (load_impedance + output_impedance)
    measured = loops.loop_gain(*injections(driver_gain, output_impedance, load_impedance))
    assert np.allclose(measured, expected, rtol=1e-9)


def test_runs_swapped_give_another_gain():
    freq = np.logspace(2, 9, 50)
    runs = injections(two_pole(freq), 5e3 * np.ones_like(freq), 1e5 * np.ones_like(freq))
    assert not np.allclose(loops.loop_gain(runs[1], runs[0]), loops.loop_gain(*runs))


@pytest.mark.parametrize("second", [2e6, 20e6, 200e6])
def test_phase_margin_of_two_poles(second):
    freq = np.logspace(2, 10, 2000)
    margin, unity = loops.phase_margin(freq, two_pole(freq, second=second))
    assert margin == pytest.approx(exact_margin(lambda f: two_pole(f, second=second)), abs=0.5)
    assert abs(two_pole(unity, second=second)) == pytest.approx(1, rel=0.02)


def test_margin_falls_with_a_lower_second_pole():
    freq = np.logspace(2, 10, 2000)
    wide = loops.phase_margin(freq, two_pole(freq, second=200e6))[0]
    narrow = loops.phase_margin(freq, two_pole(freq, second=2e6))[0]
    assert narrow < 45 < wide


def test_doublet_below_crossing_does_not_fold_the_phase():
    freq = np.logspace(3, 10, 351)
    s = 1j * freq
    doublet = (1 + s / 6.0e5 + (s / 6.0e5) ** 2 / 0.5) / (1 + s / 6.3e5 / 50 + (s / 6.3e5) ** 2)
    gain = two_pole(freq) * doublet
    margin, _ = loops.phase_margin(freq, gain)
    assert 0 < margin < 180


def test_unstable_loop_reads_negative():
    freq = np.logspace(2, 10, 2000)
    s = 1j * freq
    gain = 1e4 / ((1 + s / 1e3) * (1 + s / 1e6) * (1 + s / 2e6))
    assert loops.phase_margin(freq, gain)[0] < 0


def test_garbled_and_endless_records_fail():
    freq = np.logspace(2, 9, 50)
    gain = two_pole(freq)
    gain[10] = np.nan
    with pytest.raises(measure.MeasureError):
        loops.phase_margin(freq, gain)
    with pytest.raises(measure.MeasureError):
        loops.phase_margin(freq, 1e3 * np.ones(50, dtype=complex))


def test_probes_go_into_the_schematic_cells(schematic):
    text, probes = loops.probed(schematic)
    assert text.count("vloop_nf nf_loop nf dc 0 ac 0") == 4
    assert text.count("iloop_nf 0 nf_loop dc 0 ac 0") == 4
    for line in ("xqf ve nf_loop vss vss npn13g2 nx=4", "xqfb eo nf_loop vss vss npn13g2 nx=8",
                 "xqfb1 e nf_loop vss vss npn13g2 nx=1", "xqfb2 e nf_loop vss vss npn13g2 nx=1",
                 "xqf fc nf_loop vb vss npn13g2 nx=1", "xmf vdda x nf vss sg13_hv_nmos w=20u"):
        assert text.count(line + "\n") == 1, line
    assert probes["p"]["input"] == loops.Probe("xdut.xinp.vloop_nf", "xdut.xinp.iloop_nf", "xdut.xinp.nf", "xdut.xinp.nf_loop")
    assert probes["n"]["follower_2"].load == "xdut.xcore.xn.xf2.nf_loop"
    assert probes["p"]["output"].vsource == "xdut.xoutp.vloop_nf"
    assert probes["n"]["dac"] == probes["p"]["dac"]


def test_probes_go_into_the_flat_extraction(flat, tmp_path):
    netlist_path, roles = flat
    text, probes = loops.probed(netlist_path)
    probed = tmp_path / "probed.spice"
    probed.write_text(text)
    devices = Macro.read(probed).paths
    for role, base in (("q_fb_1_p", "xcore.xp_xf1_nf"), ("q_fb_3_n", "xcore.xn_xf3_nf"), ("q_fbo_p", "xout.xp_nf"),
                       ("q_f_n", "xin.xn_nf")):
        for path in roles[role]:
            assert devices[path].net("b") == f"xdut.{base}_loop", path
    assert text.count("vloop_xp_xf1_nf xp_xf1_nf_loop xp_xf1_nf dc 0 ac 0") == 1
    assert "vdda xp_xf1_c xp_xf1_nf vss sg13_hv_nmos" in text
    assert "C0 xp_nf xn_nf 1.5e-16" in text
    assert probes["p"]["follower_1"] == loops.Probe("xdut.xcore.vloop_xp_xf1_nf", "xdut.xcore.iloop_xp_xf1_nf",
                                                    "xdut.xcore.xp_xf1_nf", "xdut.xcore.xp_xf1_nf_loop")
    assert probes["p"]["input"].driver == "xdut.xin.xp_nf"
    assert probes["n"]["output"].load == "xdut.xout.xn_nf_loop"


def test_probes_fail_when_a_break_is_gone(schematic):
    schematic.write_text(schematic.read_text().replace("xqfb eo nf vss vss npn13G2 Nx=8", ""))
    with pytest.raises(SimulationError, match="output feedback sink of half p: no npn13g2"):
        loops.probed(schematic)


def test_load_hints_follow_their_drivers(schematic):
    _, probes = loops.probed(schematic)
    start = "".join(f".nodeset v({probe.driver})={k}.5\n" for k, probe in enumerate(
        {probe.driver: probe for half in probes.values() for probe in half.values()}.values()))
    hints = loops.load_hints(start, probes).splitlines()
    assert len(hints) == 11
    assert ".nodeset v(xdut.xinp.nf_loop)=0.5" in hints
    assert ".nodeset v(xdut.xdac.nf_loop)=5.5" in hints
    with pytest.raises(SimulationError, match="no hint"):
        loops.load_hints(start.replace("xdut.xinn.nf", "xdut.xinn.other"), probes)
