#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_tuning.py  tuning curves of the ring from its bench tables
# ------------------------------------------------------------------------------

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_OUTPUT = ROOT / "doc" / "tuning_curves.png"
SIZE_LIMIT = 150_000
F_MIN_MHZ = 600
F_MAX_MHZ = 800
STYLES = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}


def read_table(path):
    """Frequency by (band, fine) from one tuning.csv."""
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"band", "fine", "f_mhz"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: expected the columns band, fine, f_mhz")
        for row in reader:
            try:
                table[(int(row["band"]), int(row["fine"]))] = float(row["f_mhz"])
            except (TypeError, ValueError) as error:
                raise ValueError(f"{path}: unreadable row {row}") from error
    if not table:
        raise ValueError(f"{path}: no rows")
    return table


def corner_name(path):
    """The corner is the name of the folder that holds the table."""
    return Path(path).resolve().parent.name


def main():
    parser = argparse.ArgumentParser(description="Plot ring tuning curves.")
    parser.add_argument("tables", nargs="+", help="tuning.csv of each corner, in a folder named after it")
    parser.add_argument("-o", "--output", default=str(DEFAULT_OUTPUT))
    args = parser.parse_args()

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for path in args.tables:
        try:
            table = read_table(path)
        except (OSError, ValueError) as error:
            sys.exit(f"plot_tuning: {error}")
        name = corner_name(path)
        color = STYLES.get(name[:2], "black")
        bands = sorted({band for band, fine in table if fine in (0, 63)})
        missing = [band for band in bands if (band, 0) not in table or (band, 63) not in table]
        if missing:
            sys.exit(f"plot_tuning: {path} lacks fine 0 or 63 in bands {missing}")

        # fine 0 and 63 of every band
        low = [table[(band, 0)] for band in bands]
        high = [table[(band, 63)] for band in bands]
        axes.fill_between(bands, low, high, color=color, alpha=0.25, linewidth=0)
        axes.plot(bands, low, color=color, linewidth=1.0, label=f"{name}, fine 0 and 63")
        axes.plot(bands, high, color=color, linewidth=1.0)

    # output range
    axes.axhspan(F_MIN_MHZ, F_MAX_MHZ, color="grey", alpha=0.12, linewidth=0)
    axes.set_xlabel("band code")
    axes.set_ylabel("free-running frequency (MHz)")
    axes.set_title("Ring tuning, schematic simulation (ring bench)", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()

    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=100)
    size = output.stat().st_size
    if size > SIZE_LIMIT:
        sys.exit(f"plot_tuning: {output} is {size} bytes, over {SIZE_LIMIT}")
    print(f"wrote {output} ({size} bytes)")


if __name__ == "__main__":
    main()
