"""The mismatch samples of least rejection, with their step figures, from a values.csv of the mismatch sweep."""

import csv
import re
import sys
from pathlib import Path

ROWS = {
    "trimmed_rejection": "rejection (dB)",
    "trimmed_step_disturbance": "6 to 28 (%)",
    "trimmed_step_down_disturbance": "28 to 6 (%)",
    "trimmed_state_headroom": "least state",
}
COUNT = 5


def read(path):
    samples = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] not in ROWS:
                continue
            match = re.fullmatch(r"\S+ sample (\d+)", record["where"])
            if not match:
                raise SystemExit(f"{path}: no sample in '{record['where']}'")
            try:
                value = float(record["value"])
            except ValueError:
                value = None
            samples.setdefault(int(match.group(1)), {})[record["row"]] = value
    if not samples:
        raise SystemExit(f"{path}: no rows of the mismatch sweep")
    return samples


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: least.py VALUES_CSV")
    samples = read(Path(sys.argv[1]))

    # a sample whose run failed has no rejection and is listed first
    def rejection(item):
        value = item[1].get("trimmed_rejection")
        return float("-inf") if value is None else value

    print("| sample | " + " | ".join(ROWS.values()) + " |")
    print("|---" * (len(ROWS) + 1) + "|")
    for number, figures in sorted(samples.items(), key=rejection)[:COUNT]:
        cells = ["failed" if figures.get(row) is None else f"{figures[row]:.3g}" for row in ROWS]
        print(f"| {number} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
