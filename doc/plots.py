"""Makes the datasheet's plots from the records of a signoff run: python3 doc/plots.py [build folder]."""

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


def response(spec, out):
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
    figure.savefig(out / "response.png")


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
    build = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build"
    spec = build / "signoff" / "onevra" / "spec"
    out = ROOT / "doc"
    response(spec, out)
    step(spec, out)
    fall(spec, out)
    noise(spec, out)
    layout(build / "gds" / "core_pair.gds", out)


if __name__ == "__main__":
    main()
