import argparse
import math
import re

import numpy as np

from onevra import ftrim, measure, ngspice
from onevra.netlist import Macro, core_followers, current_saves, current_sum, input_units, output_follower


def hints(setup, name, code, trim=ngspice.UNTRIMMED["trim"]):
    """.nodeset lines for every node of the macro where it settled at this code.

    The logic and dac nodes are hinted too: with them left out the .op at code 1 fails.
    """
    ngspice.settle(setup, name, setup.header, code=code, trim=trim)
    lines = []
    for vector, values in sorted(ngspice.read_raw(setup.folder / f"{name}.raw").items()):
        match = re.fullmatch(r"v\((xdut\.[^#]+)\)", vector)
        if match:
            lines.append(f".nodeset v({match.group(1)})={values[-1]:.6g}")
    return "\n".join(lines) + "\n"


def follower_units(netlist):
    """Each follower of half p and its unit instances, core followers first, found by their nets."""
    macro = Macro.read(netlist)
    groups = core_followers(macro, "p")
    groups["q_ef1"] = output_follower(macro, "p")
    return groups


def input_units_p(netlist):
    return input_units(Macro.read(netlist), "p")


def untrimmed(code):
    return {"code": code, **ngspice.UNTRIMMED}


def trimmed(code, trim):
    return {**untrimmed(code), "trim": trim}


NOISE_SENSE = """
* noiseless sense of the differential output current, 1 v per a
bsense sense 0 v=i(voutn)-i(voutp)
iinp 0 inp dc 0 ac 1
"""
NOISE_SWEEP = f"noise v(sense) iinp {ngspice.band_sweep(1e3, 3e6)}"


def noise_fixture(setup, trim):
    """The macro at code 1 and a trim code, seeded where it settled, with its output current sensed for .noise."""
    return ngspice.fixture(trimmed(1, trim)) + hints(setup, "noise_settle", 1, trim) + NOISE_SENSE


def noise(setup):
    trim = ftrim.bench_trim(setup)
    body = noise_fixture(setup, trim) + """
.control
op
let bias_p = -i(voutp)
let bias_n = -i(voutn)
echo "bias $&bias_p $&bias_n"
""" + current_sum(input_units_p(setup.netlist), "q_i") + """
echo "q_i $&q_i"
""" + NOISE_SWEEP + """
setplot noise2
echo "noise $&onoise_total"
.endc
"""
    log = ngspice.run(setup.folder, "noise", ngspice.deck("noise: differential output noise at code 1", setup.header, setup.netlist, body))
    (bias,) = ngspice.tagged(log, "bias")
    (total,) = ngspice.tagged(log, "noise")
    (q_i,) = ngspice.tagged(log, "q_i")
    ngspice.report("q_i_ua", q_i[0] * 1e6)
    ngspice.report("bias_p_ua", bias[0] * 1e6)
    ngspice.report("bias_n_ua", bias[1] * 1e6)
    ngspice.report("out_noise_na", total[0] * 1e9)
    ngspice.report("trim_code", trim)


START = 20e-6
PLATEAU = 4e-6
WINDOW = 0.5e-6
DRIVE = 1e-6


def code_pins(codes, start=START, plateau=PLATEAU):
    """PWL code pins through 100 ohm with 1 ns edges, one plateau per code after the start-up."""
    lines = []
    for k in range(5):
        points = ["0 0", "2u {%s}" % f"vddd*{(codes[0] >> k) & 1}"]
        for step, code in enumerate(codes[1:], 1):
            edge = start + (step - 1) * plateau
            before, after = (codes[step - 1] >> k) & 1, (code >> k) & 1
            points.append(f"{edge:.9g} {{vddd*{before}}} {edge + 1e-9:.9g} {{vddd*{after}}}")
        lines.append(f"vcode{k} drive{k} 0 pwl({' '.join(points)})")
        lines.append(f"rcode{k} drive{k} code{k} 100")
    lines.append("xdz zero logic_pin level=0")
    return "\n".join(lines) + "\n"


def dcgain(setup):
    """DC differential gain at every code, from a transient that walks the codes under a dc input.

    The .op of the macro fails at some code changes, so every code is reached by a transient instead.
    """
    codes = [1] + list(range(1, 32))
    ends = [START + step * PLATEAU for step in range(len(codes) - 1)]
    stop = ends[-1]
    groups = follower_units(setup.netlist)
    q_i = input_units_p(setup.netlist)
    follower_sums = "\n".join(current_sum(units, name) for name, units in groups.items())
    follower_saves = "\n".join(current_saves(units) for units in groups.values())
    body = f"""
.include {ngspice.ROOT / 'benches' / 'macro.inc'}
{code_pins(codes)}
* {DRIVE * 1e6:g} ua dc into inp and out of inn
iinp 0 inp dc {DRIVE:g}
iinn inn 0 dc {DRIVE:g}
.option method=gear reltol=1e-4

* steps of at most 20 ns: with 50 ns and ngspice's default chgtol the run at slow_cold
* stopped on a time step too small in the reference's xq1
.control
save i(voutp) i(voutn)
{current_saves(q_i)}
{follower_saves}
tran 20n {stop:.9g} 0 20n uic
{current_sum(q_i, "q_i")}
{follower_sums}
wrdata dcgain.dat i(voutp) i(voutn) q_i {" ".join(groups)}
.endc
"""
    ngspice.run(setup.folder, "dcgain", ngspice.deck("dcgain: dc gain over the codes", setup.header, setup.netlist, body))
    t, (load_p, load_n, q_i, *followers) = measure.read_wrdata(setup.folder / "dcgain.dat", 3 + len(groups))
    gains, bias = {}, {}
    for code, end in zip(codes[1:], ends):
        window = (t > end - WINDOW) & (t <= end)
        if window.sum() < 3:
            raise SystemExit(f"dcgain: too few points at the end of code {code}")
        out = np.mean(load_n[window] - load_p[window])
        gains[code] = 20 * math.log10(abs(out) / (2 * DRIVE))
        bias[code] = np.mean(-(load_p[window] + load_n[window]) / 2) / np.mean(q_i[window] - DRIVE)
        if code == 16:
            currents = [np.mean(values[window]) for values in followers]
    for code in sorted(gains):
        print(f"code {code}: {gains[code]:+.3f} dB, output bias over q_i bias {bias[code]:.4f}")
    worst = max(bias, key=lambda code: abs(bias[code] - 1))
    ngspice.report("output_bias_error_pct", 100 * (bias[worst] - 1))
    print(f"output bias over the q_i bias is worst at code {worst}")
    ngspice.report("follower_ic_min_ua", min(currents) * 1e6)
    ngspice.report("follower_ic_max_ua", max(currents) * 1e6)
    ngspice.report("gain_min_db", min(gains.values()))
    ngspice.report("gain_max_db", max(gains.values()))
    ngspice.report("change_db", max(gains.values()) - min(gains.values()))


BENCHES = {"noise": noise, "dcgain": dcgain}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args()
    try:
        BENCHES[args.bench](ngspice.Setup.from_environment())
    except (ngspice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"{args.bench}: {error}")


if __name__ == "__main__":
    main()
