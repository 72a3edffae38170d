import math
import re
import sys
from pathlib import Path

from onevra import ftrim, ngspice, smallsignal
from onevra.model import generator_power, noise_entries, tagged_rows

LOW = 1e3
STEP = 1e3
BANDS = {"3mhz": 3e6, "2mhz": 2e6}

GROUPS = {
    "q_i": "Q_i of both halves",
    "input": "log_input, other devices",
    "dac_bias": "DAC bias outputs (xbp, xbn)",
    "dac_lift": "DAC lift outputs (xlp, xln)",
    "dac_shared": "DAC shared devices",
    "reference": "Reference and level shifters",
    "terms": "Core terms",
    "followers": "Core followers, sinks and unit sources",
    "core_other": "Core, other devices",
    "output": "Output stage (log_output)",
    "fixture": "Bench source, load and pin resistors",
}

DAC_OUTPUTS = {"xbp": "dac_bias", "xbn": "dac_bias", "xlp": "dac_lift", "xln": "dac_lift"}
FOLLOWER_NET = re.compile(r"x[pn]_xf\d_")
GENERATOR = re.compile(r"^[a-z]\.xdut\.(.+)$")
CELLS = {"xinp": "log_input", "xinn": "log_input", "xdac": "bias_dac", "xref": "ptat_ref",
         "xoutp": "log_output", "xoutn": "log_output"}
LARGEST = 8


def core_groups(netlist):
    """Group of each device of a flat core_pair, by its nets.

    The extracted core numbers its devices, so a follower's are those on a net of its own
    (xp_xf1_c, xp_xf2_g and the like), the terms are the other npn13G2 and the rest is other."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt\s+core_pair\b(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if body is None:
        raise ngspice.SimulationError("no core_pair in the netlist")
    groups = {}
    for line in body.group(1).splitlines():
        words = [word.lower() for word in re.split(r"[;$]", line)[0].split() if "=" not in word]
        if len(words) < 3 or not words[0].startswith("x"):
            continue
        nets, model = words[1:-1], words[-1]
        if any(FOLLOWER_NET.match(net) for net in nets):
            groups[words[0]] = "followers"
        elif model == "npn13g2":
            groups[words[0]] = "terms"
        else:
            groups[words[0]] = "core_other"
    return groups


def core_group(path, core):
    """Group of a core_pair device from its path below xcore: by its nets when flat, by the schematic's names when not."""
    if len(path) > 2 and path[0] in ("xp", "xn"):
        if path[1].startswith("xt"):
            return "terms"
        if path[1].startswith("xf"):
            return "followers"
        return "core_other"
    if path[0] in core:
        return core[path[0]]
    raise ngspice.SimulationError(f"core device {path[0]} is not in the netlist's core_pair")


def device_path(name):
    """Block and path below it of a noise generator of the macro, as ngspice names it; None for the bench's."""
    match = GENERATOR.match(name)
    if match is None:
        if "xdut." in name:
            raise ngspice.SimulationError(f"garbled generator name {name}")
        return None
    block, *path = match.group(1).split(".")
    if len(path) < 2:
        raise ngspice.SimulationError(f"garbled generator name {name}")
    return block, path


def group_of(name, core):
    """Group of a noise generator, from its device path."""
    found = device_path(name)
    if found is None:
        return "fixture"
    block, path = found
    if block in ("xinp", "xinn"):
        return "q_i" if path[0] == "xqi" else "input"
    if block == "xdac":
        return DAC_OUTPUTS.get(path[0], "dac_shared")
    if block == "xref" or block.startswith("xls"):
        return "reference"
    if block == "xcore":
        return core_group(path, core)
    if block in ("xoutp", "xoutn"):
        return "output"
    raise ngspice.SimulationError(f"generator {name} is in no block of the macro")


def contributor_of(name, core):
    """Cell and instance of a generator with both halves together; the flat core's devices go by group."""
    group = group_of(name, core)
    if group == "fixture":
        return "bench", "resistors"
    block, path = device_path(name)
    if block == "xcore":
        return "core_pair", GROUPS[group].lower()
    return CELLS.get(block, "level_shifter"), path[0]


def power_by(entries, key):
    """Integrated noise power of the generators, added up by key(name)."""
    grouped = {}
    for name, value in entries:
        grouped.setdefault(key(name), []).append((name, value))
    return {label: generator_power(items, "") for label, items in grouped.items()}


def group_power(entries, core):
    """Integrated noise power of each group; a group that holds no generator fails."""
    powers = power_by(entries, lambda name: group_of(name, core))
    empty = [key for key in GROUPS if key not in powers]
    if empty:
        raise ngspice.SimulationError(f"no noise generator in {', '.join(empty)}")
    return {key: powers[key] for key in GROUPS}


def band_budget(log, band, core):
    """Total, generators and group powers of one band's section of the log."""
    total, entries = noise_entries(log, band)
    return total, entries, group_power(entries, core)


def largest(total, entries, core):
    """Markdown rows of the instances that add the most noise power, both halves together."""
    powers = power_by(entries, lambda name: contributor_of(name, core))
    lines = ["| Cell | Instance | nA rms | Share |", "|---|---|---:|---:|"]
    for (cell, instance), power in sorted(powers.items(), key=lambda item: -item[1])[:LARGEST]:
        lines.append(f"| {cell} | {instance} | {math.sqrt(power) * 1e9:.3f} | {100 * power / total**2:.2f}% |")
    return "\n".join(lines) + "\n"


def table(totals, powers):
    """Markdown rows of the budget, each band's rms and share, with what the groups leave of the total."""
    bands = list(totals)
    head = "| Group |" + "".join(f" 1 kHz to {BANDS[band] / 1e6:g} MHz (nA rms) | Share |" for band in bands)
    lines = [head, "|---|" + "---:|---:|" * len(bands)]

    def cells(values):
        return "".join(f" {rms * 1e9:.3f} | {100 * share:.2f}% |" for rms, share in values)

    def signed_root(power):
        return math.copysign(math.sqrt(abs(power)), power)

    for key, label in GROUPS.items():
        row = [(math.sqrt(powers[band][key]), powers[band][key] / totals[band] ** 2) for band in bands]
        lines.append(f"| {label} |" + cells(row))
    rest = [totals[band] ** 2 - sum(powers[band].values()) for band in bands]
    lines.append("| Rest (total less the groups) |" + cells(
        [(signed_root(power), power / totals[band] ** 2) for power, band in zip(rest, bands)]))
    lines.append("| Total |" + cells([(totals[band], 1.0) for band in bands]))
    return "\n".join(lines) + "\n"


def check_ends(rows):
    """Each band's sweep must end exactly at the band's top, or its label would be wrong."""
    if len(rows) != len(BANDS):
        raise ngspice.SimulationError(f"{len(rows)} band sweeps in the log, not {len(BANDS)}")
    for (end,), (band, top) in zip(rows, BANDS.items()):
        if abs(end / top - 1) > 1e-5:
            raise ngspice.SimulationError(f"the {band} sweep ends at {end:g} hz")


def control():
    lines = [
        ".control",
        "op",
        "let bias_p = -i(voutp)",
        "let bias_n = -i(voutn)",
        'echo "bias $&bias_p $&bias_n"',
    ]

    # the trailing 1 keeps every generator
    sweeps = [(smallsignal.NOISE_SWEEP, None)]
    for band, top in BANDS.items():
        sweeps.append((f"noise v(sense) iinp {ngspice.band_sweep(LOW, top, STEP)} 1", band))
    for number, (sweep, band) in enumerate(sweeps):
        lines += [
            sweep,
            f"setplot noise{2 * number + 1}",
            "let top = frequency[length(frequency) - 1]",
            'echo "sweep_end $&top"',
            f"setplot noise{2 * number + 2}",
        ]
        lines += ['echo "bench_noise $&onoise_total"'] if band is None else [f"echo section {band}", "print all"]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def main():
    setup = ngspice.Setup.from_environment()
    core = core_groups(setup.netlist)
    title = "budget: differential output noise at code 1 by device group"
    body = smallsignal.noise_fixture(setup, ftrim.part_trim(setup)) + "\n" + control()
    log = ngspice.run(setup.folder, "budget", ngspice.deck(title, setup.header, setup.netlist, body))

    (bias,) = tagged_rows(log, "bias", 2)
    bench = tagged_rows(log, "bench_noise", 1)
    bench_end, *ends = tagged_rows(log, "sweep_end", 1)
    if len(bench) != 1:
        raise ngspice.SimulationError(f"{len(bench)} bench_noise lines in the log, not 1")
    check_ends(ends)
    totals, powers, entries = {}, {}, {}
    for band in BANDS:
        totals[band], entries[band], powers[band] = band_budget(log, band, core)
    first = next(iter(BANDS))
    text = table(totals, powers) + "\n" + largest(totals[first], entries[first], core)
    text += (f"\nThe noise bench's own sweep ends at {bench_end[0] / 1e6:.4g} MHz "
             f"and reads {bench[0][0] * 1e9:.3f} nA.\n")
    (setup.folder / "budget.md").write_text(text)

    print(f"code 1, bias {bias[0] * 1e6:.3f} and {bias[1] * 1e6:.3f} ua")
    print(text)
    ngspice.report("bias_p_ua", bias[0] * 1e6)
    ngspice.report("bias_n_ua", bias[1] * 1e6)
    for band in BANDS:
        ngspice.report(f"out_noise_{band}_na", totals[band] * 1e9)
    ngspice.report("bench_sweep_end_mhz", bench_end[0] / 1e6)
    ngspice.report("bench_sweep_noise_na", bench[0][0] * 1e9)


if __name__ == "__main__":
    try:
        main()
    except ngspice.SimulationError as error:
        sys.exit(f"budget: {error}")
