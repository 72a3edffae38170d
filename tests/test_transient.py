import math
import sys

import numpy as np
import pytest

from onevra import measure, transient


def write_wrdata(path, t, *vectors):
    columns = []
    for vector in vectors:
        columns += [t, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def uneven_grid(start, stop, step, seed=3):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(1.2 * (stop - start) / step))
    t = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


def test_window_mean_whole_periods():
    t = uneven_grid(0, 10e-6, 5e-9)
    y = 3 + np.sin(2 * np.pi * 1e6 * t)
    assert measure.window_mean(t, y, 2e-6, 7e-6) == pytest.approx(3, abs=1e-4)


def test_window_mean_needs_samples():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(t, t, 0.51e-6, 0.52e-6)


@pytest.mark.parametrize("angle, degrees", [(0, 0), (2 * np.pi * 12 + 1e-3, 0.0573), (-0.5 * np.pi, -90), (np.pi, 180)])
def test_wrapped_degrees(angle, degrees):
    assert transient.wrapped_degrees(angle) == pytest.approx(degrees, abs=1e-3)


def test_without_ripple_keeps_the_settling():
    f = 600e3
    t = uneven_grid(0, 10e-6, 5e-9)
    settling = 5e-6 * np.exp(-t / 0.3e-6)
    ripple = 1e-6 * np.cos(2 * np.pi * f * t) ** 4 + 0.2e-6 * np.sin(6 * np.pi * f * t)
    clean = transient.without_ripple(t, 24e-6 + settling + ripple, f, 5e-6, 10e-6)
    assert np.max(np.abs(clean - 24e-6 - 0.375e-6 - settling)) < 1e-9


def thermal(celsius):
    return measure.IDEALITY * measure.BOLTZMANN * (celsius + 273.15) / measure.CHARGE


def test_state_ratios_follow_the_state_not_the_voltage():
    t = uneven_grid(0, 5e-6, 5e-9)
    depth = 0.8
    cap = 1.25 - thermal(27) * np.log(1 + depth * np.sin(2 * np.pi * 1e6 * t))
    ratio = measure.state_ratios(t, cap, 27, 1e-6, 4e-6)
    assert np.min(ratio) == pytest.approx(1 - depth, abs=2e-3)
    assert np.max(ratio) == pytest.approx(1 + depth, abs=2e-3)


def step_record(tmp_path, bump=1e-6, tau=150e-9, dip=0.3):
    f = transient.STEP_TONE
    t = uneven_grid(15e-6, 40e-6, 5e-9)
    t = np.unique(np.concatenate((t, [transient.RISE, transient.FALL])))
    tone = 20e-6 * np.sin(2 * np.pi * f * t)

    # dac current 24 ua at code 6 and 112 ua at code 28, first-order settling
    low, high = 24e-6, 112e-6
    dac = np.full_like(t, low)
    rising = (t >= transient.RISE) & (t < transient.FALL)
    dac[rising] = high + (low - high) * np.exp(-(t[rising] - transient.RISE) / tau)
    falling = t >= transient.FALL
    dac[falling] = low + (high - low) * np.exp(-(t[falling] - transient.FALL) / tau)

    # even ripple at code 6 that reaches past the 2% band
    dac[~rising] += 1e-6 * np.cos(2 * np.pi * f * t[~rising]) ** 4

    # output lags the tone and carries a short bump after each edge
    out = 19e-6 * np.sin(2 * np.pi * f * t - 0.6)
    for edge, size in ((transient.RISE, bump), (transient.FALL, 2 * bump)):
        out += size * np.exp(-(((t - edge - 1e-6) / 0.2e-6) ** 2))
    load_p, load_n = 1e-3 - out / 2, 1e-3 + out / 2

    # section 2 of half n dips to a state ratio of dip after the falling edge
    vt = thermal(27)
    caps, least = [], []
    run = t >= transient.RISE - 1 / f
    for half in (1, -1):
        for section in range(3):
            state = 1 + half * 0.5 * np.sin(2 * np.pi * f * t - section)
            if half < 0 and section == 1:
                state = state - (0.5 - dip) * np.exp(-(((t - 31e-6) / 0.6e-6) ** 2))
            caps.append(1.25 - vt * np.log(state))
            least.append(np.min(state[run]))

    write_wrdata(tmp_path / "step.dat", t, load_p, load_n, tone, dac + tone, dac - tone, np.full_like(t, 27.0))
    write_wrdata(tmp_path / "step_state.dat", t, *caps)
    write_wrdata(tmp_path / "step_follower.dat", t, *follower_currents(t, transient.RISE))
    return low, high, tau, least


def follower_currents(t, edge):
    """The output follower at 3.75 ua, dipping to 2 ua and rising to 5 ua after the edge."""
    current = np.full_like(t, 3.75e-6)
    current -= 1.75e-6 * np.exp(-(((t - edge - 0.5e-6) / 0.2e-6) ** 2))
    current += 1.25e-6 * np.exp(-(((t - edge - 1.5e-6) / 0.2e-6) ** 2))
    return [current]


def test_step_figures(tmp_path):
    low, high, tau, least = step_record(tmp_path)
    figures = transient.step(tmp_path)
    assert figures["disturbance_pct"] == pytest.approx(100 / 19, rel=2e-3)
    assert figures["disturbance_down_pct"] == pytest.approx(200 / 19, rel=2e-3)
    assert figures["tone_phase_deg"] == pytest.approx(0, abs=0.05)
    assert figures["output_phase_deg"] == pytest.approx(-math.degrees(0.6), abs=0.05)
    assert figures["output_peak_ua"] == pytest.approx(19, rel=1e-3)
    assert figures["bias_settle_us"] == pytest.approx(1e6 * tau * math.log((high - low) / (0.02 * high)), rel=1e-2)
    final = low + 0.375e-6
    assert figures["bias_settle_down_us"] == pytest.approx(1e6 * tau * math.log((high - final) / (0.02 * final)), rel=1e-2)
    assert figures["dac_low_ua"] == pytest.approx(24.375, rel=1e-4)
    assert figures["dac_high_ua"] == pytest.approx(112, rel=1e-4)
    assert figures["least_iin_ua"] == pytest.approx(4, abs=0.01)
    assert figures["least_state_ratio_1"] == pytest.approx(0.5, abs=2e-3)
    assert figures["least_state_ratio_2"] == pytest.approx(min(least[1], least[4]), rel=2e-3)
    assert figures["least_state_ratio_2"] < 0.45
    assert figures["least_state_ratio"] == figures["least_state_ratio_2"]
    assert figures["settled_state_ratio"] == pytest.approx(0.5, abs=2e-3)
    assert figures["follower_out_min_ua"] == pytest.approx(2.0, rel=1e-3)
    assert figures["follower_out_max_ua"] == pytest.approx(5.0, rel=1e-3)


def fall_record(tmp_path, rate=1.2e6, bump=0.05e-6, dip=0.3):
    """31 to 1 as a log-linear fall at rate e-folds per second under a 1 ua tone."""
    f = transient.STEP_TONE
    edge = transient.FALL_EDGE
    t = uneven_grid(15e-6, 32e-6, 5e-9)
    t = np.unique(np.concatenate((t, [edge])))
    tone = 1e-6 * np.sin(2 * np.pi * f * t)
    high, low = 217e-6, 7e-6
    dac = np.clip(high * np.exp(-rate * np.clip(t - edge, 0, None)), low, None)
    out = 0.9e-6 * np.sin(2 * np.pi * f * t - 0.6) + bump * np.exp(-(((t - edge - 2e-6) / 0.3e-6) ** 2))
    load_p, load_n = 1e-3 - out / 2, 1e-3 + out / 2

    # section 1 of half p dips below its code 1 level as the fall ends
    vt = thermal(27)
    caps, least = [], []
    run = t >= edge - 1 / f
    for half in (1, -1):
        for section in range(3):
            state = dac / low * (1 + half * 0.1 * np.sin(2 * np.pi * f * t - section))
            if half > 0 and section == 0:
                state = state * (1 - (1 - dip) * np.exp(-(((t - edge - 3e-6) / 0.3e-6) ** 2)))
            caps.append(1.25 - vt * np.log(state))
            least.append(np.min(state[run]))
    write_wrdata(tmp_path / "fall.dat", t, load_p, load_n, tone, dac + tone, dac - tone, np.full_like(t, 27.0))
    write_wrdata(tmp_path / "fall_state.dat", t, *caps)
    write_wrdata(tmp_path / "fall_follower.dat", t, *follower_currents(t, edge))
    return high, low, rate, least


def test_fall_figures(tmp_path):
    high, low, rate, least = fall_record(tmp_path)
    figures = transient.fall(tmp_path)
    assert figures["disturbance_pct"] == pytest.approx(100 * 0.05 / 0.9, rel=2e-3)
    assert figures["output_peak_ua"] == pytest.approx(0.9, rel=1e-3)
    assert figures["dac_high_ua"] == pytest.approx(217, rel=1e-4)
    assert figures["dac_low_ua"] == pytest.approx(7, rel=1e-4)
    assert figures["bias_settle_us"] == pytest.approx(1e6 * math.log(high / (1.02 * low)) / rate, rel=1e-2)
    assert figures["least_state_ratio_1"] == pytest.approx(least[0], rel=2e-3)
    assert figures["least_state_ratio_1"] < 0.31
    assert figures["least_state_ratio"] == figures["least_state_ratio_1"]
    assert figures["least_state_ratio_2"] == pytest.approx(min(least[1], least[4]), rel=2e-3)
    assert figures["follower_out_max_ua"] == pytest.approx(5.0, rel=1e-3)


def test_fall_needs_its_follower_record(tmp_path):
    fall_record(tmp_path)
    (tmp_path / "fall_follower.dat").unlink()
    with pytest.raises((OSError, measure.MeasureError)):
        transient.fall(tmp_path)


def test_step_rejects_mismatched_state_record(tmp_path):
    step_record(tmp_path)
    t = np.linspace(15e-6, 40e-6, 3000)
    write_wrdata(tmp_path / "step_state.dat", t, *[np.full_like(t, 1.25)] * 6)
    with pytest.raises(measure.MeasureError):
        transient.step(tmp_path)


def test_thd_reads_the_differential_output(tmp_path):
    f = transient.THD_TONE
    t = uneven_grid(65e-6, 110e-6, 20e-9)
    out = 60e-6 * np.sin(2 * np.pi * f * t) + 0.3e-6 * np.sin(6 * np.pi * f * t)
    write_wrdata(tmp_path / "thd.dat", t, 1e-3 - out / 2, 1e-3 + out / 2)
    assert transient.thd(tmp_path)["thd_pct"] == pytest.approx(0.5, rel=1e-2)


def test_im3_ignores_fifth_order(tmp_path):
    low, high = transient.IM3_LOW, transient.IM3_HIGH
    t = uneven_grid(20e-6, 60e-6, 10e-9)
    out = 40e-6 * (np.sin(2 * np.pi * low * t) + np.sin(2 * np.pi * high * t + 1))
    out += 0.2e-6 * np.sin(2 * np.pi * (2 * low - high) * t) + 0.3e-6 * np.sin(2 * np.pi * (2 * high - low) * t)
    out += 0.5e-6 * np.sin(2 * np.pi * (3 * low - 2 * high) * t)
    write_wrdata(tmp_path / "im3.dat", t, 1e-3 - out / 2, 1e-3 + out / 2)
    figures = transient.im3(tmp_path)
    assert figures["sim3_db"] == pytest.approx(20 * math.log10(40 / 0.3), abs=0.05)
    assert figures["im5_na"] == pytest.approx(500, rel=1e-2)


def test_main_fails_on_a_missing_record(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["transient", "thd", "--folder", str(tmp_path)])
    with pytest.raises(SystemExit) as error:
        transient.main()
    assert error.value.code != 0


def supply_walk(codes, entry=10e-6, dwell=2e-6):
    """vdda current as ngspice writes it, negative, with 19.4 ua a code on 258 ua."""
    t = np.concatenate([entry + k * dwell + np.linspace(0, dwell, 80, endpoint=False) for k in range(len(codes))])
    level = np.repeat([258e-6 + 19.4e-6 * (code - 6) for code in codes], 80)
    settle = np.tile(np.exp(-np.linspace(0, dwell, 80, endpoint=False) / 0.2e-6), len(codes))
    previous = np.repeat([258e-6 + 19.4e-6 * (code - 6) for code in [codes[0]] + codes[:-1]], 80)
    drawn = level + (previous - level) * settle
    return np.concatenate(([0.0], t)), -np.concatenate(([4e-3], drawn))


def test_testmode_counts_the_walk(tmp_path, capsys):
    t, supply = supply_walk([6, 28] * 4 + list(range(1, 32)) + [31, 31])
    write_wrdata(tmp_path / "testmode.dat", t, supply)
    assert transient.testmode(tmp_path) == {"codes_walked": 31}
    assert "plateau 1: 258.0 ua from 10.00 us" in capsys.readouterr().out


def test_testmode_walk_to_30_and_sign(tmp_path):
    t, supply = supply_walk([6, 28] * 4 + list(range(1, 31)) + [30, 30])
    write_wrdata(tmp_path / "testmode.dat", t, supply)
    assert transient.testmode(tmp_path) == {"codes_walked": 30}

    # a current read with the wrong sign falls through the walk
    write_wrdata(tmp_path / "testmode.dat", t, -supply)
    assert transient.testmode(tmp_path)["codes_walked"] < 30


def test_testmode_needs_its_record(tmp_path):
    with pytest.raises(measure.MeasureError):
        transient.testmode(tmp_path)
    (tmp_path / "testmode.dat").write_text("1e-6 2e-6 3e-6\n")
    with pytest.raises(measure.MeasureError):
        transient.testmode(tmp_path)
