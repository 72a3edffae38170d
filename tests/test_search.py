import math
import shutil

import numpy as np
import pytest

from onevra import cmrr, ftrim, ngspice
from onevra.measure import MeasureError
from onevra.ngspice import SimulationError

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


# bal search

def balance_step(balance):
    return lambda code: 22e-6 * 0.0075 * (balance - code)


@pytest.mark.parametrize("balance, expected", [(40.3, 40), (40.7, 41), (0.2, 0), (-3.0, 0), (62.6, 63), (80.0, 63)])
def test_sar_lands_on_the_nearest_code(balance, expected):
    assert cmrr.sar(balance_step(balance)) == expected


def test_sar_measures_each_code_once():
    asked = []

    def step(code):
        asked.append(code)
        return 25.4 - code

    assert cmrr.sar(step) == 25
    assert asked == [32, 16, 24, 28, 26, 25]

    # all signs negative, so code 0 itself is measured at the end
    asked.clear()
    assert cmrr.sar(lambda code: step(code) - 25.2) == 0
    assert asked == [32, 16, 8, 4, 2, 1, 0]


# shape search

@pytest.mark.parametrize("best", [0, 1, 17, 31, 32, 62, 63])
def test_valley_finds_the_least_residue(best):
    def residue(code):
        return abs(complex(0.004 * (code - best - 0.2), 0.001))

    assert cmrr.valley(residue) == best


def test_valley_ends_at_an_end_code_when_the_valley_is_outside():
    assert cmrr.valley(lambda code: 0.01 * (70 - code)) == 63
    assert cmrr.valley(lambda code: 0.01 * (code + 5)) == 0


# replay of the logged searches

def logged(search, measure):
    trials = []

    def record(code):
        value = measure(code)
        trials.append([float(code), value])
        return value

    return search(record), trials


def test_replay_accepts_the_search_it_logged():
    code, trials = logged(cmrr.sar, balance_step(12.6))
    assert cmrr.replay(cmrr.sar, trials) == code == 13
    code, trials = logged(cmrr.valley, lambda code: abs(code - 44.3))
    assert cmrr.replay(cmrr.valley, trials) == code == 44


def test_replay_rejects_a_wrong_decision():
    _, trials = logged(cmrr.sar, balance_step(12.6))
    trials[1][1] = -trials[1][1]
    with pytest.raises(SimulationError):
        cmrr.replay(cmrr.sar, trials)


def test_replay_rejects_a_missing_or_repeated_probe():
    _, trials = logged(cmrr.valley, lambda code: abs(code - 44.3))
    with pytest.raises(SimulationError):
        cmrr.replay(cmrr.valley, trials[:-1])
    with pytest.raises(SimulationError):
        cmrr.replay(cmrr.valley, trials + [trials[0]])
    with pytest.raises(SimulationError):
        cmrr.replay(cmrr.valley, [[31.5, 1.0]] + trials)


# trim choice

def test_trim_choice_is_the_code_nearest_the_target():
    found = {code: 0.75e6 * (18 + code) / 26 for code in range(16)}
    assert ftrim.choose(found) == 15
    found = {code: 1e6 * (18 + code) / 27 for code in range(16)}
    assert ftrim.choose(found) == 9


def test_trim_choice_keeps_the_untrimmed_code_when_trim_does_nothing():
    assert ftrim.choose({code: 0.97e6 for code in range(16)}) == 8
    with pytest.raises(SimulationError):
        ftrim.choose({})


# records and logs

def write_response(path, freq, values):
    with open(path, "w") as handle:
        for f, value in zip(freq, values):
            handle.write(f" {f:.8e} {value.real:.8e} {value.imag:.8e}\n")


def test_rejection_from_synthetic_sweeps(tmp_path):
    freq = np.geomspace(1e3, 0.9e6, 60)
    write_response(tmp_path / "cmrr_dm_16.dat", freq, 2 / (1 + 1j * freq / 1e6))
    write_response(tmp_path / "cmrr_cm_16.dat", freq, 0.01 * (1 + freq / 0.3e6) + 0j)
    ratio, where = cmrr.rejection(tmp_path, 16)
    assert where == pytest.approx(0.9e6)
    expected = 20 * math.log10(abs(1 / (1 + 0.9j)) / (0.01 * 4))
    assert ratio == pytest.approx(expected, rel=1e-6)


def test_rejection_fails_on_a_missing_or_garbled_sweep(tmp_path):
    freq = np.geomspace(1e3, 0.9e6, 20)
    write_response(tmp_path / "cmrr_dm_1.dat", freq, np.full(freq.size, 2 + 0j))
    with pytest.raises(MeasureError):
        cmrr.rejection(tmp_path, 1)
    (tmp_path / "cmrr_cm_1.dat").write_text(" 1.0e3 0.1 0.0\n 2.0e3 nan\n")
    with pytest.raises(MeasureError):
        cmrr.rejection(tmp_path, 1)
    write_response(tmp_path / "cmrr_cm_1.dat", freq[:-3], np.full(freq.size - 3, 0.01 + 0j))
    with pytest.raises(SimulationError):
        cmrr.rejection(tmp_path, 1)


def test_check_log_fails_on_errors_and_a_transient_op():
    ngspice.check_log("Circuit: x\nNote: Starting dynamic gmin stepping\nNote: True gmin stepping completed\n")
    for line in (
        "Error: RHS \"i(voutn)\" invalid",
        "Warning: source stepping failed",
        "Note: Transient op started",
        "doAnalyses: TRAN:  Timestep too small",
        "Error: &probe: no such variable.",
    ):
        with pytest.raises(SimulationError):
            ngspice.check_log("Circuit: x\n" + line + "\n")


def test_tagged_rows_and_garbled_lines():
    log = "bal_trial 32 -1.2E-07\nnoise\nbal_trial 16 9.9E-06\nshape_code 33\n"
    assert ngspice.tagged(log, "bal_trial") == [[32.0, -1.2e-07], [16.0, 9.9e-06]]
    assert ngspice.tagged(log, "missing") == []
    for bad in ("bal_trial 24 &rise\n", "bal_trial\n", "bal_trial 8 nan\n"):
        with pytest.raises(SimulationError):
            ngspice.tagged(bad, "bal_trial")


RAW = """Title: settle
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xdut.xcore.xp.n1)\tvoltage
\t2\tv(xdut.xoutp.xtrim.d3)\tvoltage
\t3\tv(n.xdut.xm1.nsg13_hv_nmos#di)\tvoltage
\t4\tv(loadp)\tvoltage
Values:
 0\t1.9e-05
\t1.2501
\t0.45
\t0.3
\t1.2
 1\t2e-05
\t1.2506
\t0.46
\t0.31
\t1.2
"""


def test_nodesets_from_a_record(tmp_path):
    path = tmp_path / "settle.raw"
    path.write_text(RAW)
    lines = ngspice.nodeset_lines(ngspice.read_raw(path)).splitlines()
    assert lines == [".nodeset v(xdut.xcore.xp.n1)=1.2506", ".nodeset v(xdut.xoutp.xtrim.d3)=0"]


def test_read_raw_fails_on_a_missing_or_garbled_record(tmp_path):
    path = tmp_path / "settle.raw"
    with pytest.raises(SimulationError):
        ngspice.read_raw(path)
    path.write_text(RAW.replace("No. Variables: 5", "No. Variables: 6"))
    with pytest.raises(SimulationError):
        ngspice.read_raw(path)
    path.write_text(RAW.rsplit("\t1.2", 1)[0])
    with pytest.raises(SimulationError):
        ngspice.read_raw(path)
    path.write_text(RAW.split("Values:")[0])
    with pytest.raises(SimulationError):
        ngspice.read_raw(path)
    path.write_text(RAW.replace("0.46", "0.4x6"))
    with pytest.raises(SimulationError):
        ngspice.read_raw(path)


def test_header_override_keeps_the_models(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".lib models/cornerMOShv.lib mos_ss_mismatch\n.temp 0\n.param vdd=2.3\n.param vddd=1.08\n")
    text = ngspice.header_text(path, temp=27, vdd=2.5)
    assert text.splitlines() == [".lib models/cornerMOShv.lib mos_ss_mismatch", ".temp 27", ".param vdd=2.5", ".param vddd=1.08"]
    assert ngspice.header_text(path) == path.read_text()


def test_codes_outside_their_range_are_refused():
    assert ngspice.bits("bal", 37) == [1, 0, 1, 0, 0, 1]
    for group, value in (("bal", 64), ("trim", 16), ("code", -1)):
        with pytest.raises(ValueError):
            ngspice.bits(group, value)


def test_setup_needs_the_runner_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SimulationError):
        ngspice.Setup.from_environment()


# the control script itself, on a stand-in whose balance and valley are known

SYNTHETIC = """synthetic macro for the cmrr searches
{sources}
bbal balv 0 v = {bal}
bshape shapev 0 v = {shape}
bcode codev 0 v = {code}
rinp inp 0 1
rinn inn 0 1
iinp 0 inp dc 0 ac 1
iinn inn 0 dc 0 ac 1
voutp loadp 0 0
voutn loadn 0 0
* dc step of half p against half n, balance at bal 40.3; common mode nulled at shape 22.6
bp 0 loadn i = 1u*v(codev)*(1 + 0.0075*(40.3 - v(balv))) + v(inp)*(1 + 0.01*(v(shapev) - 22.6))
bn 0 loadp i = 1u*v(codev) + v(inn)
{control}
.end
"""


def weighted(group):
    return " + ".join(f"{2**k}*v(bit_{ngspice.pin_name(group, k)})" for k in range(ngspice.WIDTHS[group]))


@needs_ngspice
def test_control_scripts_on_a_synthetic_macro(tmp_path):
    held = {"code4": 1, "bal3": 1, "bal5": 1}
    sources = "\n".join(f"vbit_{pin} bit_{pin} 0 dc {held.get(pin, 0)}" for pin in ngspice.PINS)
    control = "\n".join([".control", cmrr.shape_control(), ngspice.set_code("shape", "lowcode"), cmrr.final_control(16), ".endc"])
    text = SYNTHETIC.format(sources=sources, bal=weighted("bal"), shape=weighted("shape"), code=weighted("code"), control=control)
    log = ngspice.run(tmp_path, "synthetic", text, timeout=60)
    assert cmrr.replay(cmrr.valley, ngspice.tagged(log, "shape_trial")) == 23
    assert ngspice.tagged(log, "shape_code") == [[23.0]]
    ratio, _ = cmrr.rejection(tmp_path, 16)
    assert ratio == pytest.approx(20 * math.log10(1.002 / 0.004), abs=0.01)


@needs_ngspice
def test_run_fails_on_an_ngspice_error(tmp_path):
    text = "broken\nv1 a 0 dc 1\nr1 a 0 1k\n.control\nop\nlet x = v(nowhere)\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        ngspice.run(tmp_path, "broken", text, timeout=60)


# trimmed gain and the step at the trims

def test_trimmed_gain_reads_the_gain_at_100_khz(tmp_path):
    freq = np.geomspace(1e3, 0.9e6, 61)
    write_response(tmp_path / "cmrr_dm_16.dat", freq, 2 * 0.9 / (1 + 1j * freq / 1e6))
    expected = 20 * math.log10(0.9 / abs(1 + 0.1j))
    assert cmrr.trimmed_gain(tmp_path, 16) == pytest.approx(expected, abs=1e-3)


def test_trimmed_gain_fails_without_100_khz_in_the_sweep(tmp_path):
    freq = np.geomspace(200e3, 0.9e6, 20)
    write_response(tmp_path / "cmrr_dm_1.dat", freq, np.full(freq.size, 2 + 0j))
    with pytest.raises(MeasureError):
        cmrr.trimmed_gain(tmp_path, 1)
    with pytest.raises(MeasureError):
        cmrr.trimmed_gain(tmp_path, 31)


def test_farthest_picks_the_largest_magnitude_in_either_order():
    assert cmrr.farthest([0.2, -0.7, 0.5]) == -0.7
    assert cmrr.farthest([0.5, -0.7, 0.2]) == -0.7
    assert cmrr.farthest([-0.1, 0.9]) == 0.9
    assert cmrr.farthest([0.9, -0.1]) == 0.9
    with pytest.raises(SimulationError):
        cmrr.farthest([])


def test_shape_leg_hints_are_left_out():
    from onevra import cmrr

    hints = "\n".join([".nodeset v(xdut.xcore.xp_xf2_xtrim_d3)=0", ".nodeset v(xdut.xcore.xp.xf2.xtrim.d0)=1.1",
                       ".nodeset v(xdut.xcore.xn_xf2_xtrim_d3)=0", ".nodeset v(xdut.xcore.xp_n2)=1.2"])
    kept = cmrr.without_shape_legs(hints).splitlines()
    assert kept == [".nodeset v(xdut.xcore.xn_xf2_xtrim_d3)=0", ".nodeset v(xdut.xcore.xp_n2)=1.2"]
