import pytest

from onevra.ngspice import PINS

PORTS = "vdda vddd vss inp inn outp outn " + " ".join(PINS)

SHARED_BLOCKS = """
.subckt ptat_ref vdda vss vbb vbn
xq1 vbb vbb vss vss npn13G2 Nx=1
xm vbn vbn vss vss sg13_hv_nmos w=1u l=1u
.ends

.subckt level_shifter vdda vddd vss in out
xp out in vdda vdda sg13_hv_pmos w=1u l=1u
.ends

* the base-line follower xqf and the outputs of both halves
.subckt bias_dac vdda vss vbn xp xn
xqf fc nf vb vss npn13G2 Nx=1 ; shared
xfc vdda vbn fc vss sg13_hv_nmos w=20u l=1u
xqs qc vb vss vss npn13G2 Nx=1
xbp xp qc vdda vdda sg13_hv_pmos w=208u l=2u
xlp xp qc vdda vdda sg13_hv_pmos w=208u l=2u
xbn xn qc vdda vdda sg13_hv_pmos w=208u l=2u
xln xn qc vdda vdda sg13_hv_pmos w=208u l=2u
.ends
"""

NPN16 = ".subckt npn16 c b e vss\n" + "".join(f"xq{k} c b e vss npn13G2 Nx=1\n" for k in range(1, 17)) + ".ends\n"

SCHEMATIC = f"""* a small macro with the schematic's hierarchy
.subckt onevra {PORTS}
xref vdda vss vbb vbn ptat_ref
xlsz vdda vddd vss zero zero_h level_shifter
xdac vdda vss vbn xp xn bias_dac
xinp vdda vss inp xp vep vbb vbn zero_h log_input
xoutp vdda vss v3p vbb outp vbn log_output
xinn vdda vss inn xn ven vbb vbn zero_h log_input
xoutn vdda vss v3n vbb outn vbn log_output
xcore vdda vss vep ven v3p v3n core_pair
cw_vbb vbb vss 0.5p
.ends
{SHARED_BLOCKS}
.subckt log_input vdda vss pin x ve vbb vbn zero
xsw pin zero x vdda sg13_hv_pmos w=20u l=0.45u
xqi x vbb ve vss npn16 ; q_i
xmf vdda x nf vss sg13_hv_nmos w=20u
+ l=1u
xmfb nf vbn vss vss sg13_hv_nmos w=4u l=8u $ bias
xqf ve nf vss vss npn13G2 Nx=4
cw_x x vss 100f
.ends

.subckt log_output vdda vss v3 vbb out vbn
xqef1 cf v3 eo vss npn16
xmf vdda cf nf vss sg13_hv_nmos w=20u l=1u
xmfb nf vbn vss vss sg13_hv_nmos w=4u l=8u
xqfb eo nf vss vss npn13G2 Nx=8
xqo1 out vbb eo vss npn16
xqo2 out vbb eo vss npn16
.ends

.subckt core_pair vdda vss vep ven v3p v3n
xp vdda vss vep v3p ld_core
xn vdda vss ven v3n ld_core
.ends

.subckt ld_core vdda vss ve n3
xt1a n1 n1 ve vss npn16
xt1b k1 n1 e2 vss npn16
xt2a n2 n2 e1 vss npn16
xt2b k2 n2 e3 vss npn16
xt3a n3 n3 e2 vss npn16
xf1 vdda vss n1 e1 follower
xf2 vdda vss n2 e2 follower
xf3 vdda vss n3 e3 follower
xsu1 vdda vdda n1 vss sg13_hv_nmos w=0.5u l=4u
.ends

.subckt follower vdda vss b e
xq c b e vss npn16
xmf vdda c nf vss sg13_hv_nmos w=20u l=1u
xqfb1 e nf vss vss npn13G2 Nx=1
xqfb2 e nf vss vss npn13G2 Nx=1
.ends
{NPN16}"""


def rows_of_half(h):
    """Devices of both pairs and the core of one half as an extraction sees them: (cell, nets, model, role)."""
    npn = "npn13g2 nx=1 selft=0"
    rows = [("input_pair", f"in{h} zero x{h} vdda", "sg13_hv_pmos w=20u l=0.45u", None)]
    rows += [("input_pair", f"x{h} vbb ve{h} vss", npn, f"q_i_{h}")] * 16

    # drain and source swapped, as Magic often writes them
    rows += [("input_pair", f"x{h}_nf x{h} vdda vss", "sg13_hv_nmos w=20u l=1u", None)]
    rows += [("input_pair", f"ve{h} x{h}_nf vss vss", "npn13g2 nx=4 selft=0", f"q_f_{h}")]
    rows += [("output_pair", f"out{h} vbb x{h}_eo vss", npn, f"q_o_{h}")] * 32
    rows += [("output_pair", f"x{h}_cf v3{h} x{h}_eo vss", npn, f"q_ef1_{h}")] * 16
    rows += [("output_pair", f"x{h}_eo x{h}_nf vss vss", "npn13g2 nx=8 selft=0", f"q_fbo_{h}")]
    rows += [("output_pair", f"vdda x{h}_cf x{h}_nf vss", "sg13_hv_nmos w=20u l=1u", None)]
    terms = [(f"x{h}_n1", f"x{h}_n1", f"ve{h}"), (f"x{h}_k1", f"x{h}_n1", f"x{h}_e2"),
             (f"x{h}_n2", f"x{h}_n2", f"x{h}_e1"), (f"x{h}_k2", f"x{h}_n2", f"x{h}_e3"),
             (f"v3{h}", f"v3{h}", f"x{h}_e2")]
    for c, b, e in terms:
        rows += [("core_pair", f"{c} {b} {e} vss", npn, None)] * 16
    bases = (f"x{h}_n1", f"x{h}_n2", f"v3{h}")
    for k, base in enumerate(bases, 1):
        rows += [("core_pair", f"x{h}_xf{k}_c {base} x{h}_e{k} vss", npn, f"q_ef_{k}_{h}")] * 16
        rows += [("core_pair", f"x{h}_e{k} x{h}_xf{k}_nf vss vss", npn, f"q_fb_{k}_{h}")] * 2
        rows += [("core_pair", f"vdda x{h}_xf{k}_c x{h}_xf{k}_nf vss", "sg13_hv_nmos w=20u l=1u", None)]
    return rows


def extracted():
    """A small macro whose pairs and core are flat, numbered and interleaved, as Magic extracts them,
    with the names of every role's devices."""
    cells = {"input_pair": "vdda vss inp inn xp xn vep ven vbb vbn zero",
             "output_pair": "vdda vss v3p v3n vbb outp outn vbn",
             "core_pair": "vdda vss vep ven v3p v3n"}
    lines, roles = {cell: [] for cell in cells}, {}
    halves = [rows_of_half(h) for h in "pn"]
    for row in [row for pair in zip(*halves) for row in pair]:
        cell, nets, model, role = row
        name = f"X{len(lines[cell])}"
        lines[cell].append(f"{name} {nets} {model}")
        if role:
            roles.setdefault(role, []).append(f"{name.lower()}")

    # coupling between the halves, which must not join them
    lines["input_pair"].append("C0 xp_nf xn_nf 1.5e-16")
    lines["output_pair"].append("C0 xp_eo xn_eo 2e-16")
    text = f""".subckt onevra {PORTS}
xref vdda vss vbb vbn ptat_ref
xlsz vdda vddd vss zero zero_h level_shifter
xdac vdda vss vbn xp xn bias_dac
xin vdda vss inp inn xp xn vep ven vbb vbn zero_h input_pair
xout vdda vss v3p v3n vbb outp outn vbn output_pair
xcore vdda vss vep ven v3p v3n core_pair
.ends
{SHARED_BLOCKS}"""
    for cell, ports in cells.items():
        text += f".subckt {cell} {ports}\n" + "\n".join(lines[cell]) + f"\n.ends {cell}\n"
    return text, roles


@pytest.fixture
def schematic(tmp_path):
    path = tmp_path / "schematic.spice"
    path.write_text(SCHEMATIC)
    return path


@pytest.fixture
def flat(tmp_path):
    """The extracted macro's netlist and the block path of every role's devices."""
    text, roles = extracted()
    path = tmp_path / "extracted.spice"
    path.write_text(text)
    blocks = {"q_i": "xin", "q_f": "xin", "q_o": "xout", "q_ef1": "xout", "q_fbo": "xout"}
    paths = {role: [f"xdut.{blocks.get(role.rsplit('_', 1)[0], 'xcore')}.{name}" for name in names]
             for role, names in roles.items()}
    return path, paths
