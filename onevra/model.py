import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from onevra import measure
from onevra.netlist import HALVES, Macro, core_devices, half_nets, input_stage, output_stage
from onevra.ngspice import (
    PIN_LOADS,
    ROOT,
    UNTRIMMED,
    SimulationError,
    Setup,
    band_sweep,
    deck,
    fixture,
    header_text,
    nodeset_lines,
    read_raw,
    report,
    run,
    settle,
    tagged,
)

MODEL_SOURCE = ROOT / "model" / "onevra.va"
CODES = (1, 31)
NOISE_CODE = 1
RANGE_CODE = 31
SWEEP = "ac dec 40 1k 10meg"
BAND = (1e3, 3e6)
PROBE_FREQS = (0.5e6, 2e6)
PROBE_POINTS = 4
THD_TONE = 100e3
THD_LIMIT = 1.0
SEARCH_STEPS = 16

# state nodes of each half in the extracted core, and the emitter node of each q_i
STATES = {
    "p": ("xdut.xcore.xp_n1", "xdut.xcore.xp_n2", "xdut.v3p"),
    "n": ("xdut.xcore.xn_n1", "xdut.xcore.xn_n2", "xdut.v3n"),
}
EMITTERS = {"p": "xdut.vep", "n": "xdut.ven"}
LOOP_SWEEP = "ac dec 20 100k 10g"


# block simulations

def npn_deck(header, current):
    return f"""npn13G2 unit: ic against vbe near {current:.3g} a
.include {header}
xq c b 0 0 npn13G2 Nx=1 selft=0
vc c 0 0.6
vb b 0 0.7
.control
set num_threads=1
dc vb 0.35 0.95 0.5m
let ic = -i(vc)
wrdata npn.dat ic
.endc
.end
"""


def emission(setup, current):
    """n Vt of a unit npn13G2 at the corner, at the current of one unit of a core term."""
    header = setup.folder / "model_corner_header.spice"
    run(setup.folder, "model_npn", npn_deck(header, current))
    vbe, (ic,) = measure.read_wrdata(setup.folder / "npn.dat", 1)
    keep = (ic > current / 100) & (ic < current * 100)
    return measure.emission_voltage(vbe[keep], ic[keep], current)


REFERENCE_BLOCK = """
* reference with its loads: a unit source at the level of a cap node and an untrimmed
* follower source at the level of a follower collector
vdda vdda 0 dc {vdd} pwl(0 0 2u {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 2u {vddd})
xref vdda vddd 0 t0 t1 t2 t3 vbb vcol vtp vtpc vbn idac ptat_ref
TRIMS
UNIT
vunit unit 0 1.3
FOLLOWER
vtrimmed trimmed 0 1.5
SHAPE

* the other loads of vtp and vbn in the macro
xload al vtp vdda vdda sg13_hv_pmos w=30u l=6u m=29 as=10.2p ad=10.2p ps=60.68u pd=60.68u
xloadc dl vtpc al vdda sg13_hv_pmos w=30u l=1u m=29 as=10.2p ad=10.2p ps=60.68u pd=60.68u
vload dl 0 1.4
xsinks db vbn 0 0 sg13_hv_nmos w=4u l=8u m=20 as=1.24p ad=1.24p ps=8.62u pd=8.62u
vsinks db 0 1.0
cvcol vcol 0 0.2p
cvbb vbb 0 2p
xpd idac idac vdda vdda sg13_hv_pmos w=10u l=2u as=3.1p ad=3.1p ps=20.62u pd=20.62u
"""


def schematic_devices(path, subckt, names, nets, prefix):
    """Device lines of a subcircuit of the schematic, nets renamed and instances prefixed.

    The unit sources live inside the drawn core, whose flat extraction holds no subcircuit to
    instantiate, so the reference's loads are taken from the schematic lines themselves."""
    text = Path(path).read_text()
    body = re.search(rf"^\.subckt\s+{subckt}\b.*?$(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if body is None:
        raise SimulationError(f"no {subckt} in {Path(path).name}")
    lines = {}
    for line in body.group(1).splitlines():
        words = line.split(";")[0].split()
        if words and words[0].lower() in names:
            words = [prefix + words[0]] + [nets.get(word, word) if "=" not in word else word for word in words[1:]]
            lines[words[0]] = " ".join(words)
    if len(lines) != len(names):
        raise SimulationError(f"{subckt} does not hold {', '.join(names)}")
    return "\n".join(lines.values())


def logic_levels(prefix, pins, value):
    lines = []
    for k, pin in enumerate(pins):
        level = "{vddd}" if (value >> k) & 1 else "0"
        lines.append(f"v{prefix}{k} {pin} 0 dc {level} pwl(0 0 2u {level})")
    return "\n".join(lines)


def reference(setup, trim):
    """I_tune from a unit source and I_g of an untrimmed follower source, on the reference at the corner."""
    unit = schematic_devices(ROOT / "spice" / "units.spice", "unit_source", ("xm", "xmc"),
                             {"g": "unit_g", "out": "unit"}, "xunit_")
    follower = schematic_devices(ROOT / "spice" / "core_pair.spice", "follower_trim", ("xmg", "xmgc", "xtrim"),
                                 {"g": "trimmed_g", "c": "trimmed", "vss": "0"}, "xfollower_")
    block = REFERENCE_BLOCK.replace("UNIT", unit).replace("FOLLOWER", follower)
    block = block.replace("TRIMS", logic_levels("trim", ["t0", "t1", "t2", "t3"], trim))
    block = block.replace("SHAPE", logic_levels("shape", [f"s{k}" for k in range(6)], UNTRIMMED["shape"]))
    text = "\n".join([
        "model: reference currents at the corner",
        f".include {setup.folder / 'model_corner_header.spice'}",
        f".include {setup.netlist}",
        block,
        ".control",
        "set num_threads=1",
        "tran 10n 30u 0 10n",
        "meas tran unit avg i(vunit) from=28u to=30u",
        "meas tran trimmed avg i(vtrimmed) from=28u to=30u",
        'echo "currents $&unit $&trimmed"',
        ".endc",
        ".end",
    ])
    log = run(setup.folder, "model_reference", text)
    (currents,) = tagged_rows(log, "currents", 2)
    unit, trimmed = currents
    if unit <= 0 or trimmed <= 0:
        raise SimulationError(f"reference currents {unit:g} and {trimmed:g} a are not positive")
    return unit, trimmed


DAC_BLOCK = """
* reference, level shifters and dac, the outputs held at the level of x
vdda vdda 0 dc {vdd} pwl(0 0 2u {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 2u {vddd})
xblock vdda vddd code0 code1 code2 code3 code4 xp xn dac_block
vxp xp 0 dc 1.65 ac 1
vxn xn 0 1.65
CODES
bsense sense 0 v=i(vxp)-i(vxn)

.subckt dac_block vdda vddd code0 code1 code2 code3 code4 xp xn
xref vdda vddd 0 t0 t1 t2 t3 vbb vcol vtp vtpc vbn idac ptat_ref
TRIMS
xls0 vdda vddd 0 code0 h0 en0b level_shifter
xls1 vdda vddd 0 code1 h1 en1b level_shifter
xls2 vdda vddd 0 code2 h2 en2b level_shifter
xls3 vdda vddd 0 code3 h3 en3b level_shifter
xls4 vdda vddd 0 code4 h4 en4b level_shifter
xdac vdda 0 idac vtp vtpc vbn vcol en0b en1b en2b en3b en4b xp xn bias_dac
xload al vtp vdda vdda sg13_hv_pmos w=30u l=6u m=29 as=10.2p ad=10.2p ps=60.68u pd=60.68u
xloadc dl vtpc al vdda sg13_hv_pmos w=30u l=1u m=29 as=10.2p ad=10.2p ps=60.68u pd=60.68u
vload dl 0 1.4
cvbb vbb 0 2p
.ends
"""


def dac(setup, code):
    """Output current of each half at a code, and the band-average density of their difference."""
    block = DAC_BLOCK.replace("TRIMS", logic_levels("trim", ["t0", "t1", "t2", "t3"], UNTRIMMED["trim"]))
    block = block.replace("CODES", logic_levels("code", [f"code{k}" for k in range(5)], code))
    header = setup.folder / "model_corner_header.spice"
    settle_text = "\n".join([
        f"model: dac at code {code}, start-up",
        f".include {header}",
        f".include {setup.netlist}",
        block,
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "tran 20n 30u 29.9u 20n",
        "write model_dac_settle.raw",
        ".endc",
        ".end",
    ])
    run(setup.folder, f"model_dac_settle_code{code}", settle_text)
    hints = nodeset_lines(read_raw(setup.folder / "model_dac_settle.raw"), prefix="xblock.")
    noise_text = "\n".join([
        f"model: dac at code {code}, outputs and the noise of their difference",
        f".include {header}",
        f".include {setup.netlist}",
        block,
        hints,
        ".control",
        "set num_threads=1",
        "op",
        "let ip = i(vxp)",
        "let in = i(vxn)",
        'echo "outputs $&ip $&in"',
        f"noise v(sense) vxp {band_sweep(*BAND)}",
        "setplot noise2",
        'echo "difference $&onoise_total"',
        ".endc",
        ".end",
    ])
    log = run(setup.folder, f"model_dac_code{code}", noise_text)
    (outputs,) = tagged_rows(log, "outputs", 2)
    (difference,) = tagged_rows(log, "difference", 1)
    return outputs, difference[0] ** 2 / (BAND[1] - BAND[0])


def lift_ratio(netlist):
    """lambda, the lift mirror over the bias mirror of half p in bias_dac."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt\s+bias_dac\b(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if body is None:
        raise SimulationError("no bias_dac in the netlist")
    widths = {}
    for name in ("xbp", "xlp"):
        match = re.search(rf"^{name}\s.*\bw=([\d.]+)u", body.group(1), re.IGNORECASE | re.MULTILINE)
        if match is None:
            raise SimulationError(f"no {name} with a width in bias_dac")
        widths[name] = float(match.group(1))
    return widths["xlp"] / widths["xbp"]


# the transistors

def mirror_devices(netlist):
    """ngspice names of the diode and output fingers of each term mirror of the core, by half and section,
    found by their nets: the gate on the mirror's node m, the diode with m on its channel too and the
    output with the section's state."""
    macro = Macro.read(netlist)
    mirrors = {}
    for half in HALVES:
        core = half_nets(half)["core"]
        for section in (1, 2):
            gate = f"{core}.xm{section}.m"
            diodes = macro.find("sg13_hv_pmos", g=gate, d=gate)
            outputs = macro.find("sg13_hv_pmos", g=gate, d=f"{core}.n{section}")
            if not diodes or len(diodes) != len(outputs):
                raise SimulationError(f"term mirror {section} of half {half}: {len(diodes)} diode and "
                                      f"{len(outputs)} output fingers")
            mirrors[half, section] = tuple([f"@n.{device.path}.nsg13_hv_pmos[ids]" for device in group]
                                           for group in (diodes, outputs))
    return mirrors


def mirror_lines(mirrors):
    """Control lines that echo the gain of every term mirror at the operating point."""
    lines = ["op"]
    names = []
    for (half, section), (diodes, outputs) in mirrors.items():
        name = f"mirror_{half}{section}"
        lines.append(f"let {name} = ({' + '.join(outputs)}) / ({' + '.join(diodes)})")
        names.append(f"$&{name}")
    lines.append(f'echo "mirrors {" ".join(names)}"')
    return lines


def probe_lines():
    nodes = [node for half in "pn" for node in STATES[half]]
    lines = []
    for k, node in enumerate(nodes):
        lines += [f"iprobe{k} 0 {node} dc 0 ac 0", f"cground{k} {node} 0 1e-18"]
    return nodes, "\n".join(lines)


def transistor_ac(setup, header, hints, code):
    """Differential response of the macro, the admittance of each state node, the bandwidth of each
    input loop (the emitter voltage of q_i against the input current) and the term mirrors' gains."""
    nodes, sources = probe_lines()
    mirrors = mirror_devices(setup.netlist)
    control = [
        ".control",
        "set num_threads=1",
        *mirror_lines(mirrors),
        SWEEP,
        "let response = i(voutn) - i(voutp)",
        f"wrdata model_response_code{code}.dat response",
        "destroy all",
        LOOP_SWEEP,
        f"wrdata model_loop_code{code}.dat v({EMITTERS['p']}) v({EMITTERS['n']})",
        "destroy all",
        "alter iinp acmag = 0",
        "alter iinn acmag = 0",
    ]
    # each node with the other two states of its half held at ac ground, so that no loop of the
    # ladder feeds back into it
    for k, node in enumerate(nodes):
        others = [j for j in range(3 * (k // 3), 3 * (k // 3) + 3) if j != k]
        control += [f"alter cground{j} = 1" for j in others]
        control += [
            f"alter iprobe{k} acmag = 1",
            f"ac lin {PROBE_POINTS} {PROBE_FREQS[0]:g} {PROBE_FREQS[1]:g}",
            f"wrdata model_probe{k}_code{code}.dat v({node})",
            "destroy all",
            f"alter iprobe{k} acmag = 0",
        ]
        control += [f"alter cground{j} = 1e-18" for j in others]
    control.append(".endc")
    body = "\n".join([
        fixture(dict(UNTRIMMED, code=code)),
        "iinp 0 inp dc 0 ac 1",
        "iinn inn 0 dc 0 ac 1",
        sources,
        hints,
        ".option method=gear reltol=1e-4",
        "\n".join(control),
    ])
    title = f"model: transistors at code {code}, response and node admittances"
    log = run(setup.folder, f"model_ac_code{code}", deck(title, header, setup.netlist, body))
    (gains,) = tagged_rows(log, "mirrors", len(mirrors))
    mirror_gain = dict(zip(mirrors, gains))
    freq, (response,) = measure.read_wrdata(setup.folder / f"model_response_code{code}.dat", 1, complex_values=True)
    f3db = measure.f3db(freq, 20 * np.log10(np.abs(response)))
    capacitance = {}
    for k, node in enumerate(nodes):
        freqs, (voltage,) = measure.read_wrdata(setup.folder / f"model_probe{k}_code{code}.dat", 1, complex_values=True)
        capacitance[node] = measure.node_capacitance(freqs, 1 / voltage)
    freq, emitters = measure.read_wrdata(setup.folder / f"model_loop_code{code}.dat", 2, complex_values=True)
    loops = {half: measure.f3db(freq, 20 * np.log10(np.abs(emitters[k]))) for k, half in enumerate("pn")}
    return f3db, capacitance, loops, mirror_gain


NOISE_LINE = re.compile(r"^onoise_total(?:_(.+?))?\s*=\s*(\S+)\s*$")


def noise_entries(log, section):
    """Integrated noise entries (generator name, rms value) printed after a section tag of the log."""
    lines = log.splitlines()
    try:
        start = next(k for k, line in enumerate(lines) if line.strip() == f"section {section}")
    except StopIteration:
        raise SimulationError(f"no noise section {section} in the log") from None
    total, entries = None, []
    for line in lines[start + 1:]:
        stripped = line.strip()
        if stripped.startswith("section "):
            break
        match = NOISE_LINE.match(stripped)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise SimulationError(f"garbled noise line: {stripped}") from None
        if not math.isfinite(value) or value < 0:
            raise SimulationError(f"garbled noise line: {stripped}")
        if match.group(1) is None:
            total = value
        else:
            entries.append((match.group(1).lower(), value))
    if total is None or not entries:
        raise SimulationError(f"noise section {section} holds no total or no generators")
    return total, entries


def generator_power(entries, keep=None):
    """Integrated noise power of every generator, or of those that keep(name) accepts.

    ngspice prints each device's own total beside its generators; a name that is another name's
    stem before an underscore is such a total and is left out.
    """
    names = {name for name, _ in entries}
    stems = set()
    for name in names:
        parts = name.split("_")
        stems.update("_".join(parts[:k]) for k in range(1, len(parts)))
    return sum(value**2 for name, value in entries if name not in stems and (keep is None or keep(name)))


def noise_groups(macro):
    """Devices of the macro by noise group, each found by its nets.

    The stages of half p feed the model's densities; the whole list prints the macro's noise by block.
    The reference's lines and the dac's shared mirror are common to both halves and cancel in the
    differential output."""
    groups = {"core": core_devices(macro), "dac": macro.block("bias_dac"), "reference": macro.block("ptat_ref")}
    for half in HALVES:
        groups[f"input_{half}"] = input_stage(macro, half)
    for half in HALVES:
        groups[f"output_{half}"] = output_stage(macro, half)
    taken = {}
    for name, devices in groups.items():
        for device in devices:
            if device.path in taken:
                raise SimulationError(f"{device.path} is in both {taken[device.path]} and {name}")
            taken[device.path] = name
    return groups


def group_power(entries, macro, devices, name):
    """Integrated noise power of the generators of a group of devices; a group with none fails."""
    paths = {device.path for device in devices}
    owned = {generator for generator, _ in entries if (owner := macro.owner(generator)) and owner.path in paths}
    if not owned:
        raise SimulationError(f"no noise generator in {name}")
    return generator_power(entries, owned.__contains__)


def transistor_noise(setup, header, hints):
    """The macro's differential output noise at code 1, and the noise densities of half p for the model.

    With every state node of half p held at ac ground through 1 F, the current in each short is
    that node's own noise; the output current then holds the output stage's."""
    shorts = []
    for k, node in enumerate(STATES["p"], 1):
        shorts += [f"cshort{k} {node} short{k} 1e-18", f"vshort{k} short{k} 0 dc 0", f"bshort{k} sense{k} 0 v=i(vshort{k})"]
    body = "\n".join([
        fixture(dict(UNTRIMMED, code=NOISE_CODE)),
        "iinp 0 inp dc 0 ac 1",
        "bsense sense 0 v=i(voutn)-i(voutp)",
        "bout sense_out 0 v=i(voutp)",
        "\n".join(shorts),
        hints,
        ".option method=gear reltol=1e-4",
    ])
    # the last 1 has ngspice keep every generator's integrated noise
    sweep = f"iinp {band_sweep(*BAND)} 1"
    control = [".control", "set num_threads=1", "echo section macro", f"noise v(sense) {sweep}",
               "setplot noise1", "wrdata model_spectrum_transistors.dat onoise_spectrum", "setplot noise2", "print all"]
    control += [f"alter cshort{k} = 1" for k in (1, 2, 3)]
    plot = 2
    for name, vector in (("state1", "sense1"), ("state2", "sense2"), ("state3", "sense3"), ("output", "sense_out")):
        plot += 2
        control += [f"echo section {name}", f"noise v({vector}) {sweep}", f"setplot noise{plot}", "print all"]
    control.append(".endc")
    body += "\n" + "\n".join(control)
    title = f"model: macro noise at code {NOISE_CODE}, and the node noise of half p"
    log = run(setup.folder, "model_noise", deck(title, header, setup.netlist, body))

    total, entries = noise_entries(log, "macro")
    band = BAND[1] - BAND[0]
    macro = Macro.read(setup.netlist)
    groups = noise_groups(macro)
    blocks = {name: math.sqrt(group_power(entries, macro, devices, name)) for name, devices in groups.items()}
    densities = {}
    for k in (1, 2, 3):
        _, node_entries = noise_entries(log, f"state{k}")
        densities[f"sn{k}"] = group_power(node_entries, macro, groups["core"], "core") / band
        if k == 1:
            input_density = group_power(node_entries, macro, groups["input_p"], "input_p") / band
    _, output_entries = noise_entries(log, "output")
    densities["snout"] = group_power(output_entries, macro, groups["output_p"], "output_p") / band
    return total, blocks, densities, input_density


def tagged_rows(log, tag, width):
    """Rows of `width` numbers that a control script echoed after a tag; none is an error."""
    rows = tagged(log, tag)
    if not rows:
        raise SimulationError(f"no {tag} line in the log")
    if any(len(row) != width for row in rows):
        raise SimulationError(f"a {tag} line does not hold {width} numbers")
    return rows


# the model

def compile_model(folder):
    target = Path(folder) / "onevra.osdi"
    result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise SimulationError(f"openvaf failed on {MODEL_SOURCE.name}:\n{result.stdout}{result.stderr}")
    return target


def model_card(name, parameters):
    values = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
    return f".model {name} onevra_half {values}"


def model_fixture(osdi, halves, bias):
    """Both halves of the model between the bench's norton sources and output loads."""
    return "\n".join([
        ".control",
        f"pre_osdi {osdi}",
        ".endc",
        model_card("half_p", halves["p"]),
        model_card("half_n", halves["n"]),
        "nhalfp inp biasp outp half_p",
        "nhalfn inn biasn outn half_n",
        f"ibiasp 0 biasp dc {bias:.6g}",
        f"ibiasn 0 biasn dc {bias:.6g}",
        *PIN_LOADS,
    ])


def model_ac(folder, osdi, halves, bias, name):
    text = "\n".join([
        f"{name}: model response",
        model_fixture(osdi, halves, bias),
        "iinp 0 inp dc 0 ac 1",
        "iinn inn 0 dc 0 ac 1",
        ".control",
        "set num_threads=1",
        SWEEP,
        "let response = i(voutn) - i(voutp)",
        f"wrdata {name}.dat response",
        ".endc",
        ".end",
    ])
    run(folder, name, text)
    freq, (response,) = measure.read_wrdata(Path(folder) / f"{name}.dat", 1, complex_values=True)
    mag_db = 20 * np.log10(np.abs(response))
    return measure.f3db(freq, mag_db), 10 ** (measure.level_at(freq, mag_db, THD_TONE) / 20) / 2


def model_noise(folder, osdi, halves, bias):
    text = "\n".join([
        "model: differential output noise",
        model_fixture(osdi, halves, bias),
        "iinp 0 inp dc 0 ac 1",
        "bsense sense 0 v=i(voutn)-i(voutp)",
        ".control",
        "set num_threads=1",
        f"noise v(sense) iinp {band_sweep(*BAND)}",
        "setplot noise1",
        "wrdata model_spectrum_model.dat onoise_spectrum",
        "setplot noise2",
        'echo "noise $&onoise_total"',
        ".endc",
        ".end",
    ])
    log = run(folder, "model_noise_model", text)
    ((total,),) = tagged_rows(log, "noise", 1)
    return total


def model_thd(folder, osdi, halves, bias, peak, step):
    periods = 4
    stop = 9 / THD_TONE
    text = "\n".join([
        f"model: {THD_TONE / 1e3:g} khz tone of {peak * 1e6:.4g} ua peak on each pin",
        model_fixture(osdi, halves, bias),
        f"iinp 0 inp sin(0 {peak:.6g} {THD_TONE:g})",
        f"iinn inn 0 sin(0 {peak:.6g} {THD_TONE:g})",
        ".control",
        "set num_threads=1",
        f"tran 10n {stop:g} {stop - (periods + 0.2) / THD_TONE:g} 10n",
        f"wrdata model_thd{step}.dat i(voutp) i(voutn)",
        ".endc",
        ".end",
    ])
    run(folder, f"model_thd{step}", text)
    t, (load_p, load_n) = measure.read_wrdata(Path(folder) / f"model_thd{step}.dat", 2)
    return measure.thd(t, load_n - load_p, THD_TONE, periods=periods)


def bisect_level(figure, low, high, target, steps):
    """The input where a rising figure crosses target, by bisection between low and high."""
    if steps < 1:
        raise measure.MeasureError("at least one step is needed")
    below, above = figure(low), figure(high)
    if not below < target < above:
        raise measure.MeasureError(f"{target:g} is not between {below:g} at {low:g} and {above:g} at {high:g}")
    for _ in range(steps):
        middle = (low + high) / 2
        if figure(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def worst_error(model, transistors):
    """The largest error of the model in %, over the codes that both hold."""
    if not model or set(model) != set(transistors):
        raise measure.MeasureError("model and transistors must hold the same codes")
    errors = {code: 100 * (model[code] / transistors[code] - 1) for code in model}
    code = max(errors, key=lambda key: (abs(errors[key]), key))
    return code, errors[code]


def main():
    setup = Setup.from_environment()
    folder = setup.folder
    corner_header = folder / "model_corner_header.spice"
    corner_header.write_text(header_text(setup.header))
    osdi = compile_model(folder)

    # blocks at the corner
    itune, trimmed = reference(setup, UNTRIMMED["trim"])
    nvt = emission(setup, itune / 16)
    lift = lift_ratio(setup.netlist)
    outputs, dac_density = {}, None
    for code in CODES:
        outputs[code], density = dac(setup, code)
        if code == NOISE_CODE:
            dac_density = density
    unit = {code: sum(outputs[code]) / 2 / code / (1 + lift) for code in CODES}
    report("itune_ua", itune * 1e6)
    report("ig_untrimmed_over_itune", trimmed / itune)
    report("nvt_mv", nvt * 1e3)
    celsius = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if math.isfinite(celsius):
        thermal = measure.BOLTZMANN * (celsius + 273.15) / measure.CHARGE
        print(f"kT/q at {celsius:g} C: {thermal * 1e3:.4f} mV, so n = {nvt / thermal:.4f}")
    report("lambda", lift)
    for code in CODES:
        print(f"code {code}: dac outputs {outputs[code][0] * 1e6:.4f} and {outputs[code][1] * 1e6:.4f} ua")
        report("dac_unit_ua", unit[code] * 1e6)

    # the transistors, each code settled on its own
    transistors, capacitance, loops, mirror_gain = {}, {}, {}, {}
    for code in CODES:
        hints = settle(setup, f"model_settle_code{code}", corner_header, code=code)
        transistors[code], capacitance[code], loops[code], mirror_gain[code] = transistor_ac(
            setup, corner_header, hints, code)
        if code == NOISE_CODE:
            macro_noise, groups, densities, input_density = transistor_noise(setup, corner_header, hints)

    # the input loop as one pole, q / (n vt cx), taken at code 1, where the transconductance of
    # q_i sets it as it does near the trough of a large tone
    cx = {half: outputs[1][k] / (nvt * 2 * math.pi * loops[1][half]) for k, half in enumerate("pn")}
    for half in "pn":
        report("cx_pf", cx[half] * 1e12)

    # parameters of each half, one set a code; the bias pin takes 4 ua times the code
    bias_dc = {code: unit[code] * code for code in CODES}
    halves = {}
    for code in CODES:
        halves[code] = {}
        for half in "pn":
            states = [capacitance[code][node] for node in STATES[half]]
            halves[code][half] = {
                "c1": states[0], "c2": states[1], "c3": states[2], "cx": cx[half],
                "m1": mirror_gain[code][half, 1], "m2": mirror_gain[code][half, 2],
                "nvt": nvt, "itune": itune, "k": trimmed / itune, "gout": 2 * trimmed / itune, "lambda": lift,
            }
            print(f"code {code}, half {half}: c1 {states[0] * 1e12:.3f}, c2 {states[1] * 1e12:.3f}, "
                  f"c3 {states[2] * 1e12:.3f} pf, input loop {loops[code][half] / 1e6:.1f} mhz, "
                  f"term mirrors {mirror_gain[code][half, 1]:.4f} and {mirror_gain[code][half, 2]:.4f}")

    # noise densities: states and output from the core and output stage, input from the dac's
    # difference and from the input stage, referred from the short at node 1 to the x current
    state_one = (1 + lift) * bias_dc[NOISE_CODE] / 2
    referred = input_density * (state_one / itune) ** 2
    densities["snin"] = dac_density / 2 + referred
    for half in "pn":
        halves[NOISE_CODE][half].update(densities)
    for key in ("sn1", "sn2", "sn3", "snin", "snout"):
        print(f"{key}: {math.sqrt(densities[key]) * 1e12:.4f} pa/rthz")

    # the model against the transistors
    model = {}
    for code in CODES:
        model[code], _ = model_ac(folder, osdi, halves[code], bias_dc[code], f"model_ac_code{code}")
        print(f"code {code}:")
        report("f3db_mhz", transistors[code] / 1e6)
        report("model_f3db_mhz", model[code] / 1e6)
        report("f3db_error_pct", abs(100 * (model[code] / transistors[code] - 1)))
    code, error = worst_error(model, transistors)
    print(f"largest f3db error {error:+.2f}% at code {code}")

    noise = model_noise(folder, osdi, halves[NOISE_CODE], bias_dc[NOISE_CODE])
    print("macro noise by block (transistors, code 1): " + ", ".join(f"{k} {v * 1e9:.2f}" for k, v in groups.items()) + " na")
    report("noise_macro_na", macro_noise * 1e9)
    report("noise_model_na", noise * 1e9)
    report("noise_error_db", abs(20 * math.log10(noise / macro_noise)))

    # input range: 0 db s/n at code 1 from the model's noise, to 1% thd at code 31
    _, gain_low = model_ac(folder, osdi, halves[NOISE_CODE], bias_dc[NOISE_CODE], "model_gain_code1")
    x_dc = (1 + lift) * bias_dc[RANGE_CODE]
    steps = iter(range(SEARCH_STEPS + 2))
    peak = bisect_level(
        lambda level: model_thd(folder, osdi, halves[RANGE_CODE], bias_dc[RANGE_CODE], level, next(steps)),
        0.5 * x_dc, 1.5 * x_dc, THD_LIMIT, SEARCH_STEPS)
    report("thd_peak_ua", peak * 1e6)
    report("thd_peak_over_x", peak / x_dc)
    report("input_range_db", 20 * math.log10(math.sqrt(2) * peak * gain_low / noise))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        sys.exit(f"model: {error}")
