import argparse
import math
import os
from pathlib import Path

import numpy as np

from onevra import measure
from onevra.ngspice import SimulationError, report


def folder():
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        raise SystemExit("SIGNOFF_DIR is not set")
    return Path(name)


def differential(path):
    """The differential output current, into the macro's pins, from an i(voutp) i(voutn) record."""
    t, (load_p, load_n) = measure.read_wrdata(path, 2)
    return t, load_n - load_p


def function(where):
    t, out = differential(where / "function.dat")
    fit = measure.sine_fit_multi(t, out, [100e3, 3e6])
    drive = 20e-6
    gain_low, gain_high = fit.amplitudes / drive
    report("gain_db", 20 * math.log10(gain_low))
    report("rejection_db", 20 * math.log10(gain_low / gain_high))
    report("phase_low_deg", math.degrees(fit.phases[0]))


def read_raw(path):
    """Node voltages of an ngspice ascii raw file, by lower-case name."""
    text = Path(path).read_text()
    head, marker, body = text.partition("Values:")
    if not marker:
        raise SystemExit(f"{path} has no values")
    names = []
    count = None
    lines = head.splitlines()
    for number, line in enumerate(lines):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        if line.startswith("Variables:"):
            names = [row.split()[1].lower() for row in lines[number + 1:number + 1 + count]]
    if not names or len(names) != count:
        raise SystemExit(f"{path} has a garbled header")
    tokens = body.split()
    if len(tokens) % (count + 1):
        raise SystemExit(f"{path} is cut short")
    values = np.array(tokens, dtype=float).reshape(-1, count + 1)[:, 1:]
    return dict(zip(names, values.T))


# collector, base and emitter of every npn13G2 group, per half
NPN_HALF = {
    "q_i": ("x{h}", "vbb", "ve{h}"),
    "q_f": ("ve{h}", "xin{h}.nf", "0"),
    "t1a": ("xcore.x{h}.n1", "xcore.x{h}.n1", "ve{h}"),
    "t1b": ("xcore.x{h}.k1", "xcore.x{h}.n1", "xcore.x{h}.e2"),
    "t2a": ("xcore.x{h}.n2", "xcore.x{h}.n2", "xcore.x{h}.e1"),
    "t2b": ("xcore.x{h}.k2", "xcore.x{h}.n2", "xcore.x{h}.e3"),
    "t3a": ("v3{h}", "v3{h}", "xcore.x{h}.e2"),
    "q_ef_1": ("xcore.x{h}.xf1.c", "xcore.x{h}.n1", "xcore.x{h}.e1"),
    "q_fb_1": ("xcore.x{h}.e1", "xcore.x{h}.xf1.nf", "0"),
    "q_ef_2": ("xcore.x{h}.xf2.c", "xcore.x{h}.n2", "xcore.x{h}.e2"),
    "q_fb_2": ("xcore.x{h}.e2", "xcore.x{h}.xf2.nf", "0"),
    "q_ef2_3": ("xcore.x{h}.xf3.c", "v3{h}", "xcore.x{h}.e3"),
    "q_fb_3": ("xcore.x{h}.e3", "xcore.x{h}.xf3.nf", "0"),
    "q_ef1": ("xout{h}.cf", "v3{h}", "xout{h}.eo"),
    "q_fbo": ("xout{h}.eo", "xout{h}.nf", "0"),
    "q_o": ("out{h}", "vbb", "xout{h}.eo"),
}


# collector, base and emitter of the reference's npn13G2 devices
NPN_REFERENCE = {
    "q_1": ("xref.b", "xref.b", "0"),
    "q_8": ("xref.c8", "xref.b", "xref.e8"),
    "q_a": ("xref.qa", "xref.qa", "0"),
    "q_b": ("xref.tt", "xref.tt", "xref.qa"),
    "q_2": ("xref.c2", "xref.x", "0"),
    "q_v": ("xref.qv", "xref.bv", "0"),
}


# collector, base and emitter of the bias dac's npn13G2 devices, shared by both halves
NPN_DAC = {
    "q_t": ("xdac.vt", "xdac.vt", "0"),
    "q_s": ("xdac.qc", "xdac.vb", "0"),
    "q_fd": ("xdac.fc", "xdac.nf", "xdac.vb"),
}


def npn_nodes():
    for half in "pn":
        for name, nodes in NPN_HALF.items():
            yield f"{name}_{half}", [node.format(h=half) for node in nodes]
    yield from NPN_REFERENCE.items()
    yield from NPN_DAC.items()


def voltage(record, node):
    """A node's voltage by its schematic name; inside the drawn core, whose extracted netlist
    is flat, xcore.xp.xf1.c is also found as xcore.xp_xf1_c."""
    if node == "0":
        return 0.0
    keys = ["v(xdut." + node + ")" if not node.startswith("out") else f"v({node})"]
    if node.startswith("xcore."):
        keys.append("v(xdut.xcore." + node[len("xcore."):].replace(".", "_") + ")")
    for key in keys:
        if key in record:
            return record[key]
    raise SystemExit(f"node {node} is missing from the record")


# the mirrored terms, whose collectors sit a cascode below vcol
MIRRORED = ("t1b", "t2b")

# the first 2 us of the fullscale record settle the tone
FULL_SCALE_WINDOW = (22e-6, 30e-6)
CAP_NODES = ("xcore.x{h}.n1", "xcore.x{h}.n2", "v3{h}")


def npn_extremes(record):
    """Largest and least vce and largest vbc over every npn13G2, with the device of each."""
    worst_vce, least_vce, worst_vbc = [], [], []
    for device, (collector, base, emitter) in npn_nodes():
        c, b, e = (voltage(record, node) for node in (collector, base, emitter))
        worst_vce.append((float(np.max(c - e)), device))
        least_vce.append((float(np.min(c - e)), device))
        worst_vbc.append((float(np.max(b - c)), device))
    return max(worst_vce), min(least_vce), max(worst_vbc)


def vce(where):
    worst_vce, least_vce, worst_vbc, headroom = [], [], [], []
    for name in ("vce31.raw", "vce1.raw"):
        record = read_raw(where / name)
        for half in "pn":
            headroom.append(np.min(record["v(vdda)"] - voltage(record, f"x{half}")))
        top, least, bc = npn_extremes(record)
        worst_vce.append(top)
        least_vce.append(least)
        worst_vbc.append(bc)
    top, least, bc = max(worst_vce), min(least_vce), max(worst_vbc)
    report("vce_max_v", top[0])
    report("vce_min_v", least[0])
    report("vbc_max_v", bc[0])
    report("dac_headroom_min_v", min(headroom))
    print(f"largest vce at {top[1]}, least at {least[1]}, largest vbc at {bc[1]}")


def fullscale(where):
    """Least state of any section and the mirrored terms' levels under the full-scale 1 mhz tone."""
    states, mirrored_vce, mirrored_vbc = [], [], []
    for code, name in ((31, "fullscale31.raw"), (1, "fullscale1.raw")):
        record = read_raw(where / name)
        t = record["time"]
        inside = (t >= FULL_SCALE_WINDOW[0]) & (t <= FULL_SCALE_WINDOW[1])
        if np.count_nonzero(inside) < 50:
            raise SystemExit(f"{name} does not cover {FULL_SCALE_WINDOW[0]:g} to {FULL_SCALE_WINDOW[1]:g} s")
        celsius = float(np.median(record["v(temperature)"]))
        least = min(
            float(np.min(measure.state_ratios(t[inside], voltage(record, node.format(h=half))[inside], celsius,
                                              *FULL_SCALE_WINDOW)))
            for half in "pn" for node in CAP_NODES
        )
        report(f"least_state_ratio_code{code}", least)
        states.append(least)
        for device, (collector, base, emitter) in npn_nodes():
            if device.rsplit("_", 1)[0] in MIRRORED:
                c, b, e = (voltage(record, node)[inside] for node in (collector, base, emitter))
                mirrored_vce.append(float(np.min(c - e)))
                mirrored_vbc.append(float(np.max(b - c)))
    report("least_state_ratio", min(states))
    report("mirrored_vce_min_v", min(mirrored_vce))
    report("mirrored_vbc_max_v", max(mirrored_vbc))


BENCHES = {"function": function, "vce": vce, "fullscale": fullscale}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", type=Path)
    args = parser.parse_args()
    try:
        BENCHES[args.bench](args.folder or folder())
    except (SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"{args.bench}: {error}")


if __name__ == "__main__":
    main()
