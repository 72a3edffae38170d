import math
import re
import sys

from onevra import ftrim, ngspice, smallsignal
from onevra.model import generator_power, noise_entries, tagged_rows
from onevra.netlist import HALVES, MACRO, Macro, canonical, core_devices, input_stage, input_units, output_stage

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
CORE_GROUPS = ("terms", "followers", "core_other")
FOLLOWER_NET = re.compile(r"(^|\.)x[pn]_xf\d_")
LARGEST = 8


def core_group(device):
    """Group of a core device by its nets: a follower's own nets (xp_xf1_c, xp.xf2.g and the like),
    the terms as the other npn13G2, and the rest."""
    if any(FOLLOWER_NET.search(canonical(net)) for net in device.nets):
        return "followers"
    return "terms" if device.model == "npn13g2" else "core_other"


class DeviceGroups:
    """The budget's group of every device of the macro, each found by its nets."""

    def __init__(self, macro):
        self.macro = macro
        self.groups = {}
        for half in HALVES:
            self.put(input_units(macro, half), "q_i")
        for half in HALVES:
            self.put([d for d in input_stage(macro, half) if self.groups.get(d.path) != "q_i"], "input")
            self.put(output_stage(macro, half), "output")
        for device in macro.block("bias_dac"):
            self.put([device], DAC_OUTPUTS.get(self.instance(device), "dac_shared"))
        self.put(macro.block("ptat_ref") + macro.block("level_shifter"), "reference")
        for device in core_devices(macro):
            self.put([device], core_group(device))

    def put(self, devices, group):
        for device in devices:
            if self.groups.setdefault(device.path, group) != group:
                raise ngspice.SimulationError(f"{device.path} is in both {self.groups[device.path]} and {group}")

    @staticmethod
    def instance(device):
        return device.path[len(device.block) + 1:].split(".")[0]

    def device(self, name):
        """The macro's device of a noise generator; None for the bench's."""
        device = self.macro.owner(name)
        if device is None and f"{MACRO}." in name:
            raise ngspice.SimulationError(f"garbled generator name {name}")
        return device

    def group_of(self, name):
        device = self.device(name)
        if device is None:
            return "fixture"
        if device.path not in self.groups:
            raise ngspice.SimulationError(f"generator {name} is in no group of the budget")
        return self.groups[device.path]

    def contributor_of(self, name):
        """Cell and instance of a generator with both halves together; the core's devices go by group."""
        group = self.group_of(name)
        if group == "fixture":
            return "bench", "resistors"
        device = self.device(name)
        cell = self.macro.blocks.get(device.block, "onevra")
        if group in CORE_GROUPS:
            return cell, GROUPS[group].lower()
        return cell, self.instance(device)


def power_by(entries, key):
    """Integrated noise power of the generators, added up by key(name)."""
    grouped = {}
    for name, value in entries:
        grouped.setdefault(key(name), []).append((name, value))
    return {label: generator_power(items) for label, items in grouped.items()}


def group_power(entries, groups):
    """Integrated noise power of each group; a group that holds no generator fails."""
    powers = power_by(entries, groups.group_of)
    empty = [key for key in GROUPS if key not in powers]
    if empty:
        raise ngspice.SimulationError(f"no noise generator in {', '.join(empty)}")
    return {key: powers[key] for key in GROUPS}


def band_budget(log, band, groups):
    """Total, generators and group powers of one band's section of the log."""
    total, entries = noise_entries(log, band)
    return total, entries, group_power(entries, groups)


def largest(total, entries, groups):
    """Markdown rows of the instances that add the most noise power, both halves together."""
    powers = power_by(entries, groups.contributor_of)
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
    groups = DeviceGroups(Macro.read(setup.netlist))
    title = "budget: differential output noise at code 1 by device group"
    body = smallsignal.noise_fixture(setup, ftrim.bench_trim(setup)) + "\n" + control()
    log = ngspice.run(setup.folder, "budget", ngspice.deck(title, setup.header, setup.netlist, body))

    (bias,) = tagged_rows(log, "bias", 2)
    bench = tagged_rows(log, "bench_noise", 1)
    bench_end, *ends = tagged_rows(log, "sweep_end", 1)
    if len(bench) != 1:
        raise ngspice.SimulationError(f"{len(bench)} bench_noise lines in the log, not 1")
    check_ends(ends)
    totals, powers, entries = {}, {}, {}
    for band in BANDS:
        totals[band], entries[band], powers[band] = band_budget(log, band, groups)
    first = next(iter(BANDS))
    text = table(totals, powers) + "\n" + largest(totals[first], entries[first], groups)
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
