"""Small ngspice runs on the kit's models for the sizing scripts."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"

# mos, res, cap, hbt, temperature, vdda, vddd
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", "hbt_typ", 27, 2.5, 1.2),
    "slow_cold": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", 0, 2.3, 1.08),
    "fast_hot": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", 85, 2.7, 1.32),
}


def run(title, body, corner="tt", extra=()):
    """Run a deck on the corner's models and return the figures it echoed as 'name = value'."""
    mos, res, cap, hbt, temp, vdd, vddd = CORNERS[corner]
    deck = [
        title,
        f".lib {MODELS}/cornerMOShv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib {res}",
        f".lib {MODELS}/cornerCAP.lib {cap}",
        f".lib {MODELS}/cornerHBT.lib {hbt}",
        f".temp {temp}",
        f".param vdd={vdd} vddd={vddd}",
        *extra,
        body,
        ".end",
        "",
    ]
    with tempfile.TemporaryDirectory(prefix="onevra_sizing_") as folder:
        (Path(folder) / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\n"
            + "".join(f"osdi {OSDI}/{name}.osdi\n" for name in ("psp103", "r3_cmc")))
        (Path(folder) / "deck.sp").write_text("\n".join(deck))
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=300)
    values = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)", result.stdout, re.M))
    if result.returncode != 0 or not values:
        raise RuntimeError("ngspice failed:\n" + result.stdout[-2000:] + result.stderr[-2000:])
    return {name: float(value) for name, value in values.items()}


def mos(name, kind, drain, gate, source, bulk, width, length):
    junction = width * 0.31e-6
    perimeter = 2 * (width + 0.31e-6)
    return (f"x{name} {drain} {gate} {source} {bulk} sg13_hv_{kind} w={width:g} l={length:g} "
            f"as={junction:g} ad={junction:g} ps={perimeter:g} pd={perimeter:g}")


def gate_cap(circuit, run_deck):
    """Small-signal capacitance seen by source vg at 1 MHz; run_deck runs a deck body and returns its figures."""
    body = "\n".join([
        *circuit,
        ".control",
        "ac lin 1 1meg 1meg",
        "let cg = abs(imag(i(vg))) / (2 * 3.14159265 * 1e6)",
        "echo \"cg = $&cg\"",
        ".endc",
    ])
    return run_deck(body)["cg"]


def rppd_resistance(width, length):
    """Resistance of a kit rppd, heads included, at 27 C."""
    body = "\n".join([
        "vr a 0 1",
        f"xr a 0 0 rppd w={width:g} l={length:g} b=0",
        ".control",
        "op",
        "let r = 1 / abs(i(vr))",
        "echo \"r = $&r\"",
        ".endc",
    ])
    return run("rppd trial", body)["r"]


def rppd_length(resistance, width, trial=100e-6):
    """Length of a kit rppd of this width for a resistance, scaled from one trial length."""
    return trial * resistance / rppd_resistance(width, trial)
