import argparse
import math
import os
from pathlib import Path

import numpy as np

from onevra import measure
from onevra.netlist import GROUND, HALVES, Macro, canonical, half_nets, npn_devices
from onevra.ngspice import SimulationError, report


def runner_path(variable):
    """A path that the sign-off runner hands over in the environment."""
    name = os.environ.get(variable)
    if not name:
        raise SystemExit(f"{variable} is not set")
    return Path(name)


def folder():
    return runner_path("SIGNOFF_DIR")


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


def netlist_path():
    return runner_path("SIGNOFF_NETLIST")


def voltage(record, net):
    """A net's voltage from the record; a net of a drawn block is also found in its flat spelling."""
    if net == GROUND:
        return 0.0
    key = f"v({net})"
    if key not in record:
        wanted = canonical(net)
        keys = [name for name in record if name.startswith("v(") and canonical(name[2:-1]) == wanted]
        if len(keys) != 1:
            raise SimulationError(f"net {net} is missing from the record")
        key = keys[0]
    return record[key]


def mirrored_terms(netlist):
    """The mirrored terms t1b and t2b of both halves, whose collectors on k1 and k2 sit a cascode below vcol."""
    macro = Macro.read(netlist)
    return [device for half in HALVES for section in (1, 2)
            for device in macro.group(f"t{section}b of half {half}", 16, "npn13g2",
                                      c=f"{half_nets(half)['core']}.k{section}")]


# the first 2 us of the fullscale record settle the tone
FULL_SCALE_WINDOW = (22e-6, 30e-6)


def cap_nodes(half):
    core = half_nets(half)["core"]
    return (f"{core}.n1", f"{core}.n2", half_nets(half)["v3"])


def npn_extremes(record, devices):
    """Largest and least vce and largest vbc over every npn13G2, with the device of each."""
    worst_vce, least_vce, worst_vbc = [], [], []
    for device in devices:
        c, b, e = (voltage(record, device.net(terminal)) for terminal in "cbe")
        worst_vce.append((float(np.max(c - e)), device.label()))
        least_vce.append((float(np.min(c - e)), device.label()))
        worst_vbc.append((float(np.max(b - c)), device.label()))
    return max(worst_vce), min(least_vce), max(worst_vbc)


def vce(where, netlist):
    devices = npn_devices(netlist)
    worst_vce, least_vce, worst_vbc, headroom = [], [], [], []
    for name in ("vce31.raw", "vce1.raw"):
        record = read_raw(where / name)
        for half in HALVES:
            headroom.append(np.min(record["v(vdda)"] - voltage(record, half_nets(half)["x"])))
        top, least, bc = npn_extremes(record, devices)
        worst_vce.append(top)
        least_vce.append(least)
        worst_vbc.append(bc)
    top, least, bc = max(worst_vce), min(least_vce), max(worst_vbc)
    report("vce_max_v", top[0])
    report("vce_min_v", least[0])
    report("vbc_max_v", bc[0])
    report("dac_headroom_min_v", min(headroom))
    print(f"largest vce at {top[1]}, least at {least[1]}, largest vbc at {bc[1]}")


def fullscale(where, netlist):
    """Least state of any section and the mirrored terms' levels under the full-scale 1 mhz tone."""
    mirrored = mirrored_terms(netlist)
    states, mirrored_vce, mirrored_vbc = [], [], []
    for code, name in ((31, "fullscale31.raw"), (1, "fullscale1.raw")):
        record = read_raw(where / name)
        t = record["time"]
        inside = (t >= FULL_SCALE_WINDOW[0]) & (t <= FULL_SCALE_WINDOW[1])
        if np.count_nonzero(inside) < 50:
            raise SystemExit(f"{name} does not cover {FULL_SCALE_WINDOW[0]:g} to {FULL_SCALE_WINDOW[1]:g} s")
        celsius = float(np.median(record["v(temperature)"]))
        least = min(
            float(np.min(measure.state_ratios(t[inside], voltage(record, node)[inside], celsius, *FULL_SCALE_WINDOW)))
            for half in HALVES for node in cap_nodes(half)
        )
        report(f"least_state_ratio_code{code}", least)
        states.append(least)
        for device in mirrored:
            c, b, e = (voltage(record, device.net(terminal))[inside] for terminal in "cbe")
            mirrored_vce.append(float(np.min(c - e)))
            mirrored_vbc.append(float(np.max(b - c)))
    report("least_state_ratio", min(states))
    report("mirrored_vce_min_v", min(mirrored_vce))
    report("mirrored_vbc_max_v", max(mirrored_vbc))


# the supply range of the specification, over which every npn13G2 Vce is held below its limit at
# power-up; the pwl source sits at its end value to within rounding, hence the microvolt
SUPPLY_RANGE = (2.3 - 1e-6, 2.7 + 1e-6)


def startup_vce(where, netlist, name="macro_startup.raw"):
    """Largest Vce of any npn13G2 at the time steps of a power-up at which vdda is in its range."""
    record = read_raw(where / name)
    # the next case writes its own, and a case that writes none must not be read from this one
    (where / name).unlink()
    vdda = record["v(vdda)"]
    inside = (vdda >= SUPPLY_RANGE[0]) & (vdda <= SUPPLY_RANGE[1])
    if np.count_nonzero(inside) < 10:
        raise SimulationError(f"{name} has under 10 time steps with vdda in {SUPPLY_RANGE[0]:.2f} to {SUPPLY_RANGE[1]:.2f} V")
    worst = max((float(np.max((voltage(record, device.net("c")) - voltage(record, device.net("e")))[inside])),
                 device.label()) for device in npn_devices(netlist))
    print(f"largest vce in the supply range at {worst[1]}")
    return {"vce_max_v": worst[0]}


BENCHES = {"function": function, "vce": vce, "fullscale": fullscale}

# the benches that read devices of the netlist
WITH_NETLIST = ("vce", "fullscale")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--netlist", type=Path)
    args = parser.parse_args()
    try:
        if args.bench in WITH_NETLIST:
            BENCHES[args.bench](args.folder or folder(), args.netlist or netlist_path())
        else:
            BENCHES[args.bench](args.folder or folder())
    except (SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"{args.bench}: {error}")


if __name__ == "__main__":
    main()
