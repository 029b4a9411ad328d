#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_lock.py  lock transient of a closed-loop run
# ------------------------------------------------------------------------------

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_OUTPUT = ROOT / "doc" / "lock_transient.png"
TE_LIMIT_PS = 25.0


def read_cycles(path):
    columns = ("cycle", "pulse_ns", "e_ps", "shift_ps", "count", "fine")
    rows = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        if reader.fieldnames is None or not set(columns) <= set(reader.fieldnames):
            raise ValueError(f"{path}: expected the columns {', '.join(columns)}")
        for row in reader:
            try:
                rows.append({name: float(row[name]) for name in columns})
            except (TypeError, ValueError) as error:
                raise ValueError(f"{path}: unreadable row {row}") from error
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two cycles")
    return {name: [row[name] for row in rows] for name in columns}


def main():
    parser = argparse.ArgumentParser(description="Plot the lock transient of a loop run.")
    parser.add_argument("cycles", help="cycles.csv written by the loop bench")
    parser.add_argument("--title", default="closed loop (schematic)")
    parser.add_argument("-o", "--output", default=str(DEFAULT_OUTPUT))
    args = parser.parse_args()

    data = read_cycles(args.cycles)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)

    top.plot(data["cycle"], data["e_ps"], marker=".", linewidth=1)
    top.axhline(TE_LIMIT_PS, color="grey", linestyle="--", linewidth=0.8)
    top.axhline(-TE_LIMIT_PS, color="grey", linestyle="--", linewidth=0.8)
    top.set_ylabel("timing error (ps)")
    top.set_title(args.title)
    top.grid(True, linewidth=0.3)

    bottom.step(data["cycle"], data["fine"], where="post")
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("reference cycle")
    bottom.grid(True, linewidth=0.3)

    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        sys.exit(1)
