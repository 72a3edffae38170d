import functools
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

# run as a script, the package root is not on the path yet
if __package__ in (None, ""):
    sys.path.insert(0, str(ROOT))

from onevra.measure import read_wrdata

TABLES = ROOT / "build" / "tables"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = "ihp-sg13g2"

NPN_TEMPERATURES = (0.0, 27.0, 85.0)
NPN_VCE = 1.0
NPN_VBE = (0.3, 1.1, 0.5e-3)
IC_RANGE = (10e-9, 1e-3)
IC_PER_DECADE = 20

MOS_KINDS = ("nmos", "pmos")
MOS_LENGTHS = (0.45e-6, 1e-6, 2e-6, 5e-6, 10e-6, 20e-6)
MOS_WIDTH = 10e-6
MOS_VDS = 0.5
MOS_VDS_STEP = 0.01
MOS_VGS = (0.0, 2.5, 2e-3)

NPN_COLUMNS = ("temp", "ic", "vbe", "ib", "beta", "nvt")
MOS_COLUMNS = ("vgs", "id", "gm_id", "id_w", "gm_gds")


def _mos_name(kind, length):
    if kind not in MOS_KINDS:
        raise ValueError(f"kind must be one of {MOS_KINDS}, got {kind!r}")
    for tabulated in MOS_LENGTHS:
        if abs(length - tabulated) <= 1e-3 * tabulated:
            return f"{kind}_{tabulated * 1e6:g}u"
    raise ValueError(f"no table at length {length:g} m, tabulated: {MOS_LENGTHS}")


def _npn_deck():
    start, stop, step = NPN_VBE
    lines = [
        "npn13g2 ic-vbe table",
        ".lib cornerHBT.lib hbt_typ",
        "vb b 0 0.7",
        f"vc c 0 {NPN_VCE}",
        "xq c b 0 0 npn13G2 Nx=1 selft=0",
        ".control",
        "set num_threads=1",
    ]
    for temp in NPN_TEMPERATURES:
        lines += [
            f"option temp={temp:g}",
            f"dc vb {start} {stop} {step}",
            f"wrdata npn_{temp:g}.txt i(vc) i(vb)",
        ]
    return "\n".join(lines + [".endc", ".end", ""])


def _mos_deck():
    area = MOS_WIDTH * 0.31e-6
    perimeter = 2 * (MOS_WIDTH + 0.31e-6)
    start, stop, step = MOS_VGS
    lines = [
        "sg13_hv gm/id table",
        ".lib cornerMOShv.lib mos_tt",
        "vg g 0 1",
        f"vd d 0 {MOS_VDS}",

        # pmos sees the same sweep mirrored below ground, source and bulk at 0
        "egp gp 0 g 0 -1",
        "edp dp 0 d 0 -1",
    ]
    probes = []
    for kind in MOS_KINDS:
        gate, drain = ("g", "d") if kind == "nmos" else ("gp", "dp")
        for length in MOS_LENGTHS:
            name = _mos_name(kind, length).replace(".", "p")
            lines += [
                f"v{name} {drain} d{name} 0",
                f"x{name} d{name} {gate} 0 0 sg13_hv_{kind} w={MOS_WIDTH:g} l={length:g} "
                f"as={area:g} ad={area:g} ps={perimeter:g} pd={perimeter:g}",
            ]
            probes.append(f"i(v{name})")
    lines += [
        ".control",
        "set num_threads=1",
        "option temp=27",
        f"dc vg {start} {stop} {step} vd {MOS_VDS - MOS_VDS_STEP:g} {MOS_VDS + MOS_VDS_STEP:g} {MOS_VDS_STEP:g}",
        f"wrdata mos.txt {' '.join(probes)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def _ngspice(folder, deck):
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK=PDK)
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True
    )
    log = result.stdout + result.stderr
    errors = [line for line in log.splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed in {folder}:\n" + "\n".join(errors or log.splitlines()[-20:]))


def _npn_rows(folder):
    grid = np.log(np.logspace(*np.log10(IC_RANGE), IC_PER_DECADE * round(np.log10(IC_RANGE[1] / IC_RANGE[0])) + 1))
    rows = []
    for temp in NPN_TEMPERATURES:
        vbe, (collector, base) = read_wrdata(folder / f"npn_{temp:g}.txt", 2)
        ic, ib = -collector, -base

        # keep the part above the leakage floor, where ic rises with vbe
        rising = np.nonzero(np.diff(ic) <= 0)[0]
        first = rising[-1] + 1 if rising.size else 0
        vbe, ic, ib = vbe[first:], ic[first:], ib[first:]
        if ic[0] > IC_RANGE[0] or ic[-1] < IC_RANGE[1]:
            raise RuntimeError(f"vbe sweep at {temp:g} C covers {ic[0]:g} to {ic[-1]:g} A only")

        log_ic = np.log(ic)
        nvt = np.gradient(vbe, log_ic)
        for column in zip(
            np.full(grid.size, temp),
            np.exp(grid),
            np.interp(grid, log_ic, vbe),
            np.interp(grid, log_ic, ib),
            np.interp(grid, log_ic, ic / ib),
            np.interp(grid, log_ic, nvt),
        ):
            rows.append(column)
    return np.array(rows)


def _mos_tables(folder):
    count = len(MOS_KINDS) * len(MOS_LENGTHS)
    vgs, currents = read_wrdata(folder / "mos.txt", count)
    if vgs.size % 3:
        raise RuntimeError(f"mos sweep has {vgs.size} rows, not three vds steps")
    points = vgs.size // 3
    vgs = vgs[:points]
    tables = {}
    for k, (kind, length) in enumerate((kind, length) for kind in MOS_KINDS for length in MOS_LENGTHS):
        sign = 1 if kind == "nmos" else -1
        low, middle, high = (sign * currents[k]).reshape(3, points)
        gm = np.gradient(middle, vgs)
        gds = (high - low) / (2 * MOS_VDS_STEP)
        with np.errstate(divide="ignore", invalid="ignore"):
            table = np.column_stack((vgs, middle, gm / middle, middle / MOS_WIDTH, gm / gds))
        tables[_mos_name(kind, length)] = table[middle > 0]
    return tables


def generate(folder=TABLES):
    """Simulate the unit devices and write npn.csv and one csv per mos kind and length."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on the path")
    spiceinit = PDK_ROOT / PDK / "libs.tech" / "ngspice" / ".spiceinit"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="tables-") as scratch:
        npn_run = Path(scratch) / "npn"
        mos_run = Path(scratch) / "mos"
        for run, deck in ((npn_run, _npn_deck()), (mos_run, _mos_deck())):
            run.mkdir()
            shutil.copy(spiceinit, run / ".spiceinit")
            _ngspice(run, deck)
        npn = _npn_rows(npn_run)
        mos = _mos_tables(mos_run)

    np.savetxt(folder / "npn.csv", npn, delimiter=",", header=",".join(NPN_COLUMNS), comments="", fmt="%.6e")
    for name, table in mos.items():
        np.savetxt(folder / f"{name}.csv", table, delimiter=",", header=",".join(MOS_COLUMNS), comments="", fmt="%.6e")
    _read.cache_clear()
    return folder


@functools.cache
def _read(name):
    path = TABLES / f"{name}.csv"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing, run python3 -m sizing.tables")
    with path.open() as handle:
        header = handle.readline().strip().split(",")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    return {column: data[:, k] for k, column in enumerate(header)}


def load_npn(temp=None):
    """Columns temp (C), ic (A), vbe (V), ib (A), beta and nvt (V) of a unit npn13G2 at Vce = NPN_VCE."""
    table = _read("npn")
    if temp is None:
        return {column: values.copy() for column, values in table.items()}
    rows = table["temp"] == temp
    if not np.any(rows):
        raise ValueError(f"no npn table at {temp:g} C, tabulated: {NPN_TEMPERATURES}")
    return {column: values[rows] for column, values in table.items()}


def _npn_at(column, ic, temp):
    ic = np.asarray(ic, dtype=float)
    low, high = NPN_TEMPERATURES[0], NPN_TEMPERATURES[-1]
    if not low <= temp <= high:
        raise ValueError(f"temperature {temp:g} C is outside {low:g} to {high:g} C")
    if np.any(ic < IC_RANGE[0] * (1 - 1e-9)) or np.any(ic > IC_RANGE[1] * (1 + 1e-9)):
        raise ValueError(f"ic outside the table, {IC_RANGE[0]:g} to {IC_RANGE[1]:g} A")

    def at(tabulated):
        table = load_npn(tabulated)
        return np.interp(np.log(ic), np.log(table["ic"]), table[column])

    upper = min(k for k, tabulated in enumerate(NPN_TEMPERATURES) if tabulated >= temp)
    if NPN_TEMPERATURES[upper] == temp:
        return at(temp)
    below, above = NPN_TEMPERATURES[upper - 1], NPN_TEMPERATURES[upper]
    fraction = (temp - below) / (above - below)
    return (1 - fraction) * at(below) + fraction * at(above)


def vbe_at(ic, temp=27.0):
    return _npn_at("vbe", ic, temp)


def nvt_at(ic, temp=27.0):
    return _npn_at("nvt", ic, temp)


def beta_at(ic, temp=27.0):
    return _npn_at("beta", ic, temp)


def load_mos(kind, length):
    """Columns vgs (V), id (A), gm_id (1/V), id_w (A/m) and gm_gds at 27 C, Vds = MOS_VDS, W = MOS_WIDTH.

    pmos columns hold magnitudes of Vsg and Isd.
    """
    return {column: values.copy() for column, values in _read(_mos_name(kind, length)).items()}


def _mos_at(column, kind, length, id_per_w):
    table = _read(_mos_name(kind, length))
    density = table["id_w"]

    # interpolate over the part where current rises monotonically with vgs
    falling = np.nonzero(np.diff(density) <= 0)[0]
    first = falling[-1] + 1 if falling.size else 0
    density = density[first:]
    id_per_w = np.asarray(id_per_w, dtype=float)
    if np.any(id_per_w < density[0]) or np.any(id_per_w > density[-1]):
        raise ValueError(f"id/w outside the {kind} table at {length:g} m, {density[0]:g} to {density[-1]:g} A/m")
    return np.interp(np.log(id_per_w), np.log(density), table[column][first:])


def vgs_at(kind, length, id_per_w):
    return _mos_at("vgs", kind, length, id_per_w)


def gm_id_at(kind, length, id_per_w):
    return _mos_at("gm_id", kind, length, id_per_w)


def gm_gds_at(kind, length, id_per_w):
    return _mos_at("gm_gds", kind, length, id_per_w)


def main():
    folder = generate()
    print(f"tables written to {folder}")
    for temp in NPN_TEMPERATURES:
        print(
            f"npn13G2 at {temp:g} C, 1 uA: vbe {1e3 * vbe_at(1e-6, temp):.1f} mV, "
            f"nvt {1e3 * nvt_at(1e-6, temp):.2f} mV, beta {beta_at(1e-6, temp):.0f}"
        )
    for kind in MOS_KINDS:
        for length in MOS_LENGTHS:
            print(
                f"sg13_hv_{kind} l={length * 1e6:g}u at 1 A/m: vgs {vgs_at(kind, length, 1.0):.3f} V, "
                f"gm/id {gm_id_at(kind, length, 1.0):.1f} /V, gm/gds {gm_gds_at(kind, length, 1.0):.0f}"
            )


if __name__ == "__main__":
    main()
