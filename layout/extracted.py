"""The drawn core as it is simulated: Magic's extraction with the schematic's selft=0, shorted dummies dropped.

    python3 layout/extracted.py [build/magic/core_pair.spice] [build/extracted/core_pair.sim.spice]

`make layout` has `signoff extract` write Magic's netlist of the drawing to build/magic, then runs this. Every npn13G2 of
the schematic carries selft=0, which turns off the kit's self-heating network (at a few uA a unit it heats by
millikelvins, and its thermal node makes the operating point fail: the kit's temperature limiter receives NaN
and ngspice falls back on source stepping). An extracted device carries no such parameter, so this script
writes a copy in which each npn13g2 line has it.

The copy also leaves out the row-end dummy npn13G2, whose four terminals are all on vss. They carry no current
and change no node, as LVS, which drops them the same way, assumes; but their 18 devices at zero bias made the
operating point of every command bench fail (gmin stepping ended on a singular matrix at fast_hot), where the
same netlist without them converged at once. Nothing else changes. Both configurations take the copy as
core_pair's extracted netlist; signoff checks that it matches the schematic and holds Magic's capacitance.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def with_selft(text):
    """The netlist with selft=0 on every npn13g2 instance line and no npn13g2 whose terminals are all one
    net; the count of npn13g2 kept and of those dropped."""
    out, kept, dropped = [], 0, 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and any(w.lower() == "npn13g2" for w in words):
            if re.search(r"\bselft\s*=", line, re.IGNORECASE):
                raise SystemExit(f"an extracted npn13g2 already sets selft: {line}")
            if len(set(words[1:5])) == 1:
                dropped += 1
                continue
            line = line + " selft=0"
            kept += 1
        out.append(line)
    return "\n".join(out) + "\n", kept, dropped


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    source = Path(args[0]) if args else ROOT / "build" / "magic" / "core_pair.spice"
    target = Path(args[1]) if len(args) > 1 else ROOT / "build" / "extracted" / "core_pair.sim.spice"
    text, kept, dropped = with_selft(source.read_text())
    if kept == 0:
        raise SystemExit(f"{source} holds no npn13g2")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"{target}: selft=0 on {kept} npn13g2, {dropped} shorted dummies left out")


if __name__ == "__main__":
    main()
