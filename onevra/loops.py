import argparse
import math
import re
from pathlib import Path

import numpy as np

from onevra import ftrim, measure, ngspice
from onevra.smallsignal import hints, trimmed

# each loop is broken at the base of its feedback npn, the one point every path of the loop crosses
BREAKS = {
    "log_input": r"^(xqf\s+\S+\s+)(nf)(\s)",
    "follower": r"^(xqfb\d*\s+\S+\s+)(nf)(\s)",
    "follower_trim": r"^(xqfb\d*\s+\S+\s+)(nf)(\s)",
    "log_output": r"^(xqfb\s+\S+\s+)(nf)(\s)",
    "bias_dac": r"^(xqf\s+\S+\s+)(nf)(\s)",
}

# the drawn core's extracted netlist is flat: its follower sinks are npn13g2 lines whose base is
# x[pn]_xf[123]_nf, and the probe of each goes in beside them
FLAT_CORE = "core_pair"
FLAT_BREAK = r"^(\S+\s+\S+\s+)(x[pn]_xf[123]_nf)(\s+\S+\s+\S+\s+npn13g2\b)"

# instances of half p; half n is the same circuit
LOOPS = {
    "input": "xdut.xinp",
    "follower_1": "xdut.xcore.xp.xf1",
    "follower_2": "xdut.xcore.xp.xf2",
    "follower_3": "xdut.xcore.xp.xf3",
    "output": "xdut.xoutp",
    "dac": "xdut.xdac",
}


def probe(path, flat):
    """Names of a loop's probe: voltage source, current source, driver node and load node."""
    if flat and path.startswith("xdut.xcore."):
        inner = path[len("xdut.xcore."):].replace(".", "_")
        return (f"xdut.xcore.vloop_{inner}", f"xdut.xcore.iloop_{inner}",
                f"xdut.xcore.{inner}_nf", f"xdut.xcore.{inner}_nf_loop")
    return f"{path}.vloop", f"{path}.iloop", f"{path}.nf", f"{path}.nf_loop"


def probed(netlist):
    """The cells with a Tian probe at every loop break: 0 V and 0 A, so the operating point is the same.

    Returns the netlist and whether the core is the flat extracted one."""
    text = Path(netlist).read_text()
    out, subckt, done, flat_nodes = [], None, set(), []
    for line in text.splitlines():
        match = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if match:
            subckt = match.group(1).lower()
        elif re.match(r"\s*\.ends", line, re.IGNORECASE):
            if subckt == FLAT_CORE:
                for node in flat_nodes:
                    inner = node[:-len("_nf")]
                    out.append(f"vloop_{inner} {node}_loop {node} dc 0 ac 0")
                    out.append(f"iloop_{inner} 0 {node}_loop dc 0 ac 0")
            subckt = None
        pattern = BREAKS.get(subckt)
        if pattern and re.match(pattern, line, re.IGNORECASE):
            out.append(re.sub(pattern, r"\1nf_loop\3", line, count=1, flags=re.IGNORECASE))
            if subckt not in done:
                out.append("vloop nf_loop nf dc 0 ac 0")
                out.append("iloop 0 nf_loop dc 0 ac 0")
            done.add(subckt)
            continue
        if subckt == FLAT_CORE:
            match = re.match(FLAT_BREAK, line, re.IGNORECASE)
            if match:
                node = match.group(2).lower()
                if node not in flat_nodes:
                    flat_nodes.append(node)
                out.append(re.sub(FLAT_BREAK, r"\1\2_loop\3", line, count=1, flags=re.IGNORECASE))
                continue
        out.append(line)
    flat = len(flat_nodes) == 6
    if flat:
        done |= {"follower", "follower_trim"}
    elif flat_nodes:
        raise ngspice.SimulationError(f"the flat core has loop breaks at {', '.join(flat_nodes)} only")
    missing = set(BREAKS) - done
    if missing:
        raise ngspice.SimulationError(f"no loop break found in {', '.join(sorted(missing))}")
    return "\n".join(out) + "\n", flat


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


def deck_body(setup, code, trim, start, flat):
    steps = []
    for name, path in LOOPS.items():
        vsrc, isrc, node, node_loop = probe(path, flat)
        source, sink = f"@v.{vsrc}[acmag]", f"@i.{isrc}[acmag]"
        for run, (vmag, imag) in (("v", (1, 0)), ("i", (0, 1))):
            steps += [
                f"alter {source} = {vmag}",
                f"alter {sink} = {imag}",
                "ac dec 50 1k 10g",
                f"wrdata {name}_{run}_{code}.dat v({node}) v({node_loop}) i(v.{vsrc})",
            ]
        steps += [f"alter {source} = 0", f"alter {sink} = 0"]
    return ngspice.fixture(trimmed(code, trim)) + start + "\n.control\nop\n" + "\n".join(steps) + "\n.endc\n"


def run(setup):
    netlist = setup.folder / "probed.spice"
    text, flat = probed(setup.netlist)
    netlist.write_text(text)
    trim = ftrim.bench_trim(setup)
    worst = None
    for code in (1, 31):
        start = hints(setup, f"loops_settle_{code}", code, trim)

        # the probe nodes need hints of their own, else the .op at fast_hot fails
        start += "".join(f".nodeset v({node}_loop)={value}\n" for node, value in
                         re.findall(r"^\.nodeset v\((xdut\.(?:xin[pn]\.|xout[pn]\.|xcore\.x[pn]\.xf[123]\.|xcore\.x[pn]_xf[123]_|xdac\.)nf)\)=(\S+)$",
                                    start, re.MULTILINE))
        text = ngspice.deck(f"loops: tian probes at code {code}", setup.header, netlist, deck_body(setup, code, trim, start, flat))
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
