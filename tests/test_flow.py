import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

DRC_REPORT = """\
violation type: Metal Spacing
\tsrcs: net:_106_
\tbbox = (68.0600, 88.7200) - (68.2600, 88.8950) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:_077_ net:net29
\tbbox = (55.1400, 61.8850) - (55.3000, 62.0600) on Layer Metal2
violation type: Short
\tsrcs: net:level\\[1\\] net:_087_
\tbbox = (50.7750, 50.9650) - (50.9800, 51.1400) on Layer Metal3
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 16 violations.
[INFO DRT-0199]   Number of violations = 16.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 3 violations.
[INFO DRT-0199]   Number of violations = 3.
[INFO ANT-0002] Found 4 net violations.
[INFO ANT-0001] Found 5 pin violations.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 3 pin violations.
"""


def lyrdb(rules, items):
    categories = "".join(
        f"<category><name>{rule}</name><description>{rule} rule</description><categories/></category>"
        for rule in rules)
    markers = "".join(
        f"<item><tags/><category>'{rule}'</category><cell>seq</cell><values>"
        f"<value>polygon: (0,0;0,1;1,1;1,0)</value></values></item>"
        for rule in items)
    return (f"<?xml version='1.0' encoding='utf-8'?><report-database><top-cell>seq</top-cell>"
            f"<categories>{categories}</categories><cells/><items>{markers}</items></report-database>")


def write(path, text):
    path.write_text(text)
    return path


# detailed routing

def test_route_violations_counted(tmp_path):
    report = write(tmp_path / "5_route_drc.rpt", DRC_REPORT)
    log = write(tmp_path / "5_2_route.log", ROUTE_LOG)
    assert flow.route_violations(report, log) == 3


def test_clean_route_has_an_empty_report(tmp_path):
    report = write(tmp_path / "5_route_drc.rpt", "")
    log = write(tmp_path / "5_2_route.log", "[INFO DRT-0199]   Number of violations = 0.\n")
    assert flow.route_violations(report, log) == 0


def test_missing_route_report_fails(tmp_path):
    log = write(tmp_path / "5_2_route.log", ROUTE_LOG)
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path / "5_route_drc.rpt", log)


def test_route_log_without_count_fails(tmp_path):
    report = write(tmp_path / "5_route_drc.rpt", "")
    log = write(tmp_path / "5_2_route.log", "[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, log)


def test_route_report_and_log_must_agree(tmp_path):
    report = write(tmp_path / "5_route_drc.rpt", DRC_REPORT.split("violation type: Short")[0])
    log = write(tmp_path / "5_2_route.log", ROUTE_LOG)
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, log)


# antenna

def test_last_antenna_check_counts(tmp_path):
    assert flow.antenna_violations(write(tmp_path / "route.log", ROUTE_LOG)) == 2


def test_missing_antenna_check_fails(tmp_path):
    log = write(tmp_path / "route.log", "[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(log)


def test_antenna_nets_without_pins_fail(tmp_path):
    log = write(tmp_path / "route.log",
                "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n")
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(log)


# klayout report databases

def test_lyrdb_items_by_rule(tmp_path):
    path = write(tmp_path / "full.lyrdb", lyrdb(["M1.b", "M2.a", "Cnt.a"], ["M1.b", "M2.a", "M1.b"]))
    assert flow.lyrdb_violations(path, 3) == {"M1.b": 2, "M2.a": 1}


def test_clean_lyrdb(tmp_path):
    path = write(tmp_path / "full.lyrdb", lyrdb(["M1.b", "M2.a"], []))
    assert flow.lyrdb_violations(path, 2) == {}


def test_lyrdb_of_too_few_rules_fails(tmp_path):
    path = write(tmp_path / "full.lyrdb", lyrdb(["M1.b"], []))
    with pytest.raises(flow.FlowError):
        flow.lyrdb_violations(path, 2)


def test_truncated_lyrdb_fails(tmp_path):
    text = lyrdb(["M1.b", "M2.a"], ["M1.b"])
    path = write(tmp_path / "full.lyrdb", text[: len(text) // 2])
    with pytest.raises(flow.FlowError):
        flow.lyrdb_violations(path, 2)


def test_missing_lyrdb_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.lyrdb_violations(tmp_path / "full.lyrdb", 1)


def test_lyrdb_without_items_fails(tmp_path):
    text = lyrdb(["M1.b", "M2.a"], []).replace("<items></items>", "")
    with pytest.raises(flow.FlowError):
        flow.lyrdb_violations(write(tmp_path / "full.lyrdb", text), 2)


# timing

def test_slacks_read_with_sign():
    assert flow.slacks("setup_slack 8.818734436754422\nhold_slack -0.0431\n") == (
        pytest.approx(8.8187344), pytest.approx(-0.0431))


def test_untimed_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.slacks("setup_slack 1e+30\nhold_slack 0.4\n")


def test_missing_hold_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.slacks("setup_slack 8.8\n")


def test_garbled_slack_line_fails():
    with pytest.raises(flow.FlowError):
        flow.slacks("setup_slack 8.8\nhold_slack 0.4\nworst slack max 8.82\n")


@pytest.mark.parametrize("value", ["nan", "INF", "0.4ns", "-"])
def test_unparsed_slack_value_fails(value):
    with pytest.raises(flow.FlowError):
        flow.slacks(f"setup_slack 8.8\nhold_slack {value}\n")


def test_annotation():
    clean = "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"
    assert flow.annotated(clean)
    assert not flow.annotated(clean.replace("Found 0 unannotated", "Found 4 unannotated"))
    with pytest.raises(flow.FlowError):
        flow.annotated("Found 0 unannotated drivers.\n")


def test_setup_warnings():
    text = ("Warning: There are 7 unconstrained endpoints.\n  code[0]\n  done\n"
            "Warning: There are 1 input ports missing set_input_delay.\n  rst_n\n")
    assert len(flow.setup_warnings(text)) == 2
    assert flow.setup_warnings("") == []


def test_flow_variables():
    text = "RESULTS_DIR: ./results/ihp-sg13g2/seq/base\nSLOW_LIB_FILES: /lib/slow.lib \n"
    assert flow.make_variables(text, ["RESULTS_DIR", "SLOW_LIB_FILES"]) == {
        "RESULTS_DIR": "./results/ihp-sg13g2/seq/base", "SLOW_LIB_FILES": "/lib/slow.lib"}
    with pytest.raises(flow.FlowError):
        flow.make_variables("SLOW_LIB_FILES: \n", ["SLOW_LIB_FILES"])


def test_report_refuses_nan(capsys):
    flow.report("hold_slack_ns", 0.150061)
    assert capsys.readouterr().out == "hold_slack_ns = 0.150061\n"
    with pytest.raises(flow.FlowError):
        flow.report("hold_slack_ns", float("nan"))
