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
