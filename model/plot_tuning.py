#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_tuning.py  tuning curves of the ring from its bench tables
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT           = Path(__file__).resolve().parent.parent
DEFAULT_OUTPUT = ROOT / "doc" / "tuning_curves.png"
SIZE_LIMIT     = 150_000
F_MIN_MHZ      = 600
F_MAX_MHZ      = 800
BANDS          = 32
FINE_TOP       = 63
COLUMNS        = ("band", "fine", "f_mhz")
COLORS         = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}


class TableError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def read_table(path):
    """Frequency in MHz by (band, fine) from one tuning.csv.

    The ring bench writes every band at fine 0 and 63 and the fine group at
    the mid band, where fine 0 is measured as part of the group and is not
    written, so a band may hold any set of codes.
    """
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None:
            raise TableError(f"{path}: empty file")
        if not set(COLUMNS) <= set(reader.fieldnames):
            raise TableError(f"{path}: header {','.join(reader.fieldnames)} lacks one of "
                             f"{', '.join(COLUMNS)}")
        for row in reader:
            line = reader.line_num
            if None in row or None in row.values():
                raise TableError(f"{path}: line {line} has {len(reader.fieldnames)} fields "
                                 "in the header and another count here")
            try:
                band, fine, frequency = int(row["band"]), int(row["fine"]), float(row["f_mhz"])
            except ValueError:
                raise TableError(f"{path}: line {line} is not numbers: "
                                 f"{row['band']},{row['fine']},{row['f_mhz']}") from None
            if not (0 <= band < BANDS and 0 <= fine <= FINE_TOP):
                raise TableError(f"{path}: line {line} has band {band} fine {fine}, "
                                 f"outside 0-{BANDS - 1} and 0-{FINE_TOP}")
            if not (math.isfinite(frequency) and frequency > 0):
                raise TableError(f"{path}: line {line} has f_mhz {row['f_mhz']}")
            if (band, fine) in table:
                raise TableError(f"{path}: line {line} repeats band {band} fine {fine}")
            table[(band, fine)] = frequency
    if not table:
        raise TableError(f"{path}: no rows")
    return table


def point_of(path):
    """Corner and reference from the folder of the table, which signoff sim
    names CORNER, or CORNER_fref_mhz_VALUE at a given reference."""
    name = Path(path).resolve().parent.name
    found = re.fullmatch(r"(.+?)_fref_mhz_([0-9.]+)", name)
    if found:
        return found.group(1), float(found.group(2))
    return name, None


def run_name(path):
    """The --out folder of signoff sim, which holds spec/ring/CORNER/tuning.csv."""
    folder = Path(path).resolve().parent
    if folder.parent.parent.name == "spec":
        folder = folder.parent.parent.parent
    try:
        return os.path.relpath(folder)
    except ValueError:
        return str(folder)


def curve(table, fine):
    bands = [band for band in range(BANDS) if (band, fine) in table]
    return bands, [table[(band, fine)] for band in bands]


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(axes, table, name, color):
    # fine 0 and 63 of every band that has them, shaded where both are
    for fine, style in ((0, "-"), (FINE_TOP, "--")):
        bands, frequencies = curve(table, fine)
        if bands:
            axes.plot(bands, frequencies, style, color=color, linewidth=1.0, marker=".",
                      markersize=3, label=f"{name}, fine {fine}")
    both = [band for band in range(BANDS) if (band, 0) in table and (band, FINE_TOP) in table]
    if both:
        axes.fill_between(both, [table[(band, 0)] for band in both],
                          [table[(band, FINE_TOP)] for band in both],
                          color=color, alpha=0.2, linewidth=0)

    # the other codes, which the bench measures at the mid band
    others = sorted((band, fine) for band, fine in table if fine not in (0, FINE_TOP))
    if others:
        axes.scatter([band for band, _ in others], [table[key] for key in others], s=10,
                     marker="_", color=color, linewidths=1.0,
                     label=f"{name}, fine group at band {', '.join(map(str, sorted({band for band, _ in others})))}")


def main():
    parser = argparse.ArgumentParser(description="Plot the ring's tuning curves.")
    parser.add_argument("tables", nargs="+", help="tuning.csv of the ring bench, in a folder named after its corner")
    parser.add_argument("--run", help="name of the run in the title (default: the --out folder of each table)")
    parser.add_argument("-o", "--output", default=str(DEFAULT_OUTPUT))
    args = parser.parse_args()

    tables = [read_table(path) for path in args.tables]
    points = [point_of(path) for path in args.tables]
    runs = [args.run] if args.run else list(dict.fromkeys(run_name(path) for path in args.tables))
    corners = list(dict.fromkeys(corner for corner, _ in points))
    references = list(dict.fromkeys(fref for _, fref in points if fref is not None))
    reference = (", ".join(f"{fref:g}" for fref in references) + " MHz reference" if references
                 else "no reference")

    # one colour a corner, or the default cycle where a corner has several references
    prefixes = [corner[:2] for corner, _ in points]
    shared = len(set(prefixes)) < len(prefixes)
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for index, (table, (corner, fref)) in enumerate(zip(tables, points)):
        color = f"C{index}" if shared else COLORS.get(corner[:2], "black")
        plot(axes, table, corner + (f", {fref:g} MHz" if fref is not None else ""), color)

    axes.axhspan(F_MIN_MHZ, F_MAX_MHZ, color="grey", alpha=0.12, linewidth=0)
    axes.set_xlim(-0.5, BANDS - 0.5)
    axes.set_xlabel("band code")
    axes.set_ylabel("free-running frequency (MHz)")
    axes.set_title(f"Ring tuning, {', '.join(corners)}, free running, {reference}\n"
                   f"schematic, ring bench run {', '.join(runs)}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()

    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=100)
    size = output.stat().st_size
    if size > SIZE_LIMIT:
        raise TableError(f"{output} is {size} bytes, over {SIZE_LIMIT}")
    print(f"wrote {output} ({size} bytes)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, TableError, csv.Error, UnicodeDecodeError) as error:
        sys.exit(f"plot_tuning: {error}")
