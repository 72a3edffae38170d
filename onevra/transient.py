import argparse
import math
from pathlib import Path

import numpy as np

from onevra import measure
from onevra.post import differential, folder, report

# step bench, as in benches/step.sp
STEP_TONE = 600e3
RISE = 20e-6
FALL = 30e-6
WINDOW = 5e-6
FALL_EDGE = 20e-6
# the output follower of half p; the core's own followers are units of the extracted core,
# whose devices carry no schematic names to probe
FOLLOWERS = ("out",)
BIAS_BAND = 0.02

THD_TONE = 100e3
THD_PERIODS = 4

IM3_LOW = 0.98e6
IM3_HIGH = 1.02e6
IM3_START = 20e-6

# test mode entry in benches/testmode.sp, once the macro has started
TEST_ENTRY = 10e-6


def wrapped_degrees(angle):
    """An angle in radians as degrees in (-180, 180]."""
    degrees = math.degrees(angle) % 360
    return degrees - 360 if degrees > 180 else degrees


def without_ripple(t, y, freq, start, stop, harmonics=16):
    """y less the periodic ripple at freq and its harmonics that it settles to in [start, stop]."""
    inside = (t >= start) & (t <= stop)
    tones = freq * np.arange(1, harmonics + 1)
    fit = measure.sine_fit_multi(t[inside], y[inside], tones)
    ripple = fit.amplitudes[:, None] * np.sin(2 * np.pi * np.outer(tones, t) + fit.phases[:, None])
    return y - np.sum(ripple, axis=0)


def least_states(t, caps, celsius, reference, run):
    """Least state of each section over its quiescent value in the reference window, both halves."""
    figures = {}
    for section in range(3):
        ratios = [measure.state_ratios(t, caps[half * 3 + section], celsius, *reference) for half in range(2)]
        figures[f"least_state_ratio_{section + 1}"] = min(float(np.min(ratio[run])) for ratio in ratios)
    figures["least_state_ratio"] = min(figures.values())
    return figures


def follower_range(where, name, t, run):
    """Least and largest collector current of the output follower of half p, 16 units."""
    s, currents = measure.read_wrdata(where / name, len(FOLLOWERS))
    if not np.array_equal(s, t):
        raise measure.MeasureError(f"{name} has other time points than the main record")
    figures = {}
    for label, current in zip(FOLLOWERS, currents):
        figures[f"follower_{label}_min_ua"] = 1e6 * float(np.min(current[run]))
        figures[f"follower_{label}_max_ua"] = 1e6 * float(np.max(current[run]))
    return figures


def read_states(where, name, t):
    s, caps = measure.read_wrdata(where / name, 6)
    if not np.array_equal(s, t):
        raise measure.MeasureError(f"{name} has other time points than the main record")
    return caps


def step(where):
    t, (load_p, load_n, tone, qi_p, qi_n, temperature) = measure.read_wrdata(where / "step.dat", 6)
    out = load_n - load_p
    period = 1 / STEP_TONE
    figures = {}

    # output disturbance of each edge
    up = t < FALL
    down = t >= FALL - period
    figures["disturbance_pct"] = measure.disturbance(t[up], out[up], STEP_TONE, RISE, WINDOW)
    figures["disturbance_down_pct"] = measure.disturbance(t[down], out[down], STEP_TONE, FALL, WINDOW)

    # tone phase at the rising edge
    before = (t >= RISE - 2 * period) & (t <= RISE)
    settled = (t >= RISE + WINDOW) & up
    source = measure.sine_fit(t[before], tone[before], STEP_TONE)
    output = measure.sine_fit(t[settled], out[settled], STEP_TONE)
    figures["tone_phase_deg"] = wrapped_degrees(2 * np.pi * STEP_TONE * RISE + source.phase)
    figures["output_phase_deg"] = wrapped_degrees(2 * np.pi * STEP_TONE * RISE + output.phase)
    figures["output_peak_ua"] = 1e6 * output.amplitude

    # the halves carry opposite tones, so their mean is the dac current
    dac = (qi_p + qi_n) / 2
    high = measure.window_mean(t, dac, FALL - 2 * period, FALL)
    low = measure.window_mean(t, dac, t[-1] - 2 * period, t[-1])
    figures["dac_low_ua"] = 1e6 * measure.window_mean(t, dac, RISE - 2 * period, RISE)
    figures["dac_high_ua"] = 1e6 * high

    # even harmonics of the tone survive the mean, and at code 6 they come close
    # to the 2% band, so the ripple that each edge settles to is taken out first
    rising = without_ripple(t[up], dac[up], STEP_TONE, RISE + WINDOW, FALL)
    falling = without_ripple(t[down], dac[down], STEP_TONE, FALL + WINDOW, t[-1])
    figures["bias_settle_us"] = 1e6 * measure.settle_time(t[up], rising, RISE, BIAS_BAND, high)
    figures["bias_settle_down_us"] = 1e6 * measure.settle_time(t[down], falling, FALL, BIAS_BAND, low)

    # least collector current of q_i from the last period at code 6 on
    run = t >= RISE - period
    figures["least_iin_ua"] = 1e6 * float(min(np.min(qi_p[run]), np.min(qi_n[run])))

    # states against their quiescent values at code 6 before the edge
    caps = read_states(where, "step_state.dat", t)
    celsius = float(np.median(temperature))
    figures.update(least_states(t, caps, celsius, (RISE - 2 * period, RISE), run))
    figures["settled_state_ratio"] = least_states(t, caps, celsius, (RISE - 2 * period, RISE), before)["least_state_ratio"]
    figures.update(follower_range(where, "step_follower.dat", t, run))
    return figures


def fall(where):
    t, (load_p, load_n, _, qi_p, qi_n, temperature) = measure.read_wrdata(where / "fall.dat", 6)
    out = load_n - load_p
    period = 1 / STEP_TONE
    figures = {"disturbance_pct": measure.disturbance(t, out, STEP_TONE, FALL_EDGE, WINDOW)}
    settled = t >= FALL_EDGE + WINDOW
    figures["output_peak_ua"] = 1e6 * measure.sine_fit(t[settled], out[settled], STEP_TONE).amplitude

    dac = (qi_p + qi_n) / 2
    low = measure.window_mean(t, dac, t[-1] - 2 * period, t[-1])
    figures["dac_high_ua"] = 1e6 * measure.window_mean(t, dac, FALL_EDGE - 2 * period, FALL_EDGE)
    figures["dac_low_ua"] = 1e6 * low
    falling = without_ripple(t, dac, STEP_TONE, FALL_EDGE + WINDOW, t[-1])
    figures["bias_settle_us"] = 1e6 * measure.settle_time(t, falling, FALL_EDGE, BIAS_BAND, low)

    # states against their quiescent values at code 1, after the edge
    run = t >= FALL_EDGE - period
    caps = read_states(where, "fall_state.dat", t)
    figures.update(least_states(t, caps, float(np.median(temperature)), (t[-1] - 2 * period, t[-1]), run))
    figures.update(follower_range(where, "fall_follower.dat", t, run))
    return figures


def thd(where):
    t, out = differential(where / "thd.dat")
    return {"thd_pct": measure.thd(t, out, THD_TONE, periods=THD_PERIODS)}


def im3(where):
    t, out = differential(where / "im3.dat")
    keep = t >= IM3_START
    spacing = IM3_HIGH - IM3_LOW

    # fifth-order products are fitted too, so they do not leak into the third
    tones = [IM3_LOW + k * spacing for k in range(-2, 4)]
    fit = measure.sine_fit_multi(t[keep], out[keep], tones)
    products = fit.amplitudes[[0, 1, 4, 5]]
    fundamental = min(fit.amplitudes[2], fit.amplitudes[3])
    third = max(products[1], products[2])
    if third <= 0:
        raise measure.MeasureError("no third-order product in the record")
    return {
        "sim3_db": 20 * math.log10(fundamental / third),
        "fundamental_ua": 1e6 * fundamental,
        "im3_na": 1e9 * third,
        "im5_na": 1e9 * max(products[0], products[3]),
    }


def testmode(where):
    t, (supply,) = measure.read_wrdata(where / "testmode.dat", 1)
    drawn = -supply
    keep = t >= TEST_ENTRY
    levels, ends = measure.plateaus(t[keep], drawn[keep])
    for k, (level, end) in enumerate(zip(levels, ends)):
        start = ends[k - 1] if k else t[keep][0]
        print(f"plateau {k + 1}: {1e6 * level:.1f} ua from {1e6 * start:.2f} us for {1e6 * (end - start):.2f} us")
    return {"codes_walked": measure.rising_run(levels, ends)}


BENCHES = {"step": step, "fall": fall, "thd": thd, "im3": im3, "testmode": testmode}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", type=Path)
    args = parser.parse_args()
    try:
        figures = BENCHES[args.bench](args.folder or folder())
    except measure.MeasureError as error:
        raise SystemExit(f"{args.bench}: {error}") from error
    for name, value in figures.items():
        report(name, value)


if __name__ == "__main__":
    main()
