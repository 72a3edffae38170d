import re
from dataclasses import dataclass
from pathlib import Path

from onevra.ngspice import PINS, ROOT, SimulationError

TOP = ROOT / "spice" / "onevra.spice"
MACRO = "xdut"
GROUND = "0"

# the macro as the benches instantiate it (benches/macro.inc)
MACRO_NETS = ["vdda", "vddd", GROUND, "inp", "inn", "outp", "outn", *PINS]
SUPPLIES = {"vdda", "vddd", GROUND}

# the blocks whose lines every other block shares: the reference's bias lines and the logic levels
SHARED_CELLS = ("ptat_ref", "level_shifter")

TERMINALS = {
    "npn13g2": ("c", "b", "e", "s"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "rppd": ("p", "n", "b"),
    "cap_cmim": ("p", "n"),
}
CHANNEL = ("d", "s")

# nodes of each primitive element by its letter; e and g with a value or poly form take two
NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2, "d": 2, "e": 4, "g": 4, "m": 4, "k": 0}
DOT_CARDS = (".param", ".model", ".option", ".options", ".global", ".func", ".end", ".temp")

HALVES = "pn"


def canonical(net):
    """One spelling of a net for the schematic and the extraction of a block.

    Magic flattens a block and joins the path below it with underscores, so the schematic's
    xdut.xcore.xp.xf1.c is xdut.xcore.xp_xf1_c once the core is drawn. Both read the same here."""
    parts = net.lower().split(".")
    if len(parts) <= 3:
        return net.lower()
    return ".".join(parts[:2] + ["_".join(parts[2:])])


@dataclass(frozen=True)
class Card:
    start: int
    end: int
    words: tuple
    text: str


@dataclass
class Cell:
    name: str
    ports: tuple
    cards: list
    source: Path
    ends: int


def strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    return re.split(r";|(?:^|\s)\$", line, maxsplit=1)[0]


def cards(text, source="netlist"):
    """Cards of a spice text with their first and last lines, continuations joined and comments dropped."""
    found = []
    for number, raw in enumerate(text.splitlines()):
        line = strip_comment(raw).strip()
        if not line:
            continue
        if line.startswith("+"):
            if not found:
                raise SimulationError(f"{source}:{number + 1}: continuation with no card")
            start, _, body = found[-1]
            found[-1] = (start, number, body + " " + line[1:])
            continue
        found.append((number, number, line))
    return [Card(start, end, tuple(re.sub(r"\s*=\s*", "=", body.lower()).split()), body) for start, end, body in found]


def parse(path, cells=None):
    """Subcircuits of a spice file and the files it includes, by lower-case name.

    A name defined twice must be defined alike, since the cell list repeats shared units."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such file")
    cells = {} if cells is None else cells
    current = None
    for card in cards(path.read_text(), path.name):
        word = card.words[0]
        where = f"{path.name}:{card.start + 1}"
        if word == ".subckt":
            if current is not None:
                raise SimulationError(f"{where}: .subckt inside {current.name}")
            if len(card.words) < 2:
                raise SimulationError(f"{where}: .subckt with no name")
            ports = tuple(w for w in card.words[2:] if "=" not in w and w != "params:")
            current = Cell(card.words[1], ports, [], path, -1)
        elif word == ".ends":
            if current is None:
                raise SimulationError(f"{where}: .ends with no .subckt")
            current.ends = card.start
            earlier = cells.setdefault(current.name, [])
            if earlier and [c.words for c in earlier[0].cards] != [c.words for c in current.cards]:
                raise SimulationError(f"{where}: {current.name} is defined twice, not alike")
            earlier.append(current)
            current = None
        elif word in (".include", ".inc"):
            if len(card.words) != 2:
                raise SimulationError(f"{where}: garbled .include")
            parse(path.parent / card.text.split()[1].strip("\"'"), cells)
        elif word.startswith("."):
            if word not in DOT_CARDS:
                raise SimulationError(f"{where}: {word} is not read here")
        elif current is not None:
            current.cards.append(card)
        else:
            raise SimulationError(f"{where}: {word} outside any subcircuit")
    if current is not None:
        raise SimulationError(f"{path.name}: {current.name} has no .ends")
    return cells


@dataclass(frozen=True)
class Device:
    """A leaf device of the flattened macro: an instance of a kit cell or a primitive element."""
    path: str
    model: str
    nets: tuple
    cell: str
    index: int
    block: str

    @property
    def parent(self):
        return self.path.rsplit(".", 1)[0]

    def net(self, terminal):
        names = TERMINALS.get(self.model)
        if names is None or terminal not in names:
            raise SimulationError(f"{self.path}: {self.model} has no terminal {terminal}")
        return self.nets[names.index(terminal)]

    def label(self):
        names = TERMINALS.get(self.model, ())
        return f"{self.path} ({', '.join(f'{t} {n}' for t, n in zip(names, self.nets))})"


def describe(nets):
    return ", ".join(f"{terminal} on {net}" for terminal, net in nets.items()) or "any nets"


class Macro:
    """The macro flattened as a bench instantiates it, xdut on the bench's nets."""

    def __init__(self, cells):
        self.cells = cells
        if "onevra" not in cells:
            raise SimulationError("no onevra subcircuit in the netlist")
        self.devices = []
        self.blocks = {}
        self.expand("onevra", MACRO, MACRO_NETS, MACRO, 0)
        self.paths = {device.path: device for device in self.devices}

    @classmethod
    def read(cls, netlist):
        """The cells of a netlist with the top level, which a deck includes when the cells lack it."""
        cells = parse(netlist)
        if "onevra" not in cells:
            parse(TOP, cells)
        return cls(cells)

    def expand(self, name, path, nets, block, depth):
        if depth > 20:
            raise SimulationError(f"{path}: subcircuits nest too deep")
        cell = self.cells[name][0]
        if len(nets) != len(cell.ports):
            raise SimulationError(f"{path}: {len(nets)} nets on {name}, which has {len(cell.ports)} ports")
        ports = dict(zip(cell.ports, nets))

        def outer(net):
            if net == GROUND:
                return GROUND
            return ports.get(net, f"{path}.{net}")

        for index, card in enumerate(cell.cards):
            words = card.words
            inner = f"{path}.{words[0]}"
            where = f"{cell.source.name}:{card.start + 1}"
            if words[0][0] == "x":
                nodes = [w for w in words[1:] if "=" not in w]
                if len(nodes) < 2:
                    raise SimulationError(f"{where}: garbled instance")
                model, nodes = nodes[-1], nodes[:-1]
                if model in self.cells:
                    if depth == 0:
                        self.blocks[inner] = model
                    self.expand(model, inner, [outer(n) for n in nodes], inner if depth == 0 else block, depth + 1)
                    continue
            else:
                model = words[0][0]
                count = NODES.get(model)
                if count is None:
                    raise SimulationError(f"{where}: no rule for element {words[0]}")
                if model in "eg" and len(words) > 3 and ("=" in words[3] or words[3] in ("poly", "value", "table")):
                    count = 2
                nodes = words[1:1 + count]
                if len(nodes) != count or any("=" in n for n in nodes):
                    raise SimulationError(f"{where}: garbled element {words[0]}")
            self.devices.append(Device(inner, model, tuple(outer(n) for n in nodes), name, index, block))

    def find(self, model, **nets):
        """Devices of a model with these nets on the named terminals, in netlist order.

        A MOS channel is symmetric and the extraction may swap drain and source, so d and s
        each match either end of the channel."""
        wanted = {terminal: canonical(net) for terminal, net in nets.items()}
        found = []
        for device in self.devices:
            if device.model != model:
                continue
            names = TERMINALS.get(model, ())
            if set(wanted) - set(names):
                raise SimulationError(f"{model} has no terminal {', '.join(sorted(set(wanted) - set(names)))}")
            have = {terminal: canonical(net) for terminal, net in zip(names, device.nets)}
            channel = {have[t] for t in CHANNEL if t in have}
            if all((net in channel) if (terminal in CHANNEL and channel) else have.get(terminal) == net
                   for terminal, net in wanted.items()):
                found.append(device)
        return found

    def group(self, what, count, model, **nets):
        """The devices of find(), which must be exactly count of them."""
        found = self.find(model, **nets)
        if not found:
            raise SimulationError(f"{what}: no {model} with {describe(nets)}")
        if len(found) != count:
            raise SimulationError(f"{what}: {len(found)} {model} with {describe(nets)}, not {count}")
        return found

    def block(self, cell):
        """Every device of the blocks that are instances of a cell."""
        found = [device for device in self.devices if self.blocks.get(device.block) == cell]
        if not found:
            raise SimulationError(f"no block of the macro is a {cell}")
        return found

    def shared(self):
        """The lines that join the blocks: supplies, logic pins and every net of the reference and the level shifters."""
        nets = SUPPLIES | set(PINS)
        for cell in SHARED_CELLS:
            for device in self.block(cell):
                nets.update(device.nets)
        return nets

    def stage(self, anchor):
        """The devices of the anchor's block that it reaches through nets other than the shared lines.

        Capacitors join no nets, because the extraction couples the nets of both halves through them."""
        shared = self.shared()
        members = [d for d in self.devices if d.block == anchor.block and d.model != "c"]
        by_net = {}
        for device in members:
            for net in set(device.nets) - shared:
                by_net.setdefault(net, []).append(device)
        reached = {anchor.path}
        queue = [anchor]
        while queue:
            device = queue.pop()
            for net in set(device.nets) - shared:
                for other in by_net.get(net, ()):
                    if other.path not in reached:
                        reached.add(other.path)
                        queue.append(other)
        return [device for device in members if device.path in reached]

    def owner(self, generator):
        """The device that an ngspice noise generator belongs to, or None for the bench's own.

        A kit device at P makes generators named like q.P.qnpn13g2_ic or n.P.nr1_body thermal noise,
        a primitive element at P makes r.P_thermal; the longest device path that leads the name wins."""
        match = re.fullmatch(r"[a-z]\.(.+)", generator, re.DOTALL)
        if match is None:
            return None
        name = match.group(1)
        ends = [m.start() for m in re.finditer(r"[._ ]", name)] + [len(name)]
        for end in reversed(ends):
            if name[:end] in self.paths:
                return self.paths[name[:end]]
        if name.startswith(MACRO + "."):
            raise SimulationError(f"generator {generator} belongs to no device of the macro")
        return None


def common_net(devices, terminal, what):
    nets = {device.net(terminal) for device in devices}
    if len(nets) != 1:
        raise SimulationError(f"{what}: {terminal} on {len(nets)} nets, not one")
    return nets.pop()


def half_nets(half):
    if half not in HALVES:
        raise ValueError(f"no half {half}")
    return {"x": f"{MACRO}.x{half}", "ve": f"{MACRO}.ve{half}", "v3": f"{MACRO}.v3{half}",
            "out": f"out{half}", "vbb": f"{MACRO}.vbb", "core": f"{MACRO}.xcore.x{half}"}


def input_units(macro, half):
    """Q_i of a half: collector on the DAC's output x, base on vbb, emitter on the half's input node."""
    nets = half_nets(half)
    return macro.group(f"q_i of half {half}", 16, "npn13g2", c=nets["x"], b=nets["vbb"], e=nets["ve"])


def output_units(macro, half):
    """Q_o of a half: collector on the output pin, base on vbb."""
    nets = half_nets(half)
    return macro.group(f"q_o of half {half}", 32, "npn13g2", c=nets["out"], b=nets["vbb"])


def output_follower(macro, half):
    """Q_ef1 of a half: base on the third state, emitter on the emitter of Q_o."""
    emitter = common_net(output_units(macro, half), "e", f"q_o of half {half}")
    return macro.group(f"q_ef1 of half {half}", 16, "npn13g2", b=half_nets(half)["v3"], e=emitter)


def core_follower_nets(half):
    """Collector, base and emitter of each core follower of a half."""
    core = half_nets(half)["core"]
    return {
        "q_ef_1": (f"{core}.xf1.c", f"{core}.n1", f"{core}.e1"),
        "q_ef_2": (f"{core}.xf2.c", f"{core}.n2", f"{core}.e2"),
        "q_ef2_3": (f"{core}.xf3.c", half_nets(half)["v3"], f"{core}.e3"),
    }


def core_followers(macro, half):
    return {name: macro.group(f"{name} of half {half}", 16, "npn13g2", c=c, b=b, e=e)
            for name, (c, b, e) in core_follower_nets(half).items()}


# the bias dac's base-line follower, shared by both halves (spice/bias_dac.spice)
DAC_FOLLOWER = {"c": f"{MACRO}.xdac.fc", "e": f"{MACRO}.xdac.vb"}


def loop_breaks(macro, half):
    """The feedback npn13G2 of every loop of a half, whose base the loop probe opens."""
    q_i = common_net(input_units(macro, half), "e", f"q_i of half {half}")
    q_o = common_net(output_units(macro, half), "e", f"q_o of half {half}")
    breaks = {"input": macro.group(f"q_f of half {half}", 1, "npn13g2", c=q_i, e=GROUND)}
    for k, (_, _, emitter) in enumerate(core_follower_nets(half).values(), 1):
        breaks[f"follower_{k}"] = macro.group(f"feedback sink of follower {k}, half {half}", 2, "npn13g2",
                                              c=emitter, e=GROUND)
    breaks["output"] = macro.group(f"output feedback sink of half {half}", 1, "npn13g2", c=q_o, e=GROUND)
    breaks["dac"] = macro.group("dac base-line follower", 1, "npn13g2", **DAC_FOLLOWER)
    return breaks


def core_devices(macro):
    """Every device of the block that holds the core followers."""
    block = core_followers(macro, "p")["q_ef_1"][0].block
    return [device for device in macro.devices if device.block == block]


def input_stage(macro, half):
    return macro.stage(input_units(macro, half)[0])


def output_stage(macro, half):
    return macro.stage(output_units(macro, half)[0])


def collector_current(device):
    if device.model != "npn13g2":
        raise SimulationError(f"{device.path} is a {device.model}, not an npn13G2")
    return f"@q.{device.path}.qnpn13g2[ic]"


def current_sum(devices, name):
    """Control lines that add the collector currents of a group's units into a vector."""
    lines = [f"let {name} = 0"]
    lines += [f"let {name} = {name} + {collector_current(device)}" for device in devices]
    return "\n".join(lines)


def current_saves(devices):
    """Control lines that keep the collector current of each unit of a group through a transient."""
    return "\n".join(f"save {collector_current(device)}" for device in devices)


def transient_currents(netlist):
    """Control lines to go before and after a transient: they keep the collector current of every
    unit of Q_i of each half and of Q_ef1 of half p, and then add them into qi_p, qi_n and ef_out."""
    macro = Macro.read(netlist)
    groups = {
        "qi_p": input_units(macro, "p"),
        "qi_n": input_units(macro, "n"),
        "ef_out": output_follower(macro, "p"),
    }
    before = "\n".join(current_saves(units) for units in groups.values())
    after = "\n".join(current_sum(units, name) for name, units in groups.items())
    return before, after


def voltage_saves(nets, per_line=8):
    """Control lines that keep the voltages of these nets through a transient."""
    names = sorted(set(nets) - {GROUND})
    return "\n".join("save " + " ".join(f"v({net})" for net in names[k:k + per_line])
                     for k in range(0, len(names), per_line))


def npn_devices(netlist):
    """Every npn13G2 of the macro, with its collector, base and emitter nets as ngspice names them."""
    devices = Macro.read(netlist).find("npn13g2")
    if not devices:
        raise SimulationError("no npn13G2 in the netlist")
    return devices


def npn_voltages(netlist):
    """Control lines that keep vdda and the collector and emitter voltages of every npn13G2."""
    return voltage_saves(["vdda"] + [device.net(terminal) for device in npn_devices(netlist) for terminal in "ce"])
