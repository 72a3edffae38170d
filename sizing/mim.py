"""MIM area of the macro, multiplied out from the subcircuits in spice/."""

import re
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"
TOP = "onevra"
TARGET_UM2 = 131_000.0
DEVICE_LIMIT_UM2 = 5_625.0
CHIP_LIMIT_UM2 = 174_800.0
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "npn13g2", "rppd", "rsil", "rhigh"}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


def value(text):
    """A SPICE number with its scale suffix, as a float."""
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def logical_lines(text):
    """Lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation with no line before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(folder=SPICE):
    """Instances of every subcircuit: name -> [(instance, model, parameters)]."""
    subcircuits = {}
    for path in sorted(folder.glob("*.spice")):
        current = None
        for line in logical_lines(path.read_text()):
            tokens = line.split()
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                current = tokens[1].lower()
                if current in subcircuits:
                    raise ValueError(f"{path.name}: subcircuit {current} defined twice")
                subcircuits[current] = []
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x"):
                parameters = {}
                positional = []
                for token in tokens[1:]:
                    if "=" in token:
                        key, _, text = token.partition("=")
                        parameters[key.lower()] = text
                    else:
                        positional.append(token)
                subcircuits[current].append((keyword, positional[-1].lower(), parameters))
    return subcircuits


def mim_area(name, subcircuits, memo):
    """cap_cmim area in um2 below one subcircuit, and the largest single device."""
    if name in memo:
        return memo[name]
    if name not in subcircuits:
        raise ValueError(f"subcircuit {name} is not defined in {SPICE.name}/")
    area, largest = 0.0, 0.0
    for instance, model, parameters in subcircuits[name]:
        count = value(parameters.get("m", "1"))
        if model == "cap_cmim":
            device = value(parameters["w"]) * value(parameters["l"]) * 1e12
            area += count * device
            largest = max(largest, device)
        elif model not in KIT_DEVICES:
            below, biggest = mim_area(model, subcircuits, memo)
            area += count * below
            largest = max(largest, biggest)
    memo[name] = (area, largest)
    return memo[name]


def budget(subcircuits, top=TOP):
    """MIM area of each block type instanced by the top level, with the instance count."""
    if top not in subcircuits:
        raise ValueError(f"top level {top} is not defined in {SPICE.name}/")
    memo = {}
    blocks = defaultdict(lambda: [0, 0.0, 0.0])
    for instance, model, parameters in subcircuits[top]:
        count = value(parameters.get("m", "1"))
        area, largest = mim_area(model, subcircuits, memo)
        row = blocks[model]
        row[0] += count
        row[1] += count * area
        row[2] = max(row[2], largest)
    return dict(blocks)


def main():
    blocks = budget(read_subcircuits())
    total = sum(row[1] for row in blocks.values())
    print(f"cap_cmim area of {TOP}, from the subcircuits in spice/")
    print(f"{'block':<16}{'instances':>10}{'um2':>12}{'share':>8}{'largest':>10}")
    for name, (count, area, largest) in sorted(blocks.items(), key=lambda item: -item[1][1]):
        share = 100 * area / total if total else 0.0
        print(f"{name:<16}{count:>10g}{area:>12,.0f}{share:>7.1f}%{largest:>10,.0f}")
    print(f"{'total':<16}{'':>10}{total:>12,.0f}")
    verdict = "under" if total < TARGET_UM2 else "over"
    print(f"{verdict} the macro's target of {TARGET_UM2:,.0f} um2 by {abs(TARGET_UM2 - total):,.0f} um2, "
          f"{100 * total / CHIP_LIMIT_UM2:.1f}% of the kit's recommended chip total (MIM.gR)")
    largest = max((row[2] for row in blocks.values()), default=0.0)
    print(f"largest device {largest:,.0f} um2, the kit allows {DEVICE_LIMIT_UM2:,.0f} um2 (MIM.g)")


if __name__ == "__main__":
    main()
