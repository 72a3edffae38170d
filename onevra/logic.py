import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from onevra.ngspice import ROOT, SimulationError, report

RTL = ROOT / "rtl"
DESIGN = RTL / "seq.sv"
TIMEOUT = 600
SHOWN = 20

FIGURE = re.compile(r"\s*(\w+)\s*=(.*)$")


def counts(text, names, source):
    """Counts that a bench printed as 'name = N', each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.group(1), match.group(2).strip()
        if name in found:
            raise SimulationError(f"{source}: {name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise SimulationError(f"{source}: garbled line: {line.strip()}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{source}: no {' or '.join(missing)} line")
    return found


def execute(command, folder, name):
    """Run one tool in folder, keep its output in NAME.log and return it; any failure raises."""
    if not shutil.which(command[0]):
        raise SimulationError(f"{command[0]} not found")
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(
            command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, errors="replace", timeout=TIMEOUT,
        )
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name} ran over {TIMEOUT} s") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n  ".join(result.stdout.strip().splitlines()[-SHOWN:])
        raise SimulationError(f"{name} exited with {result.returncode}:\n  {tail}")
    return result.stdout


def show(text, marker):
    lines = [line for line in text.splitlines() if line.startswith(marker)]
    for line in lines[:SHOWN]:
        print(line)
    if len(lines) > SHOWN:
        print(f"... {len(lines) - SHOWN} more in the log")


def sequence_bench(folder):
    """Verilator's self-checking bench: failures and checks."""
    build = folder / "seq_tb"
    execute(
        ["verilator", "--binary", "--timing", "-j", "2", "--top-module", "seq_tb", "-Mdir", str(build),
         "-o", "seq_tb", str(DESIGN), str(RTL / "seq_tb.sv")],
        folder, "seq_tb_build",
    )
    output = execute([str(build / "seq_tb")], folder, "seq_tb")
    show(output, "FAIL")
    found = counts(output, ("checks", "failures"), "seq_tb")
    if found["checks"] == 0:
        raise SimulationError("seq_tb made no checks")
    return found


def reset_bench(folder):
    """Icarus's reset bench: unknown outputs and samples."""
    compiled = folder / "seq_reset_tb.vvp"
    execute(["iverilog", "-g2012", "-o", str(compiled), str(DESIGN), str(RTL / "seq_reset_tb.sv")],
            folder, "seq_reset_tb_build")
    output = execute(["vvp", "-n", str(compiled)], folder, "seq_reset_tb")
    show(output, "UNKNOWN")
    found = counts(output, ("samples", "unknowns"), "seq_reset_tb")
    if found["samples"] == 0:
        raise SimulationError("seq_reset_tb took no samples")
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    sequence = sequence_bench(folder)
    print(f"seq_tb: {sequence['checks']} checks")
    reset = reset_bench(folder)
    print(f"seq_reset_tb: {reset['samples']} output samples")

    report("failures", sequence["failures"])
    report("unknowns", reset["unknowns"])


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(f"logic: {error}")
