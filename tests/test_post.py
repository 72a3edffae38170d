import math

import numpy as np
import pytest

from onevra import measure, post
from onevra.ngspice import SimulationError


def write_raw(path, t, vectors):
    names = ["time"] + list(vectors)
    lines = [
        "Title: synthetic",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(t)}",
        "Variables:",
    ]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for k, point in enumerate(t):
        values = [point] + [vectors[name][k] for name in vectors]
        lines.append(f" {k}\t{values[0]:.12e}")
        lines += [f"\t{value:.12e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def record(t, depth, mirrored_vce, netlist):
    """Every net of every npn13G2 at 1.2 v, the states of half p with a tone of the given depth per code."""
    thermal = measure.IDEALITY * measure.BOLTZMANN * 300.15 / measure.CHARGE
    vectors = {"v(temperature)": np.full_like(t, 27.0), "v(vdda)": np.full_like(t, 2.7)}
    for device in post.npn_devices(netlist):
        for net in device.nets:
            if net != "0":
                vectors[f"v({net})"] = np.full_like(t, 1.2)
    for node, ratio in zip(("xcore.xp.n1", "xcore.xp.n2", "v3p"), depth):
        vectors[f"v(xdut.{node})"] = 1.2 - thermal * np.log(1 + ratio * np.sin(2 * np.pi * 1e6 * t))

    # mirrored terms 0.5 v over their emitters, but the one of section 1 in half p dips to mirrored_vce
    for half in "pn":
        for node in ("k1", "k2"):
            vectors[f"v(xdut.xcore.x{half}.{node})"] = np.full_like(t, 1.7)
    vectors["v(xdut.xcore.xp.k1)"] = vectors["v(xdut.xcore.xp.e2)"] + mirrored_vce + 0.2 * (1 + np.sin(2 * np.pi * 1e6 * t))
    return vectors


def printed_by(bench, *args):
    printed = {}
    post.report, saved = (lambda name, value: printed.__setitem__(name, value)), post.report
    try:
        bench(*args)
    finally:
        post.report = saved
    return printed


def test_fullscale_reads_states_and_mirrored_terms(tmp_path, schematic):
    t = np.linspace(20e-6, 30e-6, 2001)
    write_raw(tmp_path / "fullscale31.raw", t, record(t, (0.7, 0.2, 0.1), 0.3, schematic))
    write_raw(tmp_path / "fullscale1.raw", t, record(t, (0.5, 0.85, 0.1), 0.45, schematic))
    printed = printed_by(post.fullscale, tmp_path, schematic)
    assert printed["least_state_ratio_code31"] == pytest.approx(0.3, abs=2e-3)
    assert printed["least_state_ratio_code1"] == pytest.approx(0.15, abs=2e-3)
    assert printed["least_state_ratio"] == printed["least_state_ratio_code1"]
    assert printed["mirrored_vce_min_v"] == pytest.approx(0.3, abs=1e-3)
    assert -0.3 < printed["mirrored_vbc_max_v"] < -0.25


def test_fullscale_fails_on_a_missing_record(tmp_path, schematic):
    t = np.linspace(20e-6, 30e-6, 2001)
    write_raw(tmp_path / "fullscale31.raw", t, record(t, (0.7, 0.2, 0.1), 0.3, schematic))
    with pytest.raises(FileNotFoundError):
        post.fullscale(tmp_path, schematic)


def test_fullscale_fails_on_a_short_record(tmp_path, schematic):
    t = np.linspace(10e-6, 15e-6, 501)
    for name in ("fullscale31.raw", "fullscale1.raw"):
        write_raw(tmp_path / name, t, record(t, (0.7, 0.2, 0.1), 0.3, schematic))
    with pytest.raises(SystemExit):
        post.fullscale(tmp_path, schematic)


def test_mirrored_terms_by_their_collectors(schematic, flat):
    terms = post.mirrored_terms(schematic)
    assert len(terms) == 64
    assert terms[0].path == "xdut.xcore.xp.xt1b.xq1"
    assert terms[63].path == "xdut.xcore.xn.xt2b.xq16"
    flat_terms = post.mirrored_terms(flat[0])
    assert {device.net("c") for device in flat_terms} == {f"xdut.xcore.x{h}_k{k}" for h in "pn" for k in (1, 2)}


def test_vce_finds_the_worst_device(tmp_path, schematic, capsys):
    t = np.linspace(20e-6, 30e-6, 11)
    vectors = record(t, (0.1, 0.1, 0.1), 0.5, schematic)
    vectors["v(outn)"] = np.full_like(t, 2.5)
    vectors["v(xdut.xinp.nf)"] = np.full_like(t, 1.5)
    vectors["v(xdut.xp)"] = np.full_like(t, 1.6)
    for name in ("vce31.raw", "vce1.raw"):
        write_raw(tmp_path / name, t, vectors)
    printed = printed_by(post.vce, tmp_path, schematic)
    assert printed["vce_max_v"] == pytest.approx(1.3)
    assert printed["vbc_max_v"] == pytest.approx(1.5 - 1.2)
    assert printed["dac_headroom_min_v"] == pytest.approx(2.7 - 1.6)
    assert "largest vce at xdut.xoutn.xqo" in capsys.readouterr().out
    devices = {device.path: device for device in post.npn_devices(schematic)}
    assert len(devices) == 16 * 2 * (1 + 1 + 2 + 5 + 3) + 2 * (1 + 1 + 6) + 2 + 1


def test_vce_fails_on_a_net_missing_from_the_record(tmp_path, schematic):
    t = np.linspace(20e-6, 30e-6, 11)
    vectors = record(t, (0.1, 0.1, 0.1), 0.5, schematic)
    del vectors["v(xdut.xoutn.eo)"]
    for name in ("vce31.raw", "vce1.raw"):
        write_raw(tmp_path / name, t, vectors)
    with pytest.raises(SimulationError, match="xdut.xoutn.eo is missing"):
        post.vce(tmp_path, schematic)


def test_voltage_inside_the_extracted_core():
    flat = {"v(xdut.xcore.xp_xf1_c)": np.array([1.5]), "v(xdut.v3p)": np.array([1.1])}
    assert post.voltage(flat, "xdut.xcore.xp.xf1.c")[0] == 1.5
    assert post.voltage(flat, "xdut.v3p")[0] == 1.1
    assert post.voltage(flat, "0") == 0.0
    assert post.voltage({"v(xdut.xcore.xp.xf1.c)": np.array([1.4])}, "xdut.xcore.xp.xf1.c")[0] == 1.4
    with pytest.raises(SimulationError):
        post.voltage(flat, "xdut.xcore.xp.xf2.c")


def test_startup_vce_reads_only_the_supply_range(tmp_path, schematic, capsys):
    t = np.linspace(0, 10e-6, 101)
    vectors = record(t, (0.1, 0.1, 0.1), 0.5, schematic)
    vectors["v(vdda)"] = np.minimum(t / 5e-6, 1.0) * 2.7
    # a follower's collector up at vdda while vdda ramps, then 1.35 v over its emitter in the range
    ramping = vectors["v(vdda)"] < 2.3
    vectors["v(xdut.xcore.xp.xf2.c)"] = np.where(ramping, vectors["v(vdda)"], 1.2 + 1.35)
    write_raw(tmp_path / "macro_startup.raw", t, vectors)
    figures = post.startup_vce(tmp_path, schematic)
    assert figures == {"vce_max_v": pytest.approx(1.35, abs=0.005)}
    assert "xdut.xcore.xp.xf2." in capsys.readouterr().out
    assert not (tmp_path / "macro_startup.raw").exists()


def test_startup_vce_fails_without_the_supply_range(tmp_path, schematic):
    t = np.linspace(0, 10e-6, 101)
    vectors = record(t, (0.1, 0.1, 0.1), 0.5, schematic)
    vectors["v(vdda)"] = np.full_like(t, 2.0)
    write_raw(tmp_path / "macro_startup.raw", t, vectors)
    with pytest.raises(SimulationError, match="under 10 time steps"):
        post.startup_vce(tmp_path, schematic)
