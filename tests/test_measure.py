import math

import numpy as np
import pytest

from onevra.measure import (
    MeasureError,
    disturbance,
    f3db,
    flatness,
    level_at,
    plateau_count,
    plateaus,
    rising_run,
    read_wrdata,
    resample,
    settle_time,
    sine_fit,
    sine_fit_multi,
    thd,
)


def uneven_grid(stop, step, seed=7):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.2, 1.8, int(1.2 * stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def staircase(codes, dwell=2e-6, tau=150e-9, ripple=0.01):
    base, unit = 300e-6, 24e-6
    times, values = [], []
    value = base + unit * codes[0]
    for k, code in enumerate(codes):
        start = k * dwell
        target = base + unit * code * (1 + 0.002 * code)

        # dense after each edge, as a simulator steps
        local = np.concatenate((np.geomspace(1e-10, dwell, 60) - 1e-10, np.linspace(0, dwell, 40, endpoint=False)))
        local = np.unique(local[local < dwell])
        segment = target + (value - target) * np.exp(-local / tau)
        times.append(start + local)
        values.append(segment)
        value = segment[-1]
    t = np.concatenate(times)
    i = np.concatenate(values) + ripple * unit * np.sin(2 * np.pi * 7.3e6 * t)
    return t, i


ALTERNATION = [6, 28] * 4
WALK = list(range(1, 32))


def walk_record(walk):
    return staircase([10, 10] + ALTERNATION + walk + [walk[-1]] * 3)


# sine fit

def test_sine_fit_uneven_grid():
    freq = 600e3
    t = uneven_grid(5.3 / freq, 2e-9)
    y = 0.3 + 2.0 * np.sin(2 * np.pi * freq * t + 0.7)
    fit = sine_fit(t, y, freq)
    assert fit.amplitude == pytest.approx(2.0, rel=1e-9)
    assert fit.phase == pytest.approx(0.7, abs=1e-9)
    assert fit.offset == pytest.approx(0.3, abs=1e-9)
    assert fit.rms < 1e-9


def test_sine_fit_cosine_and_negative_phase():
    freq = 100e3
    t = uneven_grid(3 / freq, 20e-9)
    assert sine_fit(t, np.cos(2 * np.pi * freq * t), freq).phase == pytest.approx(math.pi / 2, abs=1e-9)
    assert sine_fit(t, -np.cos(2 * np.pi * freq * t), freq).phase == pytest.approx(-math.pi / 2, abs=1e-9)


def test_sine_fit_residual_is_noise():
    freq = 1e6
    t = uneven_grid(10 / freq, 1e-9)
    noise = np.random.default_rng(3).normal(0, 0.01, t.size)
    fit = sine_fit(t, 1.5 * np.sin(2 * np.pi * freq * t) + noise, freq)
    assert fit.amplitude == pytest.approx(1.5, abs=2e-3)
    assert fit.rms == pytest.approx(0.01, rel=0.1)


def test_sine_fit_multi_two_tones():
    t = uneven_grid(20e-6, 5e-9)
    y = 0.1 + 1.0 * np.sin(2 * np.pi * 100e3 * t + 0.2) + 0.25 * np.sin(2 * np.pi * 3e6 * t - 1.1)
    fit = sine_fit_multi(t, y, [3e6, 100e3])
    assert fit.amplitudes == pytest.approx([0.25, 1.0], rel=1e-9)
    assert fit.phases == pytest.approx([-1.1, 0.2], abs=1e-9)
    assert fit.offset == pytest.approx(0.1, abs=1e-9)


@pytest.mark.parametrize(
    "t, y, freq",
    [
        ([], [], 1e6),
        ([0, 1e-6, 2e-6], [0, 1, 0], 1e6),
        (np.linspace(0, 1e-6, 100), np.ones(99), 1e6),
        (np.linspace(0, 1e-6, 100), np.full(100, np.nan), 1e6),
        (np.linspace(0, 0.5e-6, 100), np.ones(100), 1e6),
        (np.linspace(0, 2e-6, 3), np.ones(3), 1e6),
        (np.linspace(0, 2e-6, 4), np.ones(4), 1e6),
        (np.linspace(1e-6, 0, 100), np.ones(100), 1e6),
        (np.linspace(0, 2e-6, 100), np.ones(100), -1e6),
        (np.linspace(0, 2e-6, 100), ["x"] * 100, 1e6),
    ],
)
def test_sine_fit_rejects(t, y, freq):
    with pytest.raises(MeasureError):
        sine_fit(t, y, freq)


def test_sine_fit_multi_rejects_close_tones():
    t = np.linspace(0, 5e-6, 2000)
    with pytest.raises(MeasureError):
        sine_fit_multi(t, np.sin(2 * np.pi * 1e6 * t), [1e6, 1.1e6])
    with pytest.raises(MeasureError):
        sine_fit_multi(t, np.sin(2 * np.pi * 1e6 * t), [1e6, 1e6])
    with pytest.raises(MeasureError):
        sine_fit_multi(t, np.sin(2 * np.pi * 1e6 * t), [])


# resample

def test_resample_whole_periods():
    t = uneven_grid(10e-6, 10e-9)
    grid, y = resample(t, 3 * t + 1, 100, 2e-6, 6e-6)
    assert grid[0] == 2e-6
    assert grid[1] - grid[0] == pytest.approx(40e-9)
    assert grid[-1] == pytest.approx(6e-6 - 40e-9)
    assert y == pytest.approx(3 * grid + 1)


def test_resample_rejects():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        resample(t, t, 1)
    with pytest.raises(MeasureError):
        resample(t, t, 10, 0.5, 1.5)
    with pytest.raises(MeasureError):
        resample(t, t, 10, 0.6, 0.4)
    with pytest.raises(MeasureError):
        resample(t, t[:-1], 10)


# thd

def test_thd_second_and_third():
    freq = 100e3
    t = uneven_grid(9 / freq, 10e-9)
    w = 2 * np.pi * freq * t
    y = 0.2 + np.sin(w) + 0.01 * np.sin(2 * w + 0.3) + 0.005 * np.sin(3 * w + 1.0)
    assert thd(t, y, freq) == pytest.approx(100 * math.hypot(0.01, 0.005), rel=1e-3)


def test_thd_pure_sine_near_zero():
    freq = 100e3
    t = uneven_grid(4 / freq, 10e-9)
    assert thd(t, 40e-6 * np.sin(2 * np.pi * freq * t + 0.4), freq) < 1e-3


def test_thd_counts_harmonics_up_to_the_limit():
    freq = 100e3
    t = uneven_grid(4 / freq, 5e-9)
    w = 2 * np.pi * freq * t
    y = np.sin(w) + 0.02 * np.sin(9 * w)
    assert thd(t, y, freq, harmonics=9) == pytest.approx(2.0, rel=1e-3)
    assert thd(t, y, freq, harmonics=8) < 1e-2


def test_thd_measures_the_last_periods():
    freq = 100e3
    t = uneven_grid(9 / freq, 10e-9)
    w = 2 * np.pi * freq * t
    y = np.sin(w) + np.where(t < 5 / freq, 0.3 * np.sin(2 * w), 0.0)
    assert thd(t, y, freq, periods=4) < 1e-2
    assert thd(t, y, freq) > 10


def test_thd_rejects():
    freq = 100e3
    t = np.linspace(0, 4 / freq, 4000)
    with pytest.raises(MeasureError):
        thd(t, np.zeros_like(t), freq)
    with pytest.raises(MeasureError):
        thd(t, np.sin(2 * np.pi * freq * t), freq, periods=5)
    with pytest.raises(MeasureError):
        thd(t[:300], np.sin(2 * np.pi * freq * t[:300]), freq)
    with pytest.raises(MeasureError):
        thd(t[::200], np.sin(2 * np.pi * freq * t[::200]), freq)


# f3db

def response_db(order, fc, freq, gain_db=0.0):
    return gain_db - 10 * np.log10(1 + (freq / fc) ** (2 * order))


def test_f3db_first_order():
    freq = np.logspace(3, 8, 251)
    expected = 1e6 * math.sqrt(10**0.3 - 1)
    assert f3db(freq, response_db(1, 1e6, freq)) == pytest.approx(expected, rel=2e-4)


def test_f3db_third_order_butterworth_with_gain():
    freq = np.logspace(3, 8, 251)
    expected = 1e6 * (10**0.3 - 1) ** (1 / 6)
    assert f3db(freq, response_db(3, 1e6, freq, gain_db=-6.0)) == pytest.approx(expected, rel=2e-4)


def test_f3db_takes_the_first_fall():
    freq = np.logspace(3, 8, 251)
    mag = response_db(3, 1e6, freq) + np.where(freq > 3e6, 200 * np.log10(freq / 3e6), 0)
    assert f3db(freq, mag) == pytest.approx(1e6 * (10**0.3 - 1) ** (1 / 6), rel=2e-4)


def test_f3db_rejects():
    freq = np.logspace(3, 8, 51)
    with pytest.raises(MeasureError):
        f3db(freq, response_db(1, 1e9, freq))
    with pytest.raises(MeasureError):
        f3db(freq[::-1], response_db(1, 1e6, freq)[::-1])
    swapped = freq.copy()
    swapped[[29, 30]] = swapped[[30, 29]]
    with pytest.raises(MeasureError):
        f3db(swapped, response_db(1, 1e6, freq))
    with pytest.raises(MeasureError):
        f3db(freq, np.full_like(freq, np.nan))
    with pytest.raises(MeasureError):
        f3db(freq[:-1], response_db(1, 1e6, freq))
    with pytest.raises(MeasureError):
        f3db([], [])


# disturbance

def bumped_sine(bumps, offset_after=0.0):
    freq = 600e3
    t = uneven_grid(40e-6, 5e-9)
    y = 39e-6 * np.sin(2 * np.pi * freq * t + 0.5) + np.where(t >= 20e-6, offset_after, 0.0)
    for centre, height in bumps:
        y = y + height * np.exp(-(((t - centre) / 0.2e-6) ** 2))
    return t, y, freq


def test_disturbance_bump_and_its_sign():
    t, y, freq = bumped_sine([(21e-6, 39e-6 * 0.05)])
    assert disturbance(t, y, freq, 20e-6, 5e-6) == pytest.approx(5.0, rel=1e-3)
    t, y, freq = bumped_sine([(21e-6, -39e-6 * 0.05)])
    assert disturbance(t, y, freq, 20e-6, 5e-6) == pytest.approx(5.0, rel=1e-3)


def test_disturbance_takes_the_largest_in_either_order():
    first = [(21e-6, 39e-6 * 0.03), (23e-6, -39e-6 * 0.07)]
    second = [(21e-6, -39e-6 * 0.07), (23e-6, 39e-6 * 0.03)]
    for bumps in (first, second):
        t, y, freq = bumped_sine(bumps)
        assert disturbance(t, y, freq, 20e-6, 5e-6) == pytest.approx(7.0, rel=1e-3)


def test_disturbance_ignores_the_record_before_the_step():
    t, y, freq = bumped_sine([(10e-6, 39e-6 * 0.5)], offset_after=2e-6)
    assert disturbance(t, y, freq, 20e-6, 5e-6) < 1e-3


def test_disturbance_rejects():
    t, y, freq = bumped_sine([])
    with pytest.raises(MeasureError):
        disturbance(t, y, freq, 20e-6, 19.5e-6)
    with pytest.raises(MeasureError):
        disturbance(t, y, freq, -1e-6, 5e-6)
    with pytest.raises(MeasureError):
        disturbance(t, np.zeros_like(y), freq, 20e-6, 5e-6)
    with pytest.raises(MeasureError):
        disturbance(t, y, freq, 20e-6, 0)
    with pytest.raises(MeasureError):
        disturbance(t[::-1], y, freq, 20e-6, 5e-6)


# settling

def test_settle_time_rising_and_falling():
    tau = 100e-9
    t = uneven_grid(5e-6, 2e-9)
    edge = 1e-6
    rise = np.where(t < edge, 0.0, 1 - np.exp(-(t - edge) / tau))
    expected = tau * math.log(50)
    assert settle_time(t, 20e-6 * rise, edge, 0.02) == pytest.approx(expected, rel=2e-3)
    assert settle_time(t, 40e-6 - 20e-6 * rise, edge, 0.02) == pytest.approx(expected, rel=2e-3)


def test_settle_time_takes_the_last_exit_in_either_order():
    t = np.linspace(0, 10e-6, 10001)
    for early, late in ((0.5, 0.05), (0.05, 0.5)):
        y = np.ones_like(t)
        y[(t > 1e-6) & (t < 2e-6)] += early
        y[(t > 4e-6) & (t < 5e-6)] += late
        assert settle_time(t, y, 0.5e-6, 0.02) == pytest.approx(4.5e-6, abs=2e-9)


def test_settle_time_already_settled():
    t = np.linspace(0, 1e-6, 101)
    assert settle_time(t, np.ones_like(t), 0.2e-6, 0.02) == 0.0


def test_settle_time_rejects():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        settle_time(t, np.zeros_like(t), 0.1e-6, 0.02)
    with pytest.raises(MeasureError):
        settle_time(t, np.ones_like(t), 2e-6, 0.02)
    with pytest.raises(MeasureError):
        settle_time(t, np.ones_like(t), 0.1e-6, 0.02, final=2.0)
    with pytest.raises(MeasureError):
        settle_time(t, np.ones_like(t), 0.1e-6, -0.02)
    with pytest.raises(MeasureError):
        settle_time(t, np.append(np.ones(100), np.inf), 0.1e-6, 0.02)


# plateau count

def test_plateaus_full_walk():
    assert plateau_count(*walk_record(WALK)) == 31


def test_plateaus_walk_stops_at_30():
    assert plateau_count(*walk_record(WALK[:-1])) == 30


def test_plateaus_skipped_code():
    # 14 to 16 is two steps, so the next single step sits on the 0.5 bound
    assert plateau_count(*walk_record([code for code in WALK if code != 15])) in (16, 17)


def test_plateaus_repeated_code():
    assert plateau_count(*walk_record(WALK[:15] + [15] + WALK[15:])) == 17


def test_plateaus_survive_ripple_slow_settling_and_a_glitch():
    t, i = staircase([10] * 5 + ALTERNATION + WALK + [31] * 3, tau=250e-9, ripple=0.1)
    plateau = np.nonzero((t > 37.5e-6) & (t < 37.6e-6))[0]
    i[plateau[0]] += 12e-6
    assert plateau_count(t, i) == 31


def test_plateaus_walk_after_a_fall_from_28():
    t, i = staircase([28, 28] + WALK + [31] * 3)
    assert plateau_count(t, i) == 31


def test_plateaus_falling_walk_is_no_run():
    assert plateau_count(*staircase(list(range(31, 0, -1)))) == 1


def test_plateaus_longest_run_in_either_order():
    short, long = list(range(3, 8)), list(range(1, 13))
    assert plateau_count(*staircase(short + long)) == 12
    assert plateau_count(*staircase(long + short)) == 12


def test_plateau_levels_and_ends():
    codes = [3, 9, 4]
    levels, ends = plateaus(*staircase(codes, ripple=0))
    expected = [300e-6 + 24e-6 * code * (1 + 0.002 * code) for code in codes]
    assert levels == pytest.approx(expected, rel=1e-3)
    # each plateau ends on the last sample before the next edge, every 2 us
    assert ends[:2] == pytest.approx([2e-6, 4e-6], abs=0.1e-6)
    assert np.all(np.diff(ends) > 0)


def test_rising_run_needs_matching_plateaus():
    assert rising_run([1.0, 2.0, 3.0], [1.0, 2.0, 3.0]) == 3
    with pytest.raises(MeasureError):
        rising_run([1.0, 2.0], [1.0])
    with pytest.raises(MeasureError):
        rising_run([], [])


def test_plateaus_rejects():
    t, i = walk_record(WALK)
    garbled = i.copy()
    garbled[500] = np.nan
    with pytest.raises(MeasureError):
        plateau_count(t, garbled)
    with pytest.raises(MeasureError):
        plateau_count(t[::-1], i)
    with pytest.raises(MeasureError):
        plateau_count(t[:-1], i)
    with pytest.raises(MeasureError):
        plateau_count(t, np.full_like(i, 300e-6))
    with pytest.raises(MeasureError):
        plateau_count([], [])


# wrdata

def write_wrdata(path, rows):
    path.write_text("".join(" " + "  ".join(f"{value:.8e}" for value in row) + " \n" for row in rows))
    return path


def test_read_wrdata_pairs(tmp_path):
    t = np.linspace(0, 1e-6, 5)
    path = write_wrdata(tmp_path / "tran.txt", np.column_stack((t, 2 * t, t, -t)))
    scale, (first, second) = read_wrdata(path, 2)
    assert scale == pytest.approx(t)
    assert first == pytest.approx(2 * t)
    assert second == pytest.approx(-t)


def test_read_wrdata_complex(tmp_path):
    f = np.logspace(3, 6, 4)
    path = write_wrdata(tmp_path / "ac.txt", np.column_stack((f, np.ones(4), -np.ones(4))))
    scale, (value,) = read_wrdata(path, 1, complex_values=True)
    assert scale == pytest.approx(f)
    assert value == pytest.approx(np.full(4, 1 - 1j))


@pytest.mark.parametrize(
    "text",
    [
        "",
        " 0.0  1.0  0.0  2.0 \n 1.0  1.5 \n",
        " 0.0  1.0  0.0  2.0 \n 1.0  1.5  1.0  abc \n",
        " 0.0  1.0  0.0  2.0 \n\n 1.0  1.5  1.0  2.5 \n",
        " 0.0  1.0  0.0  2.0 \n 1.0  nan  1.0  2.5 \n",
        " 0.0  1.0  0.0  2.0 \n 1.0  1.5  2.0  2.5 \n",
        " time  v(a)  time  v(b) \n 0.0  1.0  0.0  2.0 \n",
    ],
)
def test_read_wrdata_rejects(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, 2)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", 1)


# flatness

def peaked_db(freq, q, fc=1e6):
    s = 1j * freq / fc
    return 20 * np.log10(np.abs(1 / (s * s + s / q + 1)))


def test_flatness_of_a_flat_butterworth_is_zero():
    freq = np.logspace(3, 7, 161)
    assert flatness(freq, response_db(3, 1e6, freq), 1e3, 700e3, 100e3) == pytest.approx(0, abs=1e-4)


def test_flatness_finds_the_peak_of_a_second_order_section():
    freq = np.logspace(3, 7, 4001)
    q = 2.0
    peak_db = 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))
    expected = peak_db - peaked_db(np.array([100e3]), q)[0]
    assert flatness(freq, peaked_db(freq, q), 1e3, 2e6, 100e3) == pytest.approx(expected, abs=2e-3)


def test_flatness_band_edge_counts_and_gain_cancels():
    freq = np.logspace(3, 7, 161)
    mag = peaked_db(freq, 2.0) - 6.0
    below = flatness(freq, mag, 1e3, 500e3, 100e3)
    at_edge = flatness(freq, mag, 1e3, 700e3, 100e3)
    assert 0 < below < at_edge
    assert at_edge == pytest.approx(flatness(freq, mag + 6.0, 1e3, 700e3, 100e3), abs=1e-9)


def test_flatness_sign_follows_the_reference():
    freq = np.logspace(3, 7, 161)
    shelf = np.where(freq > 300e3, 1.0, 0.0)
    assert flatness(freq, shelf, 1e3, 700e3, 100e3) == pytest.approx(1.0, abs=1e-9)
    assert flatness(freq, -shelf, 1e3, 700e3, 100e3) == pytest.approx(0.0, abs=1e-9)
    assert flatness(freq, -shelf, 1e3, 700e3, 500e3) == pytest.approx(1.0, abs=1e-9)


def test_flatness_rejects():
    freq = np.logspace(3, 7, 41)
    mag = response_db(3, 1e6, freq)
    with pytest.raises(MeasureError):
        flatness(freq, mag, 500, 700e3, 100e3)
    with pytest.raises(MeasureError):
        flatness(freq, mag, 1e3, 700e3, 20e6)
    with pytest.raises(MeasureError):
        flatness(freq, mag, 700e3, 1e3, 100e3)
    with pytest.raises(MeasureError):
        flatness(freq[::-1], mag[::-1], 1e3, 700e3, 100e3)
    with pytest.raises(MeasureError):
        flatness(freq[:-1], mag, 1e3, 700e3, 100e3)
    garbled = mag.copy()
    garbled[5] = np.nan
    with pytest.raises(MeasureError):
        flatness(freq, garbled, 1e3, 700e3, 100e3)
    with pytest.raises(MeasureError):
        flatness([], [], 1e3, 700e3, 100e3)


def test_level_at_interpolates_in_log_frequency():
    freq = np.array([1e4, 1e5, 1e6])
    mag = np.array([0.0, -2.0, -20.0])
    assert level_at(freq, mag, math.sqrt(1e5 * 1e6)) == pytest.approx(-11.0)
    assert level_at(freq, mag, 1e5) == pytest.approx(-2.0)


def test_level_at_fails_outside_the_sweep_or_on_a_garbled_one():
    freq = np.array([1e4, 1e5, 1e6])
    with pytest.raises(MeasureError):
        level_at(freq, np.zeros(3), 2e6)
    with pytest.raises(MeasureError):
        level_at(freq[::-1], np.zeros(3), 1e5)
    with pytest.raises(MeasureError):
        level_at(freq, np.array([0.0, math.nan, 1.0]), 1e5)
