import pytest

from sizing import mim


def write(folder, name, text):
    (folder / name).write_text(text)


def test_hierarchy_multiplied_out(tmp_path):
    write(tmp_path, "leaf.spice", ".subckt leaf a b\nxc a b cap_cmim w=10u l=20u ; 200 um2\nxr a b rppd w=1u l=2u\n.ends\n")
    write(tmp_path, "mid.spice", ".subckt mid a b\nx1 a b leaf m=3\nxc a b cap_cmim w=5u\n+ l=5u m=2\n.ends\n")
    write(tmp_path, "top.spice", ".subckt onevra a b\nxm1 a b mid\nxm2 a b mid\nxl a b leaf\n.ends\n")
    blocks = mim.budget(mim.read_subcircuits(tmp_path))
    assert blocks["mid"][0] == 2
    assert blocks["mid"][1] == pytest.approx(2 * (3 * 200 + 2 * 25))
    assert blocks["leaf"][1] == pytest.approx(200)
    assert blocks["mid"][2] == pytest.approx(200)


def test_missing_subcircuit_fails(tmp_path):
    write(tmp_path, "top.spice", ".subckt onevra a b\nx1 a b missing\n.ends\n")
    with pytest.raises(ValueError):
        mim.budget(mim.read_subcircuits(tmp_path))


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        mim.value("7x.5u")
    assert mim.value("70.8u") == pytest.approx(70.8e-6)
    assert mim.value("1meg") == pytest.approx(1e6)
