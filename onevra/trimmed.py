import argparse
import re
from pathlib import Path

from onevra import ftrim, measure, netlist, post, transient
from onevra.ngspice import ROOT, SimulationError, Setup, bench_lines, deck, parameters, report, run

FIGURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*$", re.IGNORECASE)


def bench_deck(path, header, cells, values):
    """A bench deck on a header and cells, with parameters set from outside (the trim and the like).

    The header's parameters (vdd, vddd and a row's own) stand as the header gives them, as they do when
    signoff runs a deck, so the deck's own definitions of those names are taken out."""
    given = set(parameters(Path(header).read_text()))
    values = {name: value for name, value in values.items() if name not in given}
    lines = bench_lines(path, given | set(values), title=True)
    lines += [f".param {name}={value}" for name, value in values.items()]
    title = Path(path).read_text().splitlines()[0]
    settings = ", ".join(f"{name} {value}" for name, value in values.items())
    return deck(f"{title}, {settings}" if settings else title, header, cells, "\n".join(lines))


def figures(log):
    """The figures that a deck printed as name = number."""
    return [(match.group(1), float(match.group(2))) for match in map(FIGURE.match, log.splitlines()) if match]


def unit_probes(setup, folder):
    """Files that the step and fall decks include to save and add up the unit currents of q_i and of the
    output follower, found by their nets."""
    saves, sums = netlist.transient_currents(setup.netlist)
    (folder / "unit_saves.inc").write_text(saves)
    (folder / "unit_sums.inc").write_text(sums)


def npn_probes(setup, folder):
    """The file that the start-up deck includes to keep vdda and the collector and emitter of every
    npn13G2, found by model in the netlist."""
    (folder / "npn_saves.inc").write_text(netlist.npn_voltages(setup.netlist) + "\n")


# the start-up cases: vdda ramps of 1 and 100 us, codes 1 and 31, vddd before and after vdda
START_CASES = [{"ramp": ramp, "code": code, "vddd_first": first} for ramp in ("1u", "100u") for code in (1, 31) for first in (1, 0)]

BENCHES = {
    "step": ("step.sp", lambda folder, cells: transient.step(folder), unit_probes, [{}]),
    "fall": ("fall.sp", lambda folder, cells: transient.fall(folder), unit_probes, [{}]),
    "fullscale": ("fullscale.sp", post.fullscale, None, [{}]),
    "im3": ("im3.sp", lambda folder, cells: transient.im3(folder), None, [{}]),
    "macro_startup": ("macro_startup.sp", lambda folder, cells: post.startup_vce(folder, cells), npn_probes, START_CASES),
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args()
    deck_name, reader, prepare, cases = BENCHES[args.bench]
    try:
        setup = Setup.from_environment()
        trim = ftrim.bench_trim(setup)
        if prepare:
            prepare(setup, setup.folder)

        # one search serves every case of the bench
        for number, case in enumerate(cases, 1):
            if case:
                print("case " + ", ".join(f"{name} {value}" for name, value in case.items()))
            text = bench_deck(ROOT / "benches" / deck_name, setup.header, setup.netlist, {"trim": trim, **case})
            log = run(setup.folder, args.bench if len(cases) == 1 else f"{args.bench}{number}", text, timeout=1800)
            for name, value in figures(log):
                report(name, value)
            for name, value in ((reader(setup.folder, setup.netlist) if reader else None) or {}).items():
                report(name, value)
        report("trim_code", trim)
    except (SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"{args.bench}: {error}")


if __name__ == "__main__":
    main()
