import math

import numpy as np
import pytest

from onevra import loops, measure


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


def test_probe_breaks_every_loop(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(
        ".subckt log_input a b\nxqf ve nf vss vss npn13G2\n.ends\n"
        ".subckt follower a\nxqfb e nf vss vss npn13G2\n.ends\n"
        ".subckt follower_trim a\nxqfb e nf vss vss npn13G2\n.ends\n"
        ".subckt log_output a\nxqfb eo nf vss vss npn13G2\n.ends\n"
        ".subckt bias_dac a\nxqf fc nf vb vss npn13G2\n.ends\n"
    )
    text, flat = loops.probed(cells)
    assert not flat
    assert text.count("vloop nf_loop nf dc 0 ac 0") == 5
    assert "xqfb eo nf_loop vss" in text
    assert "xqf fc nf_loop vb" in text


def test_probe_breaks_both_sink_units_once(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(
        ".subckt log_input a b\nxqf ve nf vss vss npn13G2\n.ends\n"
        ".subckt follower a\nxqfb1 e nf vss vss npn13G2\nxqfb2 e nf vss vss npn13G2\n.ends\n"
        ".subckt follower_trim a\nxqfb1 e nf vss vss npn13G2\nxqfb2 e nf vss vss npn13G2\n.ends\n"
        ".subckt log_output a\nxqfb eo nf vss vss npn13G2\n.ends\n"
        ".subckt bias_dac a\nxqf fc nf vb vss npn13G2\n.ends\n"
    )
    text, _ = loops.probed(cells)
    assert text.count("vloop nf_loop nf dc 0 ac 0") == 5
    assert text.count("xqfb2 e nf_loop vss") == 2


def test_probe_breaks_the_flat_extracted_core(tmp_path):
    sinks = "".join(f"X{k}{h}{f} x{h}_e{f} x{h}_xf{f}_nf vss vss npn13g2 nx=1\n"
                    for h in "pn" for f in "123" for k in (1, 2))
    cells = tmp_path / "cells.spice"
    cells.write_text(
        ".subckt log_input a b\nxqf ve nf vss vss npn13G2\n.ends\n"
        ".subckt core_pair a\n" + sinks +
        "X9 xp_xf1_c xp_xf1_nf xp_xf1_nf vss sg13_hv_nmos w=10u l=10u\n.ends\n"
        ".subckt log_output a\nxqfb eo nf vss vss npn13G2\n.ends\n"
        ".subckt bias_dac a\nxqf fc nf vb vss npn13G2\n.ends\n"
    )
    text, flat = loops.probed(cells)
    assert flat
    assert "X1p1 xp_e1 xp_xf1_nf_loop vss vss npn13g2" in text
    assert "X9 xp_xf1_c xp_xf1_nf xp_xf1_nf vss" in text
    assert text.count("vloop_xp_xf1 xp_xf1_nf_loop xp_xf1_nf dc 0 ac 0") == 1
    assert loops.probe("xdut.xcore.xp.xf1", True) == ("xdut.xcore.vloop_xp_xf1", "xdut.xcore.iloop_xp_xf1",
                                                      "xdut.xcore.xp_xf1_nf", "xdut.xcore.xp_xf1_nf_loop")
    assert loops.probe("xdut.xinp", True)[0] == "xdut.xinp.vloop"


def test_probe_fails_when_a_break_is_gone(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt log_input a b\nxqf ve nf vss vss npn13G2\n.ends\n")
    with pytest.raises(Exception, match="no loop break"):
        loops.probed(cells)
