"""Runs of the design review that no sign-off row holds, run by hand with `make review`."""

import argparse
import os
import re
import tempfile
from pathlib import Path

from onevra import cmrr

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
CELLS = ["ptat_ref", "bias_dac", "level_shifter", "log_input", "core_pair", "log_output", "units"]
OFFSET = 2.5e-3


def typical_header(folder):
    path = folder / "header.spice"
    path.write_text("\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_tt",
        f".lib {MODELS}/cornerMOShv.lib mos_tt",
        f".lib {MODELS}/cornerRES.lib res_typ",
        f".lib {MODELS}/cornerCAP.lib cap_typ",
        f".lib {MODELS}/cornerHBT.lib hbt_typ",
        ".temp 27",
        ".param vdd=2.5",
        ".param vddd=1.2",
    ]) + "\n")
    return path


def offset_netlist(folder, subckt, device, node, instance):
    """The cells with OFFSET in series with one gate or base, in one instance of a subcircuit only.

    device names the instance line inside subckt whose terminal node moves to node_offset,
    and instance names the line that places the altered copy.
    """
    text = "\n".join((ROOT / "spice" / f"{name}.spice").read_text() for name in CELLS + ["onevra"])
    start = text.index(f".subckt {subckt} ")
    end = text.index(".ends", start) + len(".ends")
    shifted = text[start:end].replace(f".subckt {subckt} ", f".subckt {subckt}_offset ", 1)
    shifted, count = re.subn(rf"^({device}\s+(?:\S+\s+)*?){node}(\s)", rf"\g<1>{node}_offset\2", shifted,
                             count=1, flags=re.MULTILINE)
    if count != 1:
        raise SystemExit(f"review: {device} with node {node} was not found in {subckt}")
    shifted = shifted.replace(".ends", f"voffset {node}_offset {node} dc {OFFSET:g}\n.ends")
    text = text[:end] + "\n\n" + shifted + text[end:]
    text, count = re.subn(rf"^({instance} .*) {subckt}$", rf"\1 {subckt}_offset", text, flags=re.MULTILINE)
    if count != 1:
        raise SystemExit(f"review: instance {instance} of {subckt} was not found")
    path = folder / "cells.spice"
    path.write_text(text)
    return path


def fixed_case(description, netlist_args):
    folder = Path(tempfile.mkdtemp(prefix="onevra_review_"))
    os.environ["SIGNOFF_HEADER"] = str(typical_header(folder))
    os.environ["SIGNOFF_NETLIST"] = str(offset_netlist(folder, *netlist_args))
    os.environ["SIGNOFF_DIR"] = str(folder)
    os.environ["SIGNOFF_CORNER"] = "tt"
    print(f"fixed case: {OFFSET * 1e3:g} mV in series with {description}, tt, runs in {folder}")
    cmrr.main([])


def term_offset():
    fixed_case("the base of xt2b in half p", ("ld_core", "xt2b", "n2", "xp vdda vss vep v3p"))


def lift_offset():
    fixed_case("the gate of the lift output of half p", ("bias_dac", "xlp", "dg", "xdac"))


RUNS = {"term_offset": term_offset, "lift_offset": lift_offset}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", choices=sorted(RUNS))
    RUNS[parser.parse_args().run]()


if __name__ == "__main__":
    main()
