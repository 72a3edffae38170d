#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "seq.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
WORK = ROOT / "build" / "flow"
CORNERS = ("slow", "fast")

FLOW_MINUTES = 20
DRC_MINUTES = 10
STA_MINUTES = 5

# a deck that reads nothing still writes a report, so each must list at least this many rules
LEAST_DRC_RULES = 100
LEAST_ANTENNA_RULES = 10


class FlowError(Exception):
    pass


def report(name, value):
    if not math.isfinite(value):
        raise FlowError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def run(command, log, cwd, minutes, env=None):
    """Run a step with its output in log; a failure or time-out raises."""
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {minutes} minutes, see {log}")
    return result.returncode


def tail(path, lines=30):
    text = Path(path).read_text(errors="replace").splitlines()
    return "\n".join(text[-lines:])


# report readers

def route_violations(drc_report, route_log):
    """Violations left by the detailed router, counted in its report and checked against its log."""
    drc_report, route_log = Path(drc_report), Path(route_log)
    if not drc_report.is_file():
        raise FlowError(f"no detailed routing report {drc_report}")
    counted = sum(1 for line in drc_report.read_text().splitlines()
                  if line.startswith("violation type:"))

    totals = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log.read_text())
    if not totals:
        raise FlowError(f"no violation count in {route_log}")
    if int(totals[-1]) != counted:
        raise FlowError(f"{route_log} ends with {totals[-1]} violations, {drc_report} lists {counted}")
    return counted


def antenna_violations(route_log):
    """Nets that break the antenna rules in the router's last check_antennas."""
    text = Path(route_log).read_text()
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text)
    if not nets or not pins:
        raise FlowError(f"no antenna check in {route_log}")
    if (int(nets[-1]) == 0) != (int(pins[-1]) == 0):
        raise FlowError(f"{route_log} has {nets[-1]} antenna nets but {pins[-1]} pins")
    return int(nets[-1])


def lyrdb_violations(path, least_rules):
    """Items of a KLayout report database, by rule."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no DRC report {path}")
    try:
        database = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"{path} can't be read: {error}")

    rules = database.findall("categories/category")
    if len(rules) < least_rules:
        raise FlowError(f"{path} lists {len(rules)} rules, fewer than {least_rules}")

    items = database.find("items")
    if items is None:
        raise FlowError(f"{path} has no items section")
    counts = {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        if not rule:
            raise FlowError(f"{path} has an item without a rule")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def annotated(text):
    """True when report_parasitic_annotation found every driver annotated."""
    counts = {kind: int(count) for count, kind in re.findall(
        r"^Found (\d+) (unannotated|partially unannotated) drivers\.$", text, re.M)}
    if len(counts) != 2:
        raise FlowError("parasitic annotation report is incomplete")
    return all(count == 0 for count in counts.values())


def setup_warnings(text):
    """Warnings of check_setup; it prints nothing for a fully constrained design."""
    return [line for line in text.splitlines() if line.startswith("Warning")]


def slacks(text):
    """Worst setup and hold slack in ns from the session's slack file."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(setup_slack|hold_slack) (\S+)", line.strip())
        if not match:
            raise FlowError(f"unexpected line in slack file: {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise FlowError(f"unexpected line in slack file: {line!r}")
        # opensta gives 1e30 where no path is timed
        if not math.isfinite(value) or abs(value) > 1e3:
            raise FlowError(f"{match.group(1)} is {match.group(2)}, no path was timed")
        values[match.group(1)] = value
    for name in ("setup_slack", "hold_slack"):
        if name not in values:
            raise FlowError(f"no {name} in slack file")
    return values["setup_slack"], values["hold_slack"]


def make_variables(text, names):
    values = dict(re.findall(r"^(\w+): (.*)$", text, re.M))
    missing = [name for name in names if not values.get(name, "").strip()]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    return {name: values[name].strip() for name in names}


# steps

def flow_command(flow_home, *targets):
    return ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={WORK}", *targets]


def build(flow_home, env):
    log = WORK / "make.log"
    if run(flow_command(flow_home, "finish"), log, WORK, FLOW_MINUTES, env) != 0:
        raise FlowError(f"the flow failed:\n{tail(log)}")


def drc(gds, folder, options, least_rules, name):
    script = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    if not script.is_file():
        raise FlowError(f"no DRC runner {script}")
    python = os.environ.get("PYTHON_EXE", sys.executable)
    folder.mkdir(parents=True)
    log = folder / "run.log"
    command = [python, str(script), f"--path={gds}", "--topcell=seq", f"--run_dir={folder}",
               *options]
    code = run(command, log, folder, DRC_MINUTES)

    databases = sorted(folder.glob(f"*_{name}.lyrdb"))
    if len(databases) != 1:
        raise FlowError(f"expected one {name} report in {folder}, found {len(databases)}:\n{tail(log)}")
    counts = lyrdb_violations(databases[0], least_rules)

    # run_drc.py exits 1 on violations too, so only a failure without any is a crash
    if code != 0 and not counts:
        raise FlowError(f"run_drc.py failed with no violations listed:\n{tail(log)}")
    return counts


def sta(corner, liberty, results, env):
    folder = WORK / f"sta_{corner}"
    folder.mkdir()
    corner_env = dict(env, STA_LIBERTY=liberty, STA_ODB=str(results / "6_final.odb"),
                      STA_SDC=str(SDC), STA_SPEF=str(results / "6_final.spef"),
                      STA_DIR=str(folder))
    log = folder / "openroad.log"
    command = ["openroad", "-exit", "-no_init", "-threads", "1", str(STA_SCRIPT)]
    if run(command, log, folder, STA_MINUTES, corner_env) != 0:
        raise FlowError(f"timing at {corner} failed:\n{tail(log)}")

    if not annotated((folder / "annotation.txt").read_text()):
        raise FlowError(f"nets without parasitics at {corner}, see {folder / 'annotation.txt'}")
    warnings = setup_warnings((folder / "check_setup.txt").read_text())
    if warnings:
        raise FlowError(f"constraints incomplete at {corner}: {'; '.join(warnings)}")
    return slacks((folder / "slack.txt").read_text())


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD-flow-scripts in {flow_home}")

    # yosys-abc can hang with a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")

    # Under `make -j` the flow's make would join the caller's job server and build its steps in
    # parallel, and the flow's own rules then miss a file (2_1_floorplan.sdc), so it runs alone.
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(name, None)

    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    log = WORK / "variables.log"
    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    if run(flow_command(flow_home, *[f"print-{name}" for name in names]), log, WORK, 1, env) != 0:
        raise FlowError(f"the flow's settings can't be read:\n{tail(log)}")
    variables = make_variables(log.read_text(), names)
    results = WORK / variables["RESULTS_DIR"]
    reports = WORK / variables["REPORTS_DIR"]
    logs = WORK / variables["LOG_DIR"]

    build(flow_home, env)

    route = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    antenna = antenna_violations(logs / "5_2_route.log")

    # The global density minimums (M1.j to M5.j, AFil.g and GFil.g) are left out, because they
    # hold for the whole chip and the kit's filler fills only inside a seal ring.
    gds = results / "6_final.gds"
    layout = drc(gds, WORK / "drc", ["--mp=1", "--no_density"], LEAST_DRC_RULES, "full")
    kit_antenna = drc(gds, WORK / "antenna", ["--antenna_only"], LEAST_ANTENNA_RULES, "antenna")

    for rule, count in sorted(layout.items()):
        print(f"# drc {rule}: {count}")
    for rule, count in sorted(kit_antenna.items()):
        print(f"# antenna {rule}: {count}")

    setup = {}
    hold = {}
    for corner in CORNERS:
        liberty = variables[f"{corner.upper()}_LIB_FILES"]
        setup[corner], hold[corner] = sta(corner, liberty, results, env)

    drc_count = sum(layout.values())
    kit_antenna_count = sum(kit_antenna.values())
    report("route_violations", route)
    report("drc_violations", drc_count)
    report("antenna_violations", antenna)
    report("drc_antenna_violations", kit_antenna_count)
    report("violations", route + drc_count + antenna + kit_antenna_count)
    for corner in CORNERS:
        report(f"setup_slack_{corner}_ns", setup[corner])
        report(f"hold_slack_{corner}_ns", hold[corner])
    report("setup_slack_ns", min(setup.values()))
    report("hold_slack_ns", min(hold.values()))


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
