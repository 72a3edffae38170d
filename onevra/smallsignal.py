import argparse
import math
import re

from onevra import ngspice

CODES = list(range(16, 32)) + list(range(15, 0, -1))


def hints(setup, name, code):
    """.nodeset lines for every node of the macro where it settled at this code.

    The logic and dac nodes are hinted too: with them left out the .op at code 1 fails.
    """
    ngspice.settle(setup, name, setup.header, code=code)
    lines = []
    for vector, values in sorted(ngspice.read_raw(setup.folder / f"{name}.raw").items()):
        match = re.fullmatch(r"v\((xdut\.[^#]+)\)", vector)
        if match:
            lines.append(f".nodeset v({match.group(1)})={values[-1]:.6g}")
    return "\n".join(lines) + "\n"


def untrimmed(code):
    return {"code": code, **ngspice.UNTRIMMED}


def noise(setup):
    start = hints(setup, "noise_settle", 1)
    body = ngspice.fixture(untrimmed(1)) + start + """
* noiseless sense of the differential output current, 1 v per a
bsense sense 0 v=i(voutn)-i(voutp)
iinp 0 inp dc 0 ac 1

.control
op
let bias_p = -i(voutp)
let bias_n = -i(voutn)
echo "bias $&bias_p $&bias_n"
noise v(sense) iinp dec 20 1k 3meg
setplot noise2
echo "noise $&onoise_total"
.endc
"""
    log = ngspice.run(setup.folder, "noise", ngspice.deck("noise: differential output noise at code 1", setup.header, setup.netlist, body))
    (bias,) = ngspice.tagged(log, "bias")
    (total,) = ngspice.tagged(log, "noise")
    print(f"bias_p_ua = {bias[0] * 1e6:.6g}")
    print(f"bias_n_ua = {bias[1] * 1e6:.6g}")
    print(f"out_noise_na = {total[0] * 1e9:.6g}")


def dcgain(setup):
    """Gain at 1 khz of every code, walked from 16 in steps of one so that each .op starts next to its solution."""
    start = hints(setup, "dcgain_settle", 16)
    steps = []
    for code in CODES:
        steps.append(f"let code = {code}")
        steps.append(ngspice.set_code("code", "code"))
        steps.append("op")
        steps.append("let common = (-i(voutp) - i(voutn))/(2*4e-6*code)")
        steps.append('echo "common $&code $&common"')
        steps.append("ac lin 1 1k 1k")
        steps.append("let gain = abs(i(voutn) - i(voutp))/2")
        steps.append('echo "gain $&code $&gain"')
    body = ngspice.fixture(untrimmed(16)) + start + """
iinp 0 inp dc 0 ac 1
iinn inn 0 dc 0 ac 1

.control
""" + "\n".join(line for line in steps if line) + "\n.endc\n"
    log = ngspice.run(setup.folder, "dcgain", ngspice.deck("dcgain: differential gain at 1 khz over the codes", setup.header, setup.netlist, body))
    rows = ngspice.tagged(log, "gain")
    if sorted(int(row[0]) for row in rows) != sorted(CODES):
        raise SystemExit("dcgain: not every code gave a gain")
    gains = {int(code): 20 * math.log10(value) for code, value in rows}
    for code in sorted(gains):
        print(f"code {code}: {gains[code]:+.3f} dB")
    common = {int(code): value for code, value in ngspice.tagged(log, "common")}
    if sorted(common) != sorted(CODES):
        raise SystemExit("dcgain: not every code gave its output bias")
    worst = max(common, key=lambda code: abs(common[code] - 1))
    print(f"output_bias_error_pct = {100 * (common[worst] - 1):.6g}")
    print(f"output bias over 4 ua times the code is worst at code {worst}")
    print(f"gain_min_db = {min(gains.values()):.6g}")
    print(f"gain_max_db = {max(gains.values()):.6g}")
    print(f"change_db = {max(gains.values()) - min(gains.values()):.6g}")


BENCHES = {"noise": noise, "dcgain": dcgain}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args()
    try:
        BENCHES[args.bench](ngspice.Setup.from_environment())
    except ngspice.SimulationError as error:
        raise SystemExit(f"{args.bench}: {error}")


if __name__ == "__main__":
    main()
