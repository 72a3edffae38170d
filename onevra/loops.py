import argparse
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from onevra import ftrim, measure, ngspice
from onevra.netlist import HALVES, Macro, loop_breaks
from onevra.smallsignal import hints, trimmed

LOOPS = ("input", "follower_1", "follower_2", "follower_3", "output", "dac")


@dataclass(frozen=True)
class Probe:
    """A Tian probe: ngspice paths of its sources, the driver node at the break and the load node beyond it."""
    vsource: str
    isource: str
    driver: str
    load: str


def probe_of(macro, devices, loop):
    """The probe of a loop at the base of its break devices, and the cell line of each device."""
    bases = {device.net("b") for device in devices}
    parents = {device.parent for device in devices}
    cells = {device.cell for device in devices}
    if len(bases) != 1 or len(parents) != 1 or len(cells) != 1:
        raise ngspice.SimulationError(f"loop {loop}: the break devices do not share one base in one cell")
    cell = macro.cells[cells.pop()][0]
    local = {cell.cards[device.index].words[2] for device in devices}
    if len(local) != 1:
        raise ngspice.SimulationError(f"loop {loop}: the break devices name their base apart in {cell.name}")
    net, parent = local.pop(), parents.pop()
    probe = Probe(f"{parent}.vloop_{net}", f"{parent}.iloop_{net}", bases.pop(), f"{parent}.{net}_loop")
    return probe, {(cell.name, device.index): net for device in devices}


def probed(netlist):
    """The cells with a Tian probe at the base of every loop's break device, and the probes of both halves.

    The probe goes into the subcircuit that holds the device, at 0 V and 0 A, so the operating point
    is the same; a schematic cell shared by both halves carries one probe for both."""
    netlist = Path(netlist)
    macro = Macro.read(netlist)
    probes, edits = {}, {}
    for half in HALVES:
        probes[half] = {}
        for loop, devices in loop_breaks(macro, half).items():
            probes[half][loop], lines = probe_of(macro, devices, loop)
            edits.update(lines)

    lines = netlist.read_text().splitlines()
    replaced, dropped, inserted = {}, set(), {}
    for (name, index), net in sorted(edits.items()):
        for cell in macro.cells[name]:
            if cell.source.resolve() != netlist.resolve():
                raise ngspice.SimulationError(f"loop break in {name}, which is not in {netlist.name}")
            card = cell.cards[index]
            words = list(card.words)
            words[2] = f"{net}_loop"
            replaced[card.start] = " ".join(words)
            dropped.update(range(card.start + 1, card.end + 1))
            probe = [f"vloop_{net} {net}_loop {net} dc 0 ac 0", f"iloop_{net} 0 {net}_loop dc 0 ac 0"]
            if probe[0] not in inserted.get(cell.ends, []):
                inserted.setdefault(cell.ends, []).extend(probe)
    out = []
    for number, line in enumerate(lines):
        out += inserted.get(number, [])
        if number in dropped:
            continue
        out.append(replaced.get(number, line))
    return "\n".join(out) + "\n", probes


def loop_gain(voltage_run, current_run):
    """Tian's loop gain from the voltage and the current injection at one break.

    Each run holds v(driver), v(load) and i(vloop), the current from the load side to the driver side.
    """
    driver, load, _ = voltage_run
    _, _, current = current_run
    forward = -driver / load
    backward = current / (1 - current)
    return (forward * backward - 1) / (forward + backward + 2)


def phase_margin(freq, gain):
    """Phase margin in degrees at the first unity crossing; 180 where the loop gain never reaches 1."""
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(magnitude)) or len(freq) < 2:
        raise measure.MeasureError("loop gain record is garbled")
    if magnitude[0] < 1:
        return 180.0, float("nan")
    below = np.nonzero(magnitude < 1)[0]
    if not below.size:
        raise measure.MeasureError("loop gain never falls below 1 in the sweep")
    k = below[0]

    # the filter's own poles put a sharp doublet in the input loop below its crossing, which fools a
    # phase unwrapped from dc; the phase is taken near the crossing alone, as a lag of 0 to 360 degrees
    pair = np.unwrap(np.angle(gain[k - 1:k + 1]))
    fraction = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossing = pair[0] + fraction * (pair[1] - pair[0])
    crossing = -((-crossing) % (2 * math.pi))
    unity = math.exp(math.log(freq[k - 1]) + fraction * (math.log(freq[k]) - math.log(freq[k - 1])))
    return 180.0 + math.degrees(crossing), unity


def deck_body(code, trim, start, probes):
    steps = []
    for name in LOOPS:
        probe = probes[name]
        source, sink = f"@v.{probe.vsource}[acmag]", f"@i.{probe.isource}[acmag]"
        for run, (vmag, imag) in (("v", (1, 0)), ("i", (0, 1))):
            steps += [
                f"alter {source} = {vmag}",
                f"alter {sink} = {imag}",
                "ac dec 50 1k 10g",
                f"wrdata {name}_{run}_{code}.dat v({probe.driver}) v({probe.load}) i(v.{probe.vsource})",
            ]
        steps += [f"alter {source} = 0", f"alter {sink} = 0"]
    return ngspice.fixture(trimmed(code, trim)) + start + "\n.control\nop\n" + "\n".join(steps) + "\n.endc\n"


def load_hints(start, probes):
    """Hints for the load node of every probe, at its driver's level; without them the .op at fast_hot fails."""
    levels = dict(re.findall(r"^\.nodeset v\((\S+)\)=(\S+)$", start, re.MULTILINE))
    lines = {}
    for half in probes.values():
        for probe in half.values():
            if probe.driver not in levels:
                raise ngspice.SimulationError(f"no hint for the loop break at {probe.driver}")
            lines[probe.load] = f".nodeset v({probe.load})={levels[probe.driver]}\n"
    return "".join(lines.values())


def run(setup):
    netlist = setup.folder / "probed.spice"
    text, probes = probed(setup.netlist)
    netlist.write_text(text)
    trim = ftrim.bench_trim(setup)
    worst = None
    for code in (1, 31):
        start = hints(setup, f"loops_settle_{code}", code, trim)
        start += load_hints(start, probes)
        text = ngspice.deck(f"loops: tian probes at code {code}", setup.header, netlist, deck_body(code, trim, start, probes["p"]))
        ngspice.run(setup.folder, f"loops_{code}", text)
        for name in LOOPS:
            records = []
            for kind in ("v", "i"):
                freq, values = measure.read_wrdata(setup.folder / f"{name}_{kind}_{code}.dat", 3, complex_values=True)
                records.append(values)
            gain = loop_gain(*records)
            margin, unity = phase_margin(freq, gain)
            print(f"{name} at code {code}: dc loop gain {20 * math.log10(abs(gain[0])):.1f} db")
            ngspice.report("phase_margin_deg", margin)

            # a loop whose gain never reaches 1 has no crossing to print
            if math.isfinite(unity):
                ngspice.report("crossing_mhz", unity / 1e6)
            else:
                print("crossing_mhz: none, loop gain below 1 at dc")
            if worst is None or margin < worst[0]:
                worst = (margin, name, code)
    print(f"least phase margin: {worst[1]} at code {worst[2]}")
    ngspice.report("trim_code", trim)


def main():
    argparse.ArgumentParser().parse_args()
    try:
        run(ngspice.Setup.from_environment())
    except (ngspice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"loops: {error}")


if __name__ == "__main__":
    main()
