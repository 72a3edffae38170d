import argparse
import math
import re
import sys
from pathlib import Path

# run as a script, the package root is not on the path yet
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing import kit, tables

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "dac_settle.sp"

UNIT = 4e-6
TARGET_UNIT = 1e-6
I_TUNE = 3.75e-6
LOOP_BIAS = 0.4 * I_TUNE
SLEW_UP = 1.9e6
SLEW_DOWN = 1.4e6
RISE_MARGIN = 1.2
LIFT = 1.25
UP_SHARE = 0.25
MIRROR_LENGTH = 1.5e-6
SWITCH_LENGTH = 0.45e-6
SWITCH_DROP = 0.04
OUTPUT_LENGTH = 2e-6
OUTPUT_GM_ID = 7.0
TOP_CODE = 31
STAGE_DROP = 0.33
STAGE_TAIL = I_TUNE
SLEW_CAPS = 4
BENCH_CORNERS = ("tt", "slow_cold", "fast_hot")


def pmos(name, drain, gate, source, width, length):
    return kit.mos(name, "pmos", drain, gate, source, "vdda", width, length)


def ngspice(body, corner="tt"):
    return kit.run("bias_dac sizing", f"vdda vdda 0 {kit.CORNERS[corner][5]}\n{body}", corner)


def switch_drop(width, corner):
    # switch with its gate at vss, source a diode drop below vdda
    body = "\n".join([
        f"vs s 0 {kit.CORNERS[corner][5] - 0.2:g}",
        pmos("s", "d", "0", "s", width, SWITCH_LENGTH),
        f"id d 0 {TARGET_UNIT:g}",
        ".control",
        "op",
        "let drop = v(s) - v(d)",
        "echo \"drop = $&drop\"",
        ".endc",
    ])
    return ngspice(body, corner)["drop"]


def mos_cap_density(vgs):
    # nmos in inversion, gate against source, drain and bulk tied to vss
    side = 20e-6
    cap = kit.gate_cap([
        f"vg g 0 dc {vgs:g} ac 1",
        kit.mos("c", "nmos", "0", "g", "0", "0", side, side),
    ], ngspice)
    return cap / (side * side)


def main():
    print("bias_dac sizing, one shared target and slew loop, per-half pmos outputs")

    # target array
    width = 12e-6 * TARGET_UNIT / UNIT
    print(f"target unit   w={width * 1e6:g}u l={MIRROR_LENGTH * 1e6:g}u at {TARGET_UNIT * 1e6:g} uA, a quarter of the "
          f"4 uA stack, which is built of four of them")
    drop = switch_drop(1e-6, "slow_cold")
    print(f"switch unit   w=1u l={SWITCH_LENGTH * 1e6:g}u  on drop {drop * 1e3:.1f} mV at slow_cold "
          f"(at most {SWITCH_DROP * 1e3:g} mV)")
    vbe_low = tables.vbe_at(TARGET_UNIT / 2)
    vbe_high = tables.vbe_at(TOP_CODE * TARGET_UNIT / 2)
    print(f"qt and qs     0.5 uA per code and unit, vbe {vbe_low:.3f} to {vbe_high:.3f} V over the codes at 27 C")

    # slew capacitor and limits
    thermal = tables.nvt_at(10e-6)
    up = UP_SHARE * I_TUNE
    rate = SLEW_UP * RISE_MARGIN
    capacitance = up / (rate * thermal)
    density = mos_cap_density(1.4)
    side = math.sqrt(capacitance / SLEW_CAPS / density)
    down = up * SLEW_DOWN / SLEW_UP
    print(f"slew node     i_up {up * 1e9:.0f} nA ({UP_SHARE:g} of i_tune {I_TUNE * 1e6:g} uA), rise "
          f"{rate / 1e6:.2f} e-folds per us for {SLEW_UP / 1e6:g} with {RISE_MARGIN - 1:.0%} margin for the slowest "
          f"trimmed part, fast_hot at trim 3")
    print(f"              n vt {thermal * 1e3:.2f} mV, c {capacitance * 1e12:.1f} pF, nmos cap "
          f"{density * 1e3:.2f} fF/um2 at 1.4 V, {SLEW_CAPS} of {side * 1e6:.1f}u square")
    print(f"              i_dn {down * 1e9:.0f} nA, tail i_up + i_dn = {(up + down) / I_TUNE:.3f} of a unit before the "
          f"mirror's gain, which the bench trims")
    print(f"              small-signal time constant of one bipolar pair: 2 vt over the slew rate, "
          f"{2 / rate * 1e9:.0f} ns, so two gain stages go ahead of the steering pair")

    # gain stages
    resistance = STAGE_DROP / (STAGE_TAIL / 2)
    length = kit.rppd_length(resistance, 0.5e-6)
    gm_id = tables.gm_id_at("pmos", 2e-6, STAGE_TAIL / 2 / 20e-6)
    print(f"gain stages   tail one unit, loads {resistance / 1e3:.0f} kOhm (rppd w=0.5u l={length * 1e6:.0f}u), drop "
          f"{STAGE_DROP} V, pair 20u/2u at gm/id {gm_id:.1f}, gain {gm_id * STAGE_TAIL / 2 * resistance:.1f} a stage")
    steering = tables.gm_id_at("pmos", 0.45e-6, up / 19e-6)
    gain = (gm_id * STAGE_TAIL / 2 * resistance) ** 2
    print(f"              steering pair at gm/id {steering:.1f} swings over about {4 / steering * 1e3:.0f} mV, "
          f"{4 / steering / gain * 1e3:.1f} mV at the input against n vt {thermal * 1e3:.1f} mV")

    # output mirror
    density = tables.load_mos("pmos", OUTPUT_LENGTH)
    index = min(range(len(density["gm_id"])), key=lambda k: abs(density["gm_id"][k] - OUTPUT_GM_ID))
    per_width = density["id_w"][index]
    unit_width = TOP_CODE * TARGET_UNIT / per_width
    print(f"output unit   {TARGET_UNIT * 1e6:g} uA per code at gm/id {OUTPUT_GM_ID:g} at code {TOP_CODE}, "
          f"l={OUTPUT_LENGTH * 1e6:g}u: w={unit_width * 1e6:.0f}u, vdsat about {2 / OUTPUT_GM_ID:.2f} V for the 0.45 V "
          f"compliance")
    print(f"              diode and bias 4 units each per half: w={4 * unit_width * 1e6:.0f}u, lift {LIFT:g} of "
          f"the bias: w={4 * LIFT * unit_width * 1e6:.0f}u")


def settle(corner, trim):
    """Run the block bench at one corner and return its figures."""
    body = []
    for line in BENCH.read_text().splitlines()[1:]:
        if line.strip().lower() == ".end":
            continue
        match = re.match(r"\.include\s+(\S+)", line)
        if match:
            line = f".include {ROOT / match.group(1)}"
        body.append(line)
    text = "\n".join(body).replace(".param trim=8", f".param trim={trim}")
    return kit.run("dac_settle", text, corner)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", action="store_true", help="run benches/dac_settle.sp instead of the sizing")
    parser.add_argument("--corner", choices=BENCH_CORNERS, action="append")
    parser.add_argument("--trim", type=int, default=8)
    args = parser.parse_args()
    if args.bench:
        for corner in args.corner or BENCH_CORNERS:
            figures = settle(corner, args.trim)
            print(f"dac_settle {corner} trim {args.trim}: "
                  + ", ".join(f"{name}={value:.4g}" for name, value in figures.items()))
    else:
        main()
