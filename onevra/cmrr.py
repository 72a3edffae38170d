import argparse
import re
import sys
import time

import numpy as np

from onevra import measure, transient, trimmed
from onevra.ngspice import (
    ROOT,
    UNTRIMMED,
    SimulationError,
    Setup,
    deck,
    fixture,
    header_text,
    report,
    nodeset_lines,
    read_raw,
    run,
    set_code,
    tagged,
)
from onevra.smallsignal import code_pins

BAL_CODES = (6, 28)
SHAPE_TONE = 0.9e6
BAND = (1e3, 0.9e6)
FINAL_CODES = (1, 16, 31)
GAIN_FREQ = 100e3
WIDTH = 6

# one transient visits every code that the searches use, and its state at the end of
# each plateau hints the .op at that code; an .op far from its hints does not converge
WALK = (16, 6, 28, 1, 31)
WALK_START = 20e-6
WALK_PLATEAU = 5e-6
WALK_STEP = 0.25e-6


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


def settle_codes(setup, header):
    """.nodeset lines for each code of WALK, from one transient that steps through them."""
    stop = WALK_START + (len(WALK) - 1) * WALK_PLATEAU
    body = f"""
.include {ROOT / 'benches' / 'macro.inc'}
{code_pins(WALK, WALK_START, WALK_PLATEAU)}
.option method=gear reltol=1e-4 interp

.control
set num_threads=1
set filetype=ascii
tran {WALK_STEP:g} {stop:g} 0 50n uic
write cmrr_settle.raw
.endc
"""
    title = "cmrr: start-up and a walk through the codes of the searches"
    run(setup.folder, "cmrr_settle", deck(title, header, setup.netlist, body))
    record = read_raw(setup.folder / "cmrr_settle.raw")
    if "time" not in record:
        raise SimulationError("cmrr_settle.raw has no time vector")
    time_points = record["time"]
    hints = {}
    for k, code in enumerate(WALK):
        end = WALK_START + k * WALK_PLATEAU - WALK_STEP
        index = int(np.argmin(np.abs(time_points - end)))
        if abs(time_points[index] - end) > WALK_STEP / 2:
            raise SimulationError(f"cmrr_settle.raw has no point near {end:g} s")
        hints[code] = nodeset_lines(record, index=index)
    return hints


# the shape trim's switched legs: hinted at the untrimmed code, their drains are far from where a trial code puts
# them, and the .op of the extracted core failed from such hints; Newton finds them unhinted
SHAPE_LEGS = re.compile(r"^\.nodeset v\(xdut\.xcore\.xp[._]xf2[._]xtrim[._]d\d\)=", re.IGNORECASE)


def without_shape_legs(hints):
    """The .nodeset lines without those of the shape trim's leg drains."""
    return "\n".join(line for line in hints.splitlines() if not SHAPE_LEGS.match(line)) + "\n"


def sample_deck(setup, header, hints, codes, control, title):
    body = "\n".join(
        [
            fixture(codes),
            "* unit current into inp and out of inn; acphase 180 on iinn makes it common mode",
            "iinp 0 inp dc 0 ac 1",
            "iinn inn 0 dc 0 ac 1",
            "",
            hints,
            ".option method=gear reltol=1e-4",
            "",
            ".control",
            "set num_threads=1",
            control,
            ".endc",
        ]
    )
    return deck(title, header, setup.netlist, body)


def output_at(setup, header, hints, code, bal):
    """Differential output current with the input pins tied, at one code and bal code."""
    codes = dict(UNTRIMMED, code=code, bal=bal, zero=1)
    control = 'op\nlet out = i(voutn) - i(voutp)\necho "out $&out"'
    name = f"cmrr_bal{bal}_code{code}"
    log = run(setup.folder, name, sample_deck(setup, header, hints[code], codes, control, f"cmrr: bal {bal} at code {code}"))
    rows = tagged(log, "out")
    if len(rows) != 1:
        raise SimulationError(f"{name}.log has no output current")
    return rows[0][0]


def shape_control():
    """The shape search with a common-mode tone, as ngspice control lines."""
    lines = [
        "setplot const",
        "let residue = 0",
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
        'echo "shape_code $&lowcode"',
    ]
    return "\n".join(lines)


def final_control(code):
    """Differential and common-mode responses over the band, as ngspice control lines."""
    lines = []
    for name, phase in (("dm", 0), ("cm", 180)):
        lines += [
            f"alter iinn acphase = {phase}",
            f"ac dec 20 {BAND[0]:g} {BAND[1]:g}",
            "let response = i(voutn) - i(voutp)",
            f"wrdata cmrr_{name}_{code}.dat response",
            "destroy all",
        ]
    return "\n".join(lines)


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


def trimmed_gain(folder, code):
    """Differential gain in dB at GAIN_FREQ from the differential sweep at one code, interpolated in log frequency."""
    freq, (dm,) = measure.read_wrdata(folder / f"cmrr_dm_{code}.dat", 1, complex_values=True)
    magnitude = np.abs(dm) / 2
    if np.any(magnitude <= 0):
        raise SimulationError(f"code {code}: no differential gain")
    return measure.level_at(freq, 20 * np.log10(magnitude), GAIN_FREQ)


def farthest(values):
    """The value farthest from zero, the first of a tie."""
    if not values:
        raise SimulationError("no values to pick from")
    return max(values, key=abs)


def trimmed_step(setup, header, bal, shape):
    """Figures of the step bench with this sample's trims, run in a folder of its own."""
    folder = setup.folder / "step"
    folder.mkdir(parents=True, exist_ok=True)
    trimmed.unit_probes(setup, folder)
    text = trimmed.bench_deck(ROOT / "benches" / "step.sp", header, setup.netlist, {"bal": bal, "shape": shape})
    run(folder, "step", text, timeout=1200)
    return transient.step(folder)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--step", action="store_true", help="also run the step bench with the trims that the searches chose")
    args = parser.parse_args(argv)
    start = time.monotonic()
    setup = Setup.from_environment()
    header = setup.folder / "cmrr_header.spice"
    header.write_text(header_text(setup.header))
    hints = settle_codes(setup, header)

    # bal from the dc step between codes 6 and 28 with the input pins tied, as the tester sets it
    low, high = BAL_CODES

    def bal_step(bal):
        step = output_at(setup, header, hints, high, bal) - output_at(setup, header, hints, low, bal)
        print(f"bal {bal}: step {step * 1e9:+.2f} nA")
        return step

    bal = sar(bal_step)

    # shape from a common-mode tone at code 16
    codes = dict(UNTRIMMED, code=16, bal=bal)
    title = f"cmrr: shape search with bal {bal}"
    log = run(setup.folder, "cmrr_shape", sample_deck(setup, header, without_shape_legs(hints[16]), codes, shape_control(),
                                                      title))
    shape = replay(valley, tagged(log, "shape_trial"))
    if tagged(log, "shape_code") != [[shape]]:
        raise SimulationError(f"ngspice chose shape {tagged(log, 'shape_code')}, the logged trials give {shape}")

    worst = []
    gains = []
    for code in FINAL_CODES:
        codes = dict(UNTRIMMED, code=code, bal=bal, shape=shape)
        title = f"cmrr: responses at code {code} with bal {bal} and shape {shape}"
        run(setup.folder, f"cmrr_code{code}", sample_deck(setup, header, without_shape_legs(hints[code]), codes,
                                                         final_control(code), title))
        ratio, freq = rejection(setup.folder, code)
        worst.append(ratio)
        print(f"code {code}: worst rejection {ratio:.2f} dB at {freq / 1e3:.4g} kHz")
        gains.append(trimmed_gain(setup.folder, code))
        print(f"code {code}: trimmed gain {gains[-1]:+.3f} dB at {GAIN_FREQ / 1e3:g} kHz")
    for name, chosen in (("bal", bal), ("shape", shape)):
        if chosen in (0, 2**WIDTH - 1):
            print(f"miss: the {name} search ended at end code {chosen}")

    report("rejection_db", min(worst))
    report("trimmed_gain_db", farthest(gains))
    report("bal_code", bal)
    report("shape_code", shape)
    if args.step:
        for name, value in trimmed_step(setup, header, bal, shape).items():
            report(f"step_{name}", value)
    print(f"sample {setup.seed or '-'} took {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        sys.exit(f"cmrr: {error}")
