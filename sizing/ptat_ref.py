import math
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]

# run as a script, the package root is not on the path yet
if __package__ in (None, ""):
    sys.path.insert(0, str(ROOT))

from sizing import kit, tables

CELL = ROOT / "spice" / "ptat_ref.spice"

I8 = 3.75e-6
TRIM_UNITS = 26
FIXED_UNITS = 18
SINK_DIODE_UNITS = 13
CORE_TO_SINK = 2
PMOS_UNIT = 2e-6
VBB_TARGET = 1.30
DAC_UNIT = 4.05e-6
CASCODE_CURRENTS = (I8, 2 * I8, 3 * I8)
CASCODE_WIDTH = 20e-6
CASCODE_DROP = 0.2
REPLICA_CURRENT = I8 / 2
RAIL_SHUNT = 1e-6
BUFFER_BIAS = 4e-6
SHUNT_CURRENT = 8e-6
REPLICA_BIAS = BUFFER_BIAS / 4
STRING_CURRENT = 0.5e-6
LOAD_CAP = 2e-12
ZOUT_TARGET = 70.0
UNIT_STACKS = 30
SNUBBER_CAP = 15e-12
SWITCH_LENGTH = 1.6e-6
UNIT = (30e-6, 6e-6)
UNIT_CASCODE = (30e-6, 1e-6)
VDS_SLOW_CODE0 = 0.22
VDS_FAST_CODE8 = 0.30
MIM_DENSITY = 1.5e-3


def ngspice(body, corner="tt", cell=False):
    extra = [".option method=gear reltol=1e-4"] + ([f".include {CELL}"] if cell else [])
    return kit.run("ptat_ref sizing", body, corner, extra)


mos = kit.mos
rppd_length = kit.rppd_length


def solve(function, target, low, high):
    for _ in range(60):
        middle = math.sqrt(low * high)
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def cascode_vgs(source, replica_source):
    # vgs of the core's collector cascodes and of the replica, each source lifted off the bulk
    currents = (REPLICA_CURRENT,) + CASCODE_CURRENTS
    sources = (replica_source,) + (source,) * len(CASCODE_CURRENTS)
    lines = []
    for k, (current, lift) in enumerate(zip(currents, sources)):
        width = 4e-6 if k == 0 else CASCODE_WIDTH
        lines += [f"vs{k} s{k} 0 {lift:g}", f"i{k} 0 d{k} {current:g}",
                  mos(f"n{k}", "nmos", f"d{k}", f"d{k}", f"s{k}", "0", width, 1e-6)]
    lines += [".control", "op"] + [f"echo \"vgs{k} = $&v(d{k})\"" for k in range(len(currents))] + [".endc"]
    result = ngspice("\n".join(lines))
    return [result[f"vgs{k}"] - lift for k, lift in enumerate(sources)]


def unit_gate_cap():
    return kit.gate_cap([
        "vdd vdd 0 2.5",
        "vg g 0 dc 0.65 ac 1",
        "vc c 0 1.25",
        mos("u", "pmos", "a", "g", "vdd", "vdd", *UNIT),
        mos("c", "pmos", "d", "c", "a", "vdd", *UNIT_CASCODE),
        "vd d 0 1.2",
    ], ngspice)


def unit_drive(corner, current, vds):
    # gate drive and transconductance of the unit device at its working vds
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        f"vd vdd d {vds:g}",
        "vg vdd g 1.5",
        mos("u", "pmos", "d", "g", "vdd", "vdd", *UNIT),
        ".control",
        "dc vg 0.8 2.7 0.005",
        "let id = -i(vd)",
        f"meas dc vsg when id={current:g}",
        f"meas dc vsg2 when id={current * 1.02:g}",
        "let gm = 0.02 * " + f"{current:g}" + " / (vsg2 - vsg)",
        "echo \"vsg = $&vsg\"",
        "echo \"gm = $&gm\"",
        ".endc",
    ])
    result = ngspice(body, corner)
    return result["vsg"], result["gm"]


def switch_resistance(corner, length, gate):
    # on resistance of one 1u trim switch finger near vds = 0
    body = "\n".join([
        f"vg g 0 {gate}",
        "vd d 0 10m",
        mos("s", "nmos", "d", "g", "0", "0", 1e-6, length),
        ".control",
        "op",
        "let r = 10m / abs(i(vd))",
        "echo \"r = $&r\"",
        ".endc",
    ])
    return ngspice(body, corner)["r"]


def snubber_density():
    # inversion capacitance of an sg13_hv nmos with its gate at v_bb
    side = 10e-6
    cap = kit.gate_cap([f"vg g 0 dc {VBB_TARGET} ac 1", mos("c", "nmos", "0", "g", "0", "0", side, side)], ngspice)
    return cap / (side * side * 1e12)


def calibrate():
    # the cell itself at code 8, to pin i8 on the core resistor
    body = "\n".join([
        "xref vdda vddd 0 0 0 0 vddd vbb vcol vtp vtpc vbn idac ptat_ref",
        "vdd vdda 0 pwl(0 0 10u {vdd})",
        "vdl vddd 0 {vddd}",
        mos("u", "pmos", "a", "vtp", "vdda", "vdda", *UNIT),
        mos("uc", "pmos", "d", "vtpc", "a", "vdda", *UNIT_CASCODE),
        "vu d 0 pwl(0 0 10u 1.2)",
        "vi vdda idac 1.0",
        ".control",
        "tran 20n 40u uic",
        "meas tran itune avg i(vu) from=35u to=40u",
        "meas tran idac avg i(vi) from=35u to=40u",
        "meas tran vbb avg v(vbb) from=35u to=40u",
        "echo \"itune = $&itune\"",
        "echo \"idac = $&idac\"",
        "echo \"vbb = $&vbb\"",
        ".endc",
    ])
    return ngspice(body, cell=True)


def main():
    print("ptat_ref sizing, unit npn13G2 and sg13_hv tables at 27 C, sweeps where a table falls short")
    if not (tables.TABLES / "npn.csv").is_file():
        tables.generate()

    unit = I8 / TRIM_UNITS
    branch = SINK_DIODE_UNITS * unit / CORE_TO_SINK
    print(f"\ntrim unit {unit * 1e9:.1f} nA: {FIXED_UNITS} fixed plus 8/4/2/1, step {100 / TRIM_UNITS:.2f}% of code 8")
    print(f"  code 0 {100 * (FIXED_UNITS / TRIM_UNITS - 1):+.1f}%, code 15 {100 * ((FIXED_UNITS + 15) / TRIM_UNITS - 1):+.1f}%")

    # switches under the sink units
    # the bits switch from vddd, the fixed units and the diode's replica from vdda, so the
    # reference runs before vddd; the vdda switches are longer for the same drop
    bit = switch_resistance("tt", 0.5e-6, kit.CORNERS["tt"][6])
    length = 0.5e-6 * bit / switch_resistance("tt", 0.5e-6, kit.CORNERS["tt"][5])
    print(f"  trim switch 1u/0.5u at vddd {bit / 1e3:.1f} kohm, matched at tt by 1u/{length * 1e6:.2f}u on vdda; "
          f"1u/{SWITCH_LENGTH * 1e6:g}u is used, which favours slow_cold where vddd is lowest")
    for corner in ("tt", "slow_cold", "fast_hot"):
        low = switch_resistance(corner, 0.5e-6, kit.CORNERS[corner][6])
        high = switch_resistance(corner, SWITCH_LENGTH, kit.CORNERS[corner][5])
        print(f"  {corner}: drop of a unit {unit * low * 1e3:.2f} mV on a bit, {unit * high * 1e3:.2f} mV on 1u/{SWITCH_LENGTH * 1e6:g}u")

    # delta-vbe cell
    delta = float(tables.vbe_at(branch) - tables.vbe_at(branch / 8))
    core = delta / branch
    print(f"\ncore branch {branch * 1e6:.3f} uA, so the sink diode of {SINK_DIODE_UNITS} units takes {CORE_TO_SINK} branches")
    print(f"  delta vbe of 1 and 8 units {delta * 1e3:.2f} mV, r1 {core / 1e3:.1f} kohm, "
          f"rppd w=1u l={rppd_length(core, 1e-6) * 1e6:.1f}u")
    pmos = branch / 5
    print(f"  pmos unit w={PMOS_UNIT * 1e6:g}u l=10u at {pmos * 1e6:.4f} uA, m=5 per branch")

    # two vbe string
    string = solve(lambda current: 2 * float(tables.vbe_at(current)), VBB_TARGET, 1e-8, 1e-4)
    replica_units = round(REPLICA_BIAS / unit)
    string_units = math.ceil((STRING_CURRENT + 2 * replica_units * unit) / pmos)
    print(f"\nv_bb string: 2 vbe = {VBB_TARGET} V at {string * 1e6:.2f} uA per unit")
    print(f"  xp4 m={string_units} gives {string_units * pmos * 1e6:.2f} uA: {replica_units} sink units "
          f"({replica_units * unit * 1e6:.2f} uA) each for the m1 replica and the vcol drop, "
          f"{(string_units * pmos - 2 * replica_units * unit) * 1e6:.2f} uA left for the string")
    cold, hot = (2 * float(tables.vbe_at(string, temp)) for temp in (0.0, 85.0))
    print(f"  v_bb {cold:.3f} V at 0 C and {hot:.3f} V at 85 C")

    # flat dac unit
    vbe_current = 5 * pmos
    vbe = {temp: float(tables.vbe_at(vbe_current * (273.15 + temp) / 300.15, temp)) for temp in (0.0, 27.0, 85.0)}
    vbe_slope = (vbe[85.0] - vbe[0.0]) / 85 / vbe[27.0]
    ptat_slope = 1 / 300.15
    share = ptat_slope / (ptat_slope - vbe_slope)
    r_vbe = vbe[27.0] / (share * DAC_UNIT)
    ptat_units = (1 - share) * DAC_UNIT / unit
    print(f"\nflat dac unit {DAC_UNIT * 1e6:.2f} uA: vbe slope {vbe_slope * 1e6:.0f} ppm/K at {vbe_current * 1e6:.2f} uA "
          f"(five pmos units), "
          f"vbe/r share {share:.2f}")
    print(f"  vbe/r {share * DAC_UNIT * 1e6:.2f} uA, r {r_vbe / 1e3:.0f} kohm, ptat share {ptat_units:.1f} sink units")

    # vbb buffer
    gm1 = float(tables.gm_id_at("pmos", 1e-6, BUFFER_BIAS / 40e-6)) * BUFFER_BIAS
    gm2 = SHUNT_CURRENT / float(tables.nvt_at(SHUNT_CURRENT))
    omega = 2 * math.pi * 1e6
    cx = gm1 * gm2 * ZOUT_TARGET / omega
    print(f"\nvbb buffer: m1 40u/1u at {BUFFER_BIAS * 1e6:g} uA gm {gm1 * 1e6:.0f} uS, q2 at {SHUNT_CURRENT * 1e6:g} uA "
          f"gm {gm2 * 1e6:.0f} uS")
    print(f"  zout at 1 MHz is w cx / (gm1 gm2), {ZOUT_TARGET:g} ohm allows {cx * 1e15:.0f} fF at x in all, most of it parasitic")
    resonance = math.sqrt(gm1 * gm2 / (cx * LOAD_CAP))
    snubber = 1 / (1.4 * resonance * LOAD_CAP)
    print(f"  resonance with {LOAD_CAP * 1e12:g} pF near {resonance / 2 / math.pi / 1e6:.0f} MHz, "
          f"snubber near {snubber:.0f} ohm with a capacitor several times the load")
    top_units = round((BUFFER_BIAS + SHUNT_CURRENT) / pmos)
    print(f"  top source {top_units} pmos units ({top_units * pmos * 1e6:.1f} uA), built as 16 of 4u/5u so the cell "
          f"gate carries a quarter of their area; m1 sink {round(BUFFER_BIAS / unit)} sink units")
    density = snubber_density()
    print(f"  snubber {SNUBBER_CAP * 1e12:g} pF as an sg13_hv nmos in inversion at v_bb, {density * 1e15:.2f} fF/um2, "
          f"{SNUBBER_CAP / density:.0f} um2 of gate, no mim")

    # collector cascode rail
    source = VBB_TARGET - CASCODE_DROP
    drop = 0.1
    for _ in range(3):
        replica, *cascodes = cascode_vgs(source, VBB_TARGET - drop)
        drop = CASCODE_DROP - (cascodes[1] - replica)
    print(f"\nvcol: cascode {CASCODE_WIDTH * 1e6:g}u/1u vgs at "
          + "/".join(f"{current * 1e6:g}" for current in CASCODE_CURRENTS) + " uA "
          + "/".join(f"{value:.3f}" for value in cascodes) + f" V, replica 4u/1u at {REPLICA_CURRENT * 1e6:g} uA {replica:.3f} V")
    print(f"  replica source {drop:.3f} V below v_bb, rk {drop / RAIL_SHUNT / 1e3:.0f} kohm at {RAIL_SHUNT * 1e6:g} uA, "
          f"rppd w=0.5u l={rppd_length(drop / RAIL_SHUNT, 0.5e-6) * 1e6:.0f}u")
    print(f"  replica {round(REPLICA_CURRENT / pmos)} pmos units, sink {round((REPLICA_CURRENT + RAIL_SHUNT) / unit)} units")

    # tune reference and cascode bias
    gate = unit_gate_cap()
    load = UNIT_STACKS * gate
    slow_vsg, slow_gm = unit_drive("slow_cold", 0.69 * 0.83 * I8, VDS_SLOW_CODE0)
    fast_vsg, fast_gm = unit_drive("fast_hot", 1.32 * I8, VDS_FAST_CODE8)
    print(f"\nunit gate {gate * 1e12:.2f} pF, {UNIT_STACKS} stacks {load * 1e12:.0f} pF on vtp")
    print(f"  unit vsg {slow_vsg:.2f} V at slow_cold code 0 with vds {VDS_SLOW_CODE0} V, "
          f"{fast_vsg:.2f} V at fast_hot code 8 with vds {VDS_FAST_CODE8} V, gm {fast_gm * 1e6:.1f} uS")
    print(f"  the reference stack is a plain diode through its cascode: the trim sinks charge the "
          f"{load * 1e12:.0f} pF of vtp at the unit's gm, a pole near {slow_gm / load / 2 / math.pi / 1e3:.0f} kHz at slow_cold")
    ratio = 1.32 / (0.69 * 0.83)
    trimmed = (VDS_FAST_CODE8 - VDS_SLOW_CODE0) / (ratio - 1) / 0.69 / 0.83
    fixed = VDS_SLOW_CODE0 - trimmed * 0.69 * 0.83
    print(f"  vtpc drop {fixed:.3f} V fixed plus {trimmed:.3f} V at code 8 that follows i_tune")
    quarter = I8 / 4
    r_drop = trimmed / quarter
    flat = fixed / r_drop
    mirror = share * flat
    print(f"  trimmed part from quarter units ({quarter * 1e6:.2f} uA at code 8), rf {r_drop / 1e3:.1f} kohm, "
          f"rppd w=0.5u l={rppd_length(r_drop, 0.5e-6) * 1e6:.0f}u")
    print(f"  fixed part {flat * 1e6:.2f} uA: vbe/r share {mirror * 1e6:.2f} uA from a second follower "
          f"w={4e-6 * mirror / (share * DAC_UNIT) * 1e6:.2f}u beside the 4u one, ptat share {(flat - mirror) / unit:.1f} units")
    total = share * DAC_UNIT + mirror
    print(f"  vbe/r resistor then carries {total * 1e6:.2f} uA, {vbe[27.0] / total / 1e3:.0f} kohm, "
          f"rppd w=0.5u l={rppd_length(vbe[27.0] / total, 0.5e-6) * 1e6:.0f}u")

    # check on the cell as drawn
    result = calibrate()
    scale = result["itune"] / I8
    print(f"\ncell at tt: i_tune code 8 {result['itune'] * 1e6:.3f} uA, idac {result['idac'] * 1e6:.3f} uA, "
          f"v_bb {result['vbb']:.3f} V")
    print(f"  r1 for exactly {I8 * 1e6:g} uA: scale its length by {scale:.4f}")


if __name__ == "__main__":
    main()
