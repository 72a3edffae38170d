import os
import sys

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
    set_fixed,
    settle,
)

SEARCH_TEMP = 27
SEARCH_VDD = 2.5
TARGET = 1e6
TRIM_CODES = range(16)
CHECK_CODES = (1, 31)
SWEEP = "ac dec 40 1k 10meg"
FLAT_BAND = (1e3, 700e3)
FLAT_REFERENCE = 100e3


def choose(f3db_by_trim, target=TARGET):
    """Trim code whose f3db lies closest to target; a tie goes to the code nearer the untrimmed one."""
    if not f3db_by_trim:
        raise SimulationError("no trim code was measured")
    return min(f3db_by_trim, key=lambda code: (abs(f3db_by_trim[code] - target), abs(code - UNTRIMMED["trim"]), code))


def predicted(f3db_untrimmed, target=TARGET):
    """Trim code that puts f3db nearest target, from f3db at the untrimmed code.

    I_tune is I_8 (18 + code) / 26, and f3db follows I_tune."""
    code = round(26 * target / f3db_untrimmed - 18)
    return min(max(code, TRIM_CODES[0]), TRIM_CODES[-1])


def unconfirmed(found, target=TARGET):
    """Neighbours of the closest code so far that are not yet measured; f3db rises with the code,
    so the closest code is the part's trim once both its neighbours are measured."""
    best = choose(found, target)
    return [code for code in (best - 1, best + 1) if code in TRIM_CODES and code not in found]


def search(sweep, target=TARGET):
    """The ftrim rule's trim code from a few sweeps: the untrimmed code, the code it predicts with its
    neighbours, then neighbours until the closest is confirmed. sweep(codes) returns f3db by code."""
    middle = UNTRIMMED["trim"]
    found = dict(sweep([middle]))
    guess = predicted(found[middle], target)
    batch = [code for code in (guess - 1, guess, guess + 1) if code in TRIM_CODES and code not in found]
    while batch:
        found.update(sweep(batch))
        batch = unconfirmed(found, target)
    return choose(found, target), found


def part_trim(setup, name="trim"):
    """The corner's trim code, found as the ftrim bench finds it, at 27 C and 2.5 V with the corner's models."""
    folder = setup.folder
    header = folder / f"{name}_search_header.spice"
    header.write_text(header_text(setup.header, temp=SEARCH_TEMP, vdd=SEARCH_VDD))
    nodesets = settle(setup, f"{name}_search_settle", header)
    rounds = []

    def sweep(codes):
        rounds.append(codes)
        runs = [(f"{name}_trim{trim}", "trim", trim) for trim in codes]
        title = f"{name}: trim search at {SEARCH_TEMP} C and {SEARCH_VDD} V, code 16, round {len(rounds)}"
        deck_text = sweep_deck(setup, header, nodesets, UNTRIMMED["trim"], 16, runs, title)
        run(folder, f"{name}_search{len(rounds)}", deck_text)
        return {trim: f3db(folder / f"{run_name}.dat") for run_name, _, trim in runs}

    trim, found = search(sweep)
    print(f"trim search in {len(rounds)} rounds: " + ", ".join(f"{code} {found[code] / 1e6:.4f}" for code in sorted(found))
          + f" MHz, trim {trim}")
    return trim


def bench_trim(setup):
    """The trim code that a bench runs at: the part's, searched at this corner, unless the run sets
    one (a sweep of the trim outside the sign-off rows)."""
    given = os.environ.get("SIGNOFF_TRIM")
    if given:
        trim = round(float(given))
        if trim not in TRIM_CODES:
            raise SimulationError(f"trim {given} is outside 0 to 15")
        print(f"trim {trim}, set by the run")
        return trim
    return part_trim(setup)


def response_db(path):
    freq, (response,) = measure.read_wrdata(path, 1, complex_values=True)
    magnitude = np.abs(response)
    if np.any(magnitude <= 0):
        raise SimulationError(f"{path.name}: the response vanishes")
    return freq, 20 * np.log10(magnitude)


def f3db(path):
    return measure.f3db(*response_db(path))


def flatness(path):
    return measure.flatness(*response_db(path), *FLAT_BAND, FLAT_REFERENCE)


def sweep_deck(setup, header, nodesets, trim, code, runs, title):
    """A deck that writes one differential response per (name, pin group, code) entry of runs."""
    lines = [".control", "set num_threads=1"]
    for name, group, value in runs:
        lines += [set_fixed(group, value), SWEEP, "let response = i(voutn) - i(voutp)", f"wrdata {name}.dat response", "destroy all"]
    lines.append(".endc")
    body = "\n".join(
        [
            fixture(dict(UNTRIMMED, code=code, trim=trim)),
            "* unit current into inp and out of inn",
            "iinp 0 inp dc 0 ac 1",
            "iinn inn 0 dc 0 ac 1",
            "",
            nodesets,
            ".option method=gear reltol=1e-4",
            "",
            "\n".join(lines),
        ]
    )
    return deck(title, header, setup.netlist, body)


def main():
    setup = Setup.from_environment()
    folder = setup.folder

    # trim chosen at 27 C and 2.5 V with the corner's models
    search_header = folder / "ftrim_search_header.spice"
    search_header.write_text(header_text(setup.header, temp=SEARCH_TEMP, vdd=SEARCH_VDD))
    nodesets = settle(setup, "ftrim_search_settle", search_header)
    runs = [(f"ftrim_trim{trim}", "trim", trim) for trim in TRIM_CODES]
    title = f"ftrim: trim search at {SEARCH_TEMP} C and {SEARCH_VDD} V, code 16"
    run(folder, "ftrim_search", sweep_deck(setup, search_header, nodesets, UNTRIMMED["trim"], 16, runs, title))
    found = {trim: f3db(folder / f"{name}.dat") for name, _, trim in runs}
    trim = choose(found)
    print("trim search: " + ", ".join(f"{code} {found[code] / 1e6:.4f}" for code in TRIM_CODES) + " MHz")

    # the corner's own temperature and supply, trim held; each code settles on
    # its own, because at slow_cold the .op at code 1 fails from a code 16 start
    corner_header = folder / "ftrim_corner_header.spice"
    corner_header.write_text(header_text(setup.header))
    for code in CHECK_CODES:
        nodesets = settle(setup, f"ftrim_settle_code{code}", corner_header, code=code)
        runs = [(f"ftrim_code{code}", "code", code)]
        title = f"ftrim: f3db at code {code} with trim {trim}"
        run(folder, f"ftrim_code{code}", sweep_deck(setup, corner_header, nodesets, trim, code, runs, title))
        print(f"code {code}:")
        report("f3db_mhz", f3db(folder / f"ftrim_code{code}.dat") / 1e6)
        report("flatness_db", flatness(folder / f"ftrim_code{code}.dat"))
    report("trim_code", trim)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        sys.exit(f"ftrim: {error}")
