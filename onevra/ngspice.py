import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

PINS = (
    [f"code{k}" for k in range(5)]
    + [f"trim{k}" for k in range(4)]
    + [f"bal{k}" for k in range(6)]
    + [f"shape{k}" for k in range(6)]
    + ["zero"]
)
WIDTHS = {"code": 5, "trim": 4, "bal": 6, "shape": 6, "zero": 1}
UNTRIMMED = {"trim": 8, "bal": 32, "shape": 32, "zero": 0}

# any of these in the log voids the run; a transient op is a failed .op even
# when it finishes, because it leaves the nodes wherever the ramp stopped
FATAL = re.compile(
    r"^\s*error|\berror:|fatal|transient op|source stepping failed|dc solution failed"
    r"|timestep too small|simulation\(s\) aborted|no convergence|singular matrix"
    r"|no such (vector|variable|device)|could not find|unknown (subckt|model|parameter)|cannot be indexed",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    """An ngspice run that failed, or left records that cannot be read."""


@dataclass
class Setup:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    seed: str

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"{', '.join(missing)} not set")
        setup = cls(
            Path(os.environ["SIGNOFF_HEADER"]).resolve(),
            Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
            Path(os.environ["SIGNOFF_DIR"]).resolve(),
            os.environ.get("SIGNOFF_CORNER", "tt"),
            os.environ.get("SIGNOFF_SEED", ""),
        )
        for path in (setup.header, setup.netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: no such file")
        setup.folder.mkdir(parents=True, exist_ok=True)
        return setup


def band_sweep(low, high, step=1e3):
    """Points of a .noise or .ac sweep from low to exactly high in even steps.

    ngspice integrates noise only to the last point of its sweep, and a sweep by decades
    from 1 khz ends at 2.818 mhz, not at 3 mhz."""
    points = round((high - low) / step)
    if points < 1 or abs(low + points * step - high) > 1e-6 * step:
        raise SimulationError(f"{low:g} to {high:g} hz is not a whole number of {step:g} hz steps")
    return f"lin {points + 1} {low:g} {high:g}"


def header_text(path, temp=None, vdd=None):
    """The header with .temp and .param vdd replaced where asked; the model lines stay."""
    lines = Path(path).read_text().splitlines()
    found = {"temp": False, "vdd": False}
    for number, line in enumerate(lines):
        if temp is not None and re.match(r"\s*\.temp\b", line, re.IGNORECASE):
            lines[number] = f".temp {temp:g}"
            found["temp"] = True
        if vdd is not None and re.match(r"\s*\.param\s+vdd\s*=", line, re.IGNORECASE):
            lines[number] = f".param vdd={vdd:g}"
            found["vdd"] = True
    if temp is not None and not found["temp"]:
        lines.append(f".temp {temp:g}")
    if vdd is not None and not found["vdd"]:
        lines.append(f".param vdd={vdd:g}")
    return "\n".join(lines) + "\n"


def deck(title, header, netlist, body):
    """A whole-macro deck: title, header, the cells, the top level, then body."""
    lines = [title, f".include {header}", f".include {netlist}"]

    # the cell list holds the leaf blocks only, unless a runner flattens the top into it
    if not re.search(r"^\s*\.subckt\s+onevra\b", Path(netlist).read_text(), re.IGNORECASE | re.MULTILINE):
        lines.append(f".include {ROOT / 'spice' / 'onevra.spice'}")
    return "\n".join(lines) + "\n" + body.rstrip() + "\n.end\n"


def spiceinit(folder):
    """Start-up file with one thread and the kit's compiled models, unless the runner left one."""
    path = Path(folder) / ".spiceinit"
    if path.exists():
        return path
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    path.write_text("\n".join(lines) + "\n")
    return path


def report(name, value):
    """Print a figure for the sign-off runner; a figure that is not a number fails."""
    if not math.isfinite(value):
        raise SimulationError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def check_log(text, source="ngspice"):
    bad = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if bad:
        shown = "\n  ".join(bad[:8])
        raise SimulationError(f"{source} reported:\n  {shown}")


def run(folder, name, text, timeout=600):
    """Write deck NAME.sp in folder, run it in batch and return its log; any error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"

    command = ["ngspice", "-b", path.name]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", "-eL"] + command

    # read the log as it grows and stop at the first fatal line, since a failed
    # .op falls back to a transient op that can run for many minutes
    lines = []
    with subprocess.Popen(
        command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace"
    ) as process, log.open("w") as record:
        try:
            for line in process.stdout:
                lines.append(line)
                record.write(line)
                record.flush()
                if FATAL.search(line):
                    process.kill()
                    break
            process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            raise SimulationError(f"{path.name} ran over {timeout} s") from None
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()
    output = "".join(lines)
    check_log(output, path.name)
    if process.returncode != 0:
        raise SimulationError(f"{path.name}: ngspice exited with {process.returncode}")
    return output


def read_raw(path):
    """Every vector of an ascii raw file, by lower-case name, as arrays over the points."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such file")
    head, marker, body = path.read_text().partition("Values:")
    if not marker:
        raise SimulationError(f"{path}: no values")
    lines = head.splitlines()
    count = None
    names = []
    for number, line in enumerate(lines):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("Variables:") and count:
            names = [row.split()[1].lower() for row in lines[number + 1 : number + 1 + count] if len(row.split()) > 1]
    if not count or len(names) != count:
        raise SimulationError(f"{path}: garbled header")
    tokens = body.split()
    if not tokens or len(tokens) % (count + 1):
        raise SimulationError(f"{path}: cut short")
    try:
        values = np.array(tokens, dtype=float).reshape(-1, count + 1)[:, 1:]
    except ValueError as error:
        raise SimulationError(f"{path}: not a number") from error
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"{path}: non-finite value")
    return dict(zip(names, values.T))


# a trim switch node sits at 0 v when its switch is on and floats up below the
# sink when it is off; a hint at 0 v converges either way, while a hint left
# from an off switch stalls the .op once several switches are on
SWITCH_NODES = re.compile(r"\.xtrim\.d\d$|\.xref\.s\d$")


def nodeset_lines(record, prefix="xdut.", index=-1):
    """Nodesets from one point of a transient record (the last by default), for the macro's nodes and its input pins."""
    lines = []
    for name, values in sorted(record.items()):
        match = re.fullmatch(r"v\((.+)\)", name)
        if not match or "#" in match.group(1):
            continue
        node = match.group(1)
        if not node.startswith(prefix) and node not in ("inp", "inn"):
            continue
        value = 0.0 if SWITCH_NODES.search(node) else values[index]
        lines.append(f".nodeset v({node})={value:.6g}")
    if not lines:
        raise SimulationError("the settling record holds none of the macro's nodes")
    return "\n".join(lines) + "\n"


ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s=]+)")


def parameters(text):
    """Names and values of every .param line of a deck, in order."""
    found = {}
    for line in text.splitlines():
        if re.match(r"\s*\.param\s", line, re.IGNORECASE):
            found.update((name.lower(), value) for name, value in ASSIGNMENT.findall(line.split(None, 1)[1]))
    return found


def without(line, names):
    """A .param line less the assignments of names; empty when none is left."""
    kept = [f"{name}={value}" for name, value in ASSIGNMENT.findall(line.split(None, 1)[1]) if name.lower() not in names]
    return f".param {' '.join(kept)}" if kept else ""


def bench_lines(path, names=(), title=False):
    """A deck's lines with the bench includes written out, the top level and .end left to deck(), and
    every definition of names taken out of its .param lines; title drops the deck's first line.

    ngspice keeps the last definition of a parameter, but a parameter defined twice can go missing
    where it stands without braces, so a value set from outside replaces the deck's own."""
    names = {name.lower() for name in names}
    lines = []
    for number, line in enumerate(Path(path).read_text().splitlines()):
        if title and number == 0:
            continue
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".include" and len(words) == 2 and words[1].startswith("spice/"):
            continue
        if keyword == ".include" and len(words) == 2 and words[1].startswith("benches/"):
            lines += bench_lines(ROOT / words[1], names)
        elif keyword == ".end":
            continue
        elif keyword == ".param":
            lines.append(without(line, names))
        else:
            lines.append(line)
    return lines


def macro_fixture(trim=UNTRIMMED["trim"]):
    """benches/macro.inc with the trim at a given code."""
    return "\n".join(bench_lines(ROOT / "benches" / "macro.inc", {"trim"}) + [f".param trim={trim}"])


def settle(setup, name, header, code=16, stop=20e-6, timeout=400, trim=UNTRIMMED["trim"]):
    """Start the macro from zero on the bench fixture and return .nodeset lines of where it settled."""
    body = f"""
{macro_fixture(trim)}
.param code={code}
.include {ROOT / 'benches' / 'code.inc'}
.option method=gear reltol=1e-4

.control
set num_threads=1
set filetype=ascii
tran 10n {stop:g} {stop - 50e-9:g} 50n uic
write {name}.raw
.endc
"""
    run(setup.folder, name, deck(f"{name}: start-up to find the operating point", header, setup.netlist, body), timeout)
    return nodeset_lines(read_raw(setup.folder / f"{name}.raw"))


def bits(group, value):
    """Levels 0 or 1 of a pin group for an integer code."""
    width = WIDTHS[group]
    if not 0 <= value < 2**width:
        raise ValueError(f"{group} code {value} is outside 0 to {2**width - 1}")
    return [(value >> k) & 1 for k in range(width)]


def pin_name(group, k):
    return group if group == "zero" else f"{group}{k}"


# norton sources at the input pins and the next stage at the outputs
PIN_LOADS = [
    "rsp inp nsp 1meg",
    "csp nsp 0 1u",
    "cpp inp 0 1p",
    "rsn inn nsn 1meg",
    "csn nsn 0 1u",
    "cpn inn 0 1p",
    "",
    "voutp loadp 0 1.2",
    "rloadp outp loadp 50",
    "cloadp outp 0 2p",
    "voutn loadn 0 1.2",
    "rloadn outn loadn 50",
    "cloadn outn 0 2p",
    "",
]


def fixture(codes):
    """The bench fixture of benches/macro.inc with steady supplies, for .op and .ac.

    Each logic pin follows a bit source vbit_PIN (0 or 1) scaled to vddd, so a
    control script sets codes with alter and never resets the circuit.
    """
    pins = " ".join(PINS)
    lines = [
        "vdda vdda 0 dc {vdd}",
        "vddd vddd 0 dc {vddd}",
        f"xdut vdda vddd 0 inp inn outp outn {pins} onevra",
        "",
        *PIN_LOADS,
    ]
    for group in WIDTHS:
        for k, level in enumerate(bits(group, codes[group])):
            pin = pin_name(group, k)
            lines += [
                f"vbit_{pin} bit_{pin} 0 dc {level}",
                f"elogic_{pin} drive_{pin} 0 bit_{pin} 0 {{vddd}}",
                f"rlogic_{pin} drive_{pin} {pin} 100",
            ]
    return "\n".join(lines) + "\n"


def set_code(group, vector):
    """Control lines that put the code held in a vector onto a pin group."""
    lines = []
    for k in range(WIDTHS[group]):
        lines.append(f"alter vbit_{pin_name(group, k)} dc = floor({vector}/{2**k}) - 2*floor({vector}/{2**(k + 1)})")
    return "\n".join(lines)


def set_fixed(group, value):
    """Control lines that put a fixed code onto a pin group."""
    return "\n".join(f"alter vbit_{pin_name(group, k)} dc = {level}" for k, level in enumerate(bits(group, value)))


def tagged(log, tag):
    """Rows of numbers that a control script echoed after a tag, in order."""
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        try:
            rows.append([float(field) for field in fields[1:]])
        except ValueError as error:
            raise SimulationError(f"garbled {tag} line: {line.strip()}") from error
        if not rows[-1] or not np.all(np.isfinite(rows[-1])):
            raise SimulationError(f"garbled {tag} line: {line.strip()}")
    return rows
