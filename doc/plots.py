"""Makes the datasheet's plots from the records of a signoff run: python3 doc/plots.py [--build folder] [plot ...]."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from onevra import measure  # noqa: E402

SAMPLE = "tt_sample_9"
FTRIM_CORNERS = ("tt", "slow_cold", "fast_hot")
FTRIM_CODE = 1
FTRIM_BAND = (10e3, 10e6)


def butterworth(freq, f3db):
    """Magnitude and group delay of the third-order Butterworth low pass."""
    x = freq / f3db
    magnitude = 1 / np.sqrt(1 + x**6)
    delay = (1 / (1 + x**2) + (1 + x**2) / ((1 - x**2) ** 2 + x**2)) / (2 * np.pi * f3db)
    return magnitude, delay


def ftrim_log(folder):
    """Trim code and f3db at FTRIM_CODE from the bench's command.log."""
    text = (folder / "command.log").read_text()
    trim = int(float(re.search(r"^trim_code = (\S+)", text, re.M).group(1)))
    after = text[re.search(rf"^code {FTRIM_CODE}:$", text, re.M).end():]
    f3db = float(re.search(r"^f3db_mhz = (\S+)", after, re.M).group(1)) * 1e6
    return trim, f3db


def response(spec, out):
    figure, (gain, delay) = plt.subplots(2, 1, figsize=(5.5, 5.4), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": (3, 2)})
    trims = []
    for corner, colour in zip(FTRIM_CORNERS, ("tab:blue", "tab:green", "tab:red")):
        folder = spec / "ftrim" / corner
        trim, f3db = ftrim_log(folder)
        trims.append(f"{corner} {trim}")
        freq, (differential,) = measure.read_wrdata(folder / f"ftrim_code{FTRIM_CODE}.dat", 1, complex_values=True)

        # two unit currents drive the input, so the gain is half the response
        differential = differential / 2
        passband = np.abs(differential[0])
        phase = np.unwrap(np.angle(differential))
        measured_delay = -np.gradient(phase, 2 * np.pi * freq)
        ideal, ideal_delay = butterworth(freq, f3db)

        band = (freq >= FTRIM_BAND[0]) & (freq <= FTRIM_BAND[1])
        label = f"{corner}, f3db {f3db / 1e6:.3f} MHz"
        gain.semilogx(freq[band], 20 * np.log10(np.abs(differential[band])), color=colour, label=label)
        gain.semilogx(freq[band], 20 * np.log10(passband * ideal[band]), ":", color=colour)
        delay.semilogx(freq[band], measured_delay[band] * 1e9, color=colour)
        delay.semilogx(freq[band], ideal_delay[band] * 1e9, ":", color=colour)

    gain.plot([], [], ":", color="grey", label="Butterworth at the same f3db")
    gain.set_ylabel("differential gain (dB)")
    gain.set_ylim(-80, 5)
    gain.legend(fontsize=6, loc="lower left")
    delay.set_ylabel("group delay (ns)")
    delay.set_xlabel("frequency (Hz)")
    delay.set_xlim(*FTRIM_BAND)
    for axis in (gain, delay):
        axis.grid(True, which="both", alpha=0.3)
    gain.set_title(f"ftrim bench, code {FTRIM_CODE}, tt, slow_cold and fast_hot, extracted core\n"
                   f"after trim searched at 27 C and 2.5 V (trim {', '.join(trims)})", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "response.png")


def leak(spec, out):
    folder = spec / "cmrr" / SAMPLE
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for code in (1, 16, 31):
        freq, (dm,) = measure.read_wrdata(folder / f"cmrr_dm_{code}.dat", 1, complex_values=True)
        freq_cm, (cm,) = measure.read_wrdata(folder / f"cmrr_cm_{code}.dat", 1, complex_values=True)
        axis.semilogx(freq, 20 * np.log10(np.abs(dm) / 2), label=f"differential, code {code}")
        axis.semilogx(freq_cm, 20 * np.log10(np.abs(cm)), "--", label=f"common mode to differential, code {code}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("current gain (dB)")
    axis.set_ylim(-80, 5)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=6)
    axis.set_title("cmrr bench, tt, mismatch sample 9, trims searched, extracted core", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "leak.png")


def step(spec, out):
    t, (load_p, load_n, *_rest) = measure.read_wrdata(spec / "step" / "tt" / "step.dat", 6)
    window = (t > 17e-6) & (t < 25e-6)
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    axis.plot(t[window] * 1e6, (load_n - load_p)[window] * 1e6, label="differential output")
    axis.plot(t[window] * 1e6, -(load_p + load_n)[window] / 2 * 1e6, label="output bias of one half")
    axis.axvline(20, color="grey", linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("current (uA)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("step bench, tt, code 6 to 28 at 20 us, 600 kHz tone, extracted core", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "step.png")


def fall(spec, out):
    t, (load_p, load_n, _, qi_p, qi_n, _) = measure.read_wrdata(spec / "fall" / "tt" / "fall.dat", 6)
    window = (t > 18e-6) & (t < 26e-6)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=100, sharex=True)
    top.plot(t[window] * 1e6, (load_n - load_p)[window] * 1e6, label="differential output")
    top.set_ylabel("current (uA)")
    top.legend(fontsize=7)
    bottom.semilogy(t[window] * 1e6, (qi_p + qi_n)[window] / 2 * 1e6, label="dac current of one half")
    bottom.set_ylabel("current (uA)")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7)
    for axis in (top, bottom):
        axis.axvline(20, color="grey", linewidth=0.8)
        axis.grid(True, which="both", alpha=0.3)
    top.set_title("fall bench, tt, code 31 to 1 at 20 us, 1 uA tone per half, extracted core", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "fall.png")


def noise(spec, out):
    folder = spec / "model" / "tt"
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for name, label in (("transistors", "transistors, extracted core"), ("model", "model")):
        freq, (density,) = measure.read_wrdata(folder / f"model_spectrum_{name}.dat", 1)
        axis.loglog(freq, density * 1e12, label=label)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (pA/rtHz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("model bench, tt, code 1: differential output noise density", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "noise.png")


# drawing layers of the layout plot: (layer, datatype), colour, opacity
LAYOUT_LAYERS = [((67, 0), "0.75", 1.0, "Metal5: bottom plates, dummies"),
                 ((36, 0), "tab:blue", 0.8, "MIM"),
                 ((1, 0), "tab:green", 1.0, "active"),
                 ((5, 0), "tab:red", 1.0, "poly"),
                 ((30, 0), "tab:purple", 0.5, "Metal3 tracks"),
                 ((50, 0), "tab:cyan", 0.7, "Metal4 trunks"),
                 ((134, 0), "tab:orange", 0.6, "TopMetal2 strips")]


def layout(gds, out):
    import gdstk
    from matplotlib.collections import PolyCollection
    from matplotlib.patches import Patch

    top = gdstk.read_gds(str(gds)).top_level()[0]
    figure, axis = plt.subplots(figsize=(4.2, 6.4), dpi=100)
    handles = []
    for (layer, datatype), colour, alpha, label in LAYOUT_LAYERS:
        polygons = top.get_polygons(layer=layer, datatype=datatype)
        axis.add_collection(PolyCollection([p.points for p in polygons], facecolors=colour, edgecolors="none",
                                           alpha=alpha))
        handles.append(Patch(color=colour, alpha=alpha, label=label))
    (x0, y0), (x1, y1) = top.bounding_box()
    axis.set_xlim(x0, x1)
    axis.set_ylim(y0, y1)
    axis.set_aspect("equal")
    axis.set_xlabel("um")
    axis.legend(handles=handles, fontsize=6, loc="lower left", bbox_to_anchor=(0, 1.0), ncol=2)
    axis.set_title(f"core_pair, layout/core_pair.py: {x1 - x0:.0f} um by {y1 - y0:.0f} um", fontsize=8, pad=52)
    figure.tight_layout()
    figure.savefig(out / "layout.png")


def main():
    records = {"response": response, "leak": leak, "step": step, "fall": fall, "noise": noise}
    names = list(records) + ["layout"]
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("plots", nargs="*", metavar="plot", help=f"any of {', '.join(names)}; all when none is named")
    args = parser.parse_args()
    unknown = sorted(set(args.plots) - set(names))
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")

    spec = args.build / "signoff" / "onevra" / "spec"
    out = ROOT / "doc"
    for name in args.plots or names:
        if name == "layout":
            layout(args.build / "gds" / "core_pair.gds", out)
        else:
            records[name](spec, out)


if __name__ == "__main__":
    main()
