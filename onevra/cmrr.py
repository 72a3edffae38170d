import sys
import time

import numpy as np

from onevra import measure
from onevra.ngspice import (
    UNTRIMMED,
    SimulationError,
    Setup,
    deck,
    fixture,
    header_text,
    report,
    run,
    set_code,
    set_fixed,
    settle,
    tagged,
)

BAL_CODES = (6, 28)
SHAPE_TONE = 0.9e6
BAND = (1e3, 0.9e6)
FINAL_CODES = (1, 16, 31)
WIDTH = 6


def sar(measure_step, width=WIDTH):
    """Successive approximation on the sign of the step, as the tester sets bal.

    A positive step means half p still has the larger gain, so the trial bit
    stays and a higher code lowers that gain further. Each code is measured
    once.
    """
    seen = {}

    def step(code):
        if code not in seen:
            seen[code] = measure_step(code)
        return seen[code]

    code = 0
    for k in reversed(range(width)):
        trial = code | (1 << k)
        if step(trial) > 0:
            code = trial

    # the sign leaves the code just below the balance, and the code above
    # can lie nearer to it
    if code < 2**width - 1:
        here = step(code)
        if abs(step(code + 1)) < abs(here):
            code += 1
    return code


def valley(measure_residue, width=WIDTH):
    """Code of least residue, by bisection on the sign of the residue's slope.

    Each probe is measured once, and the residue is taken to fall to one
    valley and rise after it.
    """
    seen = {}

    def value(code):
        if code not in seen:
            seen[code] = measure_residue(code)
        return seen[code]

    low, high = 0, 2**width - 1
    while low < high:
        middle = (low + high) // 2
        if value(middle + 1) < value(middle):
            low = middle + 1
        else:
            high = middle
    return low


def replay(search, trials, width=WIDTH):
    """Run a search on the values that ngspice logged and check that it asked for the same probes."""
    table = {}
    for probe, value in trials:
        if probe != int(probe) or probe in table:
            raise SimulationError(f"probe {probe:g} is not a new integer code")
        table[int(probe)] = value
    asked = []

    def lookup(code):
        if code not in table:
            raise SimulationError(f"the logged search never measured code {code}")
        asked.append(code)
        return table[code]

    code = search(lookup, width)
    if sorted(set(asked)) != sorted(table):
        raise SimulationError(f"the logged search measured codes {sorted(table)}, the search asks {sorted(set(asked))}")
    return code


def control():
    lines = [
        ".control",
        "set num_threads=1",
        "setplot const",
        "",
        "* an analysis plot can update a const vector but not create one",
        "let lowside = 0",
        "let rise = 0",
        "let residue = 0",
        "",
        "* bal from the dc step between codes 6 and 28, input pins tied",
        set_fixed("zero", 1),
        "let rises = vector(64)*0",
        "let measured = vector(64)*0",
        "let balcode = 0",
        "let weight = 32",
        "let phase = 0",
        "while phase < 3",
        "if phase eq 0",
        "let probe = balcode + weight",
        "else",
        "let probe = balcode + phase - 1",
        "end",
        "if measured[probe] eq 0",
        set_code("bal", "probe"),
        set_fixed("code", BAL_CODES[0]),
        "op",
        "let const.lowside = i(voutn) - i(voutp)",
        "setplot const",
        "destroy all",
        set_fixed("code", BAL_CODES[1]),
        "op",
        "let const.rise = i(voutn) - i(voutp) - const.lowside",
        "setplot const",
        "destroy all",
        "let rises[probe] = rise",
        "let measured[probe] = 1",
        'echo "bal_trial $&probe $&rise"',
        "end",
        "if phase eq 0",
        "if rises[probe] > 0",
        "let balcode = probe",
        "end",
        "let weight = weight / 2",
        "if weight < 1",
        "let phase = 1",
        "end",
        "else",
        "if phase eq 2",
        "if abs(rises[probe]) < abs(rises[balcode])",
        "let balcode = probe",
        "end",
        "end",
        "let phase = phase + 1",
        "if balcode eq 63",
        "let phase = 3",
        "end",
        "end",
        "end",
        set_code("bal", "balcode"),
        'echo "bal_code $&balcode"',
        "",
        "* shape from a common-mode tone, same current into both pins",
        set_fixed("zero", 0),
        set_fixed("code", 16),
        "alter iinn acphase = 180",
        "let residues = vector(64)*0 - 1",
        "let lowcode = 0",
        "let highcode = 63",
        "while lowcode < highcode",
        "let middle = floor((lowcode + highcode)/2)",
        "let side = 0",
        "while side < 2",
        "let probe = middle + side",
        "if residues[probe] < 0",
        set_code("shape", "probe"),
        f"ac lin 1 {SHAPE_TONE:g} {SHAPE_TONE:g}",
        "let const.residue = mag(i(voutn) - i(voutp))",
        "setplot const",
        "destroy all",
        "let residues[probe] = residue",
        'echo "shape_trial $&probe $&residue"',
        "end",
        "let side = side + 1",
        "end",
        "let above = middle + 1",
        "if residues[above] < residues[middle]",
        "let lowcode = above",
        "else",
        "let highcode = middle",
        "end",
        "end",
        set_code("shape", "lowcode"),
        'echo "shape_code $&lowcode"',
        "",
        "* differential and common-mode responses with both trims",
    ]
    for code in FINAL_CODES:
        for name, phase in (("dm", 0), ("cm", 180)):
            lines += [
                set_fixed("code", code),
                f"alter iinn acphase = {phase}",
                f"ac dec 20 {BAND[0]:g} {BAND[1]:g}",
                "let response = i(voutn) - i(voutp)",
                f"wrdata cmrr_{name}_{code}.dat response",
                "setplot const",
                "destroy all",
            ]
    lines += [
        'echo "cmrr_done 1"',
        ".endc",
    ]
    return "\n".join(lines)


def search_deck(setup, header, nodesets):
    codes = dict(UNTRIMMED, code=16)
    body = "\n".join(
        [
            fixture(codes),
            "* unit current into inp and out of inn; acphase 180 on iinn makes it common mode",
            "iinp 0 inp dc 0 ac 1",
            "iinn inn 0 dc 0 ac 1",
            "",
            nodesets,
            "* the dac's slew node has no dc path outside its loop, and without a shunt the .op",
            "* at a new code fails from hints taken at code 16; 100 gohm leaks about 14 pa a node",
            ".option method=gear reltol=1e-4 rshunt=1e11",
            "",
            control(),
        ]
    )
    return deck("cmrr: bal and shape searches, then rejection at codes 1, 16 and 31", header, setup.netlist, body)


def rejection(folder, code):
    """Worst ratio in dB of the differential gain to the common-mode to differential gain over the band."""
    freq, (dm,) = measure.read_wrdata(folder / f"cmrr_dm_{code}.dat", 1, complex_values=True)
    freq_cm, (cm,) = measure.read_wrdata(folder / f"cmrr_cm_{code}.dat", 1, complex_values=True)
    if not np.array_equal(freq, freq_cm):
        raise SimulationError(f"code {code}: the two sweeps differ in frequency")
    inside = (freq >= BAND[0] * (1 - 1e-6)) & (freq <= BAND[1] * (1 + 1e-6))
    if np.count_nonzero(inside) < 2 or freq[inside][-1] < BAND[1] * (1 - 1e-6):
        raise SimulationError(f"code {code}: the sweep does not cover {BAND[0]:g} to {BAND[1]:g} Hz")

    # differential drive is 2 (1 into inp, 1 out of inn), common mode 1
    differential = np.abs(dm[inside]) / 2
    common = np.abs(cm[inside])
    if np.any(differential <= 0):
        raise SimulationError(f"code {code}: no differential gain")
    ratio = 20 * np.log10(differential / np.maximum(common, 1e-30 * differential))
    worst = int(np.argmin(ratio))
    return float(ratio[worst]), float(freq[inside][worst])


def main():
    start = time.monotonic()
    setup = Setup.from_environment()
    header = setup.folder / "cmrr_header.spice"
    header.write_text(header_text(setup.header))

    nodesets = settle(setup, "cmrr_settle", header)
    log = run(setup.folder, "cmrr", search_deck(setup, header, nodesets))
    if not tagged(log, "cmrr_done"):
        raise SimulationError("cmrr.log ends before the last sweep")

    bal_trials = tagged(log, "bal_trial")
    shape_trials = tagged(log, "shape_trial")
    bal = replay(sar, bal_trials)
    shape = replay(valley, shape_trials)
    logged = (tagged(log, "bal_code"), tagged(log, "shape_code"))
    if logged != ([[bal]], [[shape]]):
        raise SimulationError(f"ngspice chose bal {logged[0]} and shape {logged[1]}, the logged trials give {bal} and {shape}")

    worst = []
    for code in FINAL_CODES:
        ratio, freq = rejection(setup.folder, code)
        worst.append(ratio)
        print(f"code {code}: worst rejection {ratio:.2f} dB at {freq / 1e3:.4g} kHz")
    for name, chosen in (("bal", bal), ("shape", shape)):
        if chosen in (0, 2**WIDTH - 1):
            print(f"miss: the {name} search ended at end code {chosen}")

    report("rejection_db", min(worst))
    report("bal_code", bal)
    report("shape_code", shape)
    print(f"sample {setup.seed or '-'} took {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        sys.exit(f"cmrr: {error}")
