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


def offset_netlist(folder):
    """The cells with 2.5 mV in series with the base of the section 2 term fed from section 3, half p only."""
    text = "\n".join((ROOT / "spice" / f"{name}.spice").read_text() for name in CELLS)
    start = text.index(".subckt ld_core ")
    end = text.index(".ends", start) + len(".ends")
    core = text[start:end]
    shifted = core.replace(".subckt ld_core ", ".subckt ld_core_offset ", 1)
    shifted, count = re.subn(r"^xt2b k2 n2 ", "xt2b k2 n2_offset ", shifted, flags=re.MULTILINE)
    if count != 1:
        raise SystemExit("review: the section 2 term xt2b was not found in ld_core")
    shifted = shifted.replace(".ends", f"voffset n2_offset n2 dc {OFFSET:g}\n.ends")
    text = text[:end] + "\n\n" + shifted + text[end:]
    text, count = re.subn(r"^(xp vdda vss vep v3p .*) ld_core$", r"\1 ld_core_offset", text, flags=re.MULTILINE)
    if count != 1:
        raise SystemExit("review: half p of core_pair was not found")
    path = folder / "cells.spice"
    path.write_text(text)
    return path


def term_offset():
    folder = Path(tempfile.mkdtemp(prefix="onevra_review_"))
    os.environ["SIGNOFF_HEADER"] = str(typical_header(folder))
    os.environ["SIGNOFF_NETLIST"] = str(offset_netlist(folder))
    os.environ["SIGNOFF_DIR"] = str(folder)
    os.environ["SIGNOFF_CORNER"] = "tt"
    print(f"fixed case: {OFFSET * 1e3:g} mV in series with the base of xt2b in half p, tt, runs in {folder}")
    cmrr.main()


RUNS = {"term_offset": term_offset}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", choices=sorted(RUNS))
    RUNS[parser.parse_args().run]()


if __name__ == "__main__":
    main()
