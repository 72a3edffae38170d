import pytest

from onevra.logic import counts, execute
from onevra.ngspice import SimulationError

SEQUENCE = """\
FAIL at 107625.0 ns: first run: dwell 38 (code 31) missing
FAIL at 107625.0 ns: first run: done rose after 768 cycles, expected 784
checks = 347
failures = 16
- rtl/seq_tb.sv:244: Verilog $finish
- S i m u l a t i o n   R e p o r t: Verilator 5.046 2026-02-28
- Verilator: $finish at 505us; walltime 0.014 s; speed 36.196 ms/s
"""

RESET = """\
UNKNOWN at 1.0 ns, reset, no clock, test_mode 1: zero x
samples = 5166
unknowns = 2
rtl/seq_reset_tb.sv:103: $finish called at 107250000 (1ps)
"""


def test_counts_known_answers():
    assert counts(SEQUENCE, ("checks", "failures"), "seq_tb") == {"checks": 347, "failures": 16}
    assert counts(RESET, ("samples", "unknowns"), "seq_reset_tb") == {"samples": 5166, "unknowns": 2}
    assert counts("failures = 0\nchecks = 351\n", ("checks", "failures"), "seq_tb") == {"checks": 351, "failures": 0}


@pytest.mark.parametrize("line", ["failures = x", "failures = 1.5", "failures = -2", "failures = 3 of 5", "failures ="])
def test_counts_garbled_line_fails(line):
    with pytest.raises(SimulationError, match="garbled"):
        counts(f"checks = 351\n{line}\n", ("checks", "failures"), "seq_tb")


@pytest.mark.parametrize(
    "text",
    [
        "",
        "checks = 351\n",
        SEQUENCE.replace("failures = 16\n", ""),
        SEQUENCE.replace("failures = 16", "failures: 16"),
        RESET,
    ],
)
def test_counts_missing_line_fails(text):
    with pytest.raises(SimulationError, match="no "):
        counts(text, ("checks", "failures"), "seq_tb")


def test_counts_repeated_line_fails():
    with pytest.raises(SimulationError, match="twice"):
        counts(SEQUENCE + "failures = 0\n", ("checks", "failures"), "seq_tb")


def test_execute_failing_tool(tmp_path):
    with pytest.raises(SimulationError, match="exited with 3"):
        execute(["sh", "-c", "echo failures = 0; exit 3"], tmp_path, "broken")
    with pytest.raises(SimulationError, match="not found"):
        execute(["nokit-simulator"], tmp_path, "absent")
