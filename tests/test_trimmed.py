import re

import pytest

from onevra import ngspice, trimmed
from onevra.ngspice import ROOT


def cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return netlist


def header(tmp_path, *params):
    path = tmp_path / "header.spice"
    path.write_text("\n".join([".lib models.lib mos_tt", ".temp 27", ".param vdd=2.5", ".param vddd=1.2", *params]) + "\n")
    return path


def definitions(text, name):
    return re.findall(rf"^\.param\b.*\b{name}=(\S+)", text, re.MULTILINE)


def test_step_deck_carries_the_trims(tmp_path):
    text = trimmed.bench_deck(ROOT / "benches" / "step.sp", header(tmp_path), cells(tmp_path),
                              {"trim": 14, "bal": 41, "shape": 17})
    assert definitions(text, "trim") == ["14"]
    assert definitions(text, "bal") == ["41"]
    assert definitions(text, "shape") == ["17"]
    assert definitions(text, "zero") == ["0"]
    assert "benches/macro.inc" not in text and "spice/onevra.spice" in text
    assert text.count("\n.end\n") == 1 and text.endswith(".end\n")
    assert "tran 10n 40u" in text and ".include unit_saves.inc" in text
    assert text.splitlines()[0].startswith("step: ") and "trim 14" in text.splitlines()[0]


def test_the_header_parameters_stand(tmp_path):
    text = trimmed.bench_deck(ROOT / "benches" / "thd.sp", header(tmp_path, ".param code=5", ".param trim=11"),
                              cells(tmp_path), {"trim": 3})
    assert definitions(text, "code") == []
    assert definitions(text, "trim") == []
    assert ".param code=5" in (tmp_path / "header.spice").read_text()
    assert "chgtol=1e-15" in text


def test_a_parameter_line_keeps_its_other_names():
    line = ".param first=6 second=28 rise=20u fall=30u"
    assert ngspice.without(line, {"second", "fall"}) == ".param first=6 rise=20u"
    assert ngspice.without(".param arrive={start + ramp_length}", {"start"}) == ".param arrive={start + ramp_length}"
    assert ngspice.without(".param trim=8", {"trim"}) == ""
    assert ngspice.parameters(".param a=1 b={a + 2}\n* .param c=3\n.param A=4")["a"] == "4"


def test_figures_are_the_lines_that_print_one_number():
    log = "\n".join([
        "quiescent_uw = 407.1",
        "settle_us = -1.5e-01",
        "supply_final = 1.6e-04 from= 2.0e-05 to= 3.0e-05",
        "case: code 1, vdda ramp 1 us",
        "No. of Data Rows : 161",
    ])
    assert trimmed.figures(log) == [("quiescent_uw", 407.1), ("settle_us", -0.15)]


def test_a_bench_trim_set_by_the_run_is_kept(monkeypatch, tmp_path):
    from onevra import ftrim

    monkeypatch.setenv("SIGNOFF_TRIM", "11.0")
    assert ftrim.bench_trim(None) == 11
    monkeypatch.setenv("SIGNOFF_TRIM", "16")
    with pytest.raises(ngspice.SimulationError):
        ftrim.bench_trim(None)


@pytest.mark.parametrize("bench", sorted(trimmed.BENCHES))
def test_every_trimmed_bench_composes_each_case(tmp_path, bench):
    deck_name, _, _, cases = trimmed.BENCHES[bench]
    for case in cases:
        text = trimmed.bench_deck(ROOT / "benches" / deck_name, header(tmp_path), cells(tmp_path), {"trim": 5, **case})
        assert definitions(text, "trim") == ["5"]
        for name, value in case.items():
            assert definitions(text, name) == [str(value)]
        assert "benches/" not in text.replace(str(ROOT / "benches"), "")


def test_start_up_cases_cover_both_ramps_codes_and_supply_orders():
    cases = {(case["ramp"], case["code"], case["vddd_first"]) for case in trimmed.START_CASES}
    assert cases == {(ramp, code, first) for ramp in ("1u", "100u") for code in (1, 31) for first in (1, 0)}
