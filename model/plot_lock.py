#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_lock.py  lock transient of the loop bench's transistor run
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import os
import re
import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT           = Path(__file__).resolve().parent.parent
DEFAULT_OUTPUT = ROOT / "doc" / "lock_transient.png"
SIZE_LIMIT     = 150_000
TE_LIMIT_PS    = 25.0
RATIO          = 8
FINE_TOP       = 63
STEP_MIN_PS    = 5.0
COLUMNS        = ("cycle", "pulse_ns", "segment", "e_ps", "shift_ps", "count",
                  "decision", "judged", "state", "fine")
SEGMENTS       = ("settle", "window", "neutral", "standby0", "wake0", "standby1", "wake1", "step")
SHADES         = {"settle": "#f2f2f2", "window": "#dff0d8", "neutral": "#fcf8e3",
                  "standby0": "#e0e0e0", "wake0": "#d9edf7", "standby1": "#e0e0e0",
                  "wake1": "#d9edf7", "step": "#f2dede"}

# Standby rows come from reference cycles without an injection pulse, so
# their measured columns may be empty.
MEASURED       = ("pulse_ns", "e_ps", "shift_ps", "count", "decision", "judged")


class CyclesError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def number(text, kind, path, line, name, segment):
    if text == "" and name in MEASURED and segment.startswith("standby"):
        return math.nan if kind is float else None
    try:
        return kind(text)
    except ValueError:
        raise CyclesError(f"{path}: line {line} has {name} '{text}'") from None


def read_cycles(path):
    """Columns of one cycles.csv by name, one entry a reference cycle."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None:
            raise CyclesError(f"{path}: empty file")
        missing = [name for name in COLUMNS if name not in reader.fieldnames]
        if missing or len(set(reader.fieldnames)) != len(reader.fieldnames):
            raise CyclesError(f"{path}: header {','.join(reader.fieldnames)} lacks "
                              f"{', '.join(missing) or 'nothing but repeats a column'}")
        kinds = {"cycle": int, "pulse_ns": float, "e_ps": float, "shift_ps": float, "count": int,
                 "decision": int, "judged": int, "state": int, "fine": int}
        data = {name: [] for name in COLUMNS}
        for row in reader:
            line = reader.line_num
            if None in row or None in row.values():
                raise CyclesError(f"{path}: line {line} has another number of fields "
                                  "than the header")
            segment = row["segment"].strip()
            if segment not in SEGMENTS:
                raise CyclesError(f"{path}: line {line} has segment '{segment}'")
            data["segment"].append(segment)
            for name, kind in kinds.items():
                data[name].append(number(row[name].strip(), kind, path, line, name, segment))
            if data["judged"][-1] not in (0, 1, None):
                raise CyclesError(f"{path}: line {line} has judged {data['judged'][-1]}")
            if not 0 <= data["fine"][-1] <= FINE_TOP:
                raise CyclesError(f"{path}: line {line} has fine {data['fine'][-1]}")

    if len(data["cycle"]) < 2:
        raise CyclesError(f"{path}: fewer than two cycles")
    if any(later <= earlier for earlier, later in zip(data["cycle"], data["cycle"][1:])):
        raise CyclesError(f"{path}: cycle numbers do not rise")

    # every segment in one run of rows, in the order of the schedule
    order = list(dict.fromkeys(data["segment"]))
    runs = sum(1 for index, segment in enumerate(data["segment"])
               if index == 0 or segment != data["segment"][index - 1])
    if runs != len(order) or order != sorted(order, key=SEGMENTS.index):
        raise CyclesError(f"{path}: segments out of order ({' '.join(order)})")
    return data


def spans(data):
    """(segment, first cycle, last cycle) of every segment present."""
    out = []
    for cycle, segment in zip(data["cycle"], data["segment"]):
        if out and out[-1][0] == segment:
            out[-1][2] = cycle
        else:
            out.append([segment, cycle, cycle])
    return out


def reference_period_ns(data):
    """Median pulse interval of consecutive cycles before the neutral-point steps."""
    rows = range(1, len(data["cycle"]))
    for allowed in (("settle", "window"), SEGMENTS):
        intervals = [data["pulse_ns"][k] - data["pulse_ns"][k - 1] for k in rows
                     if data["segment"][k] in allowed and data["segment"][k - 1] in allowed
                     and data["cycle"][k] - data["cycle"][k - 1] == 1
                     and math.isfinite(data["pulse_ns"][k] - data["pulse_ns"][k - 1])]
        if intervals:
            return statistics.median(intervals)
    raise CyclesError("no two consecutive cycles with pulses, so the reference period is unknown")


def phase_steps(data, period_ns):
    """(cycle, step in ps) wherever a neutral-point pulse moves off the reference period."""
    out = []
    for k in range(1, len(data["cycle"])):
        if data["segment"][k] != "neutral" or data["cycle"][k] - data["cycle"][k - 1] != 1:
            continue
        step_ps = (data["pulse_ns"][k] - data["pulse_ns"][k - 1] - period_ns) * 1e3
        if math.isfinite(step_ps) and abs(step_ps) >= STEP_MIN_PS:
            out.append((data["cycle"][k], step_ps))
    return out


def wakes(data, period_ns):
    """(segment, cycle, first error in ps, in degrees of the output period) of each wake."""
    out = []
    for segment in ("wake0", "wake1"):
        rows = [k for k, name in enumerate(data["segment"]) if name == segment]
        if not rows:
            continue
        errors = [k for k in rows if math.isfinite(data["e_ps"][k])]
        error = data["e_ps"][errors[0]] if errors else math.nan
        degrees = error / (period_ns * 1e3 / RATIO) * 360
        out.append((segment, data["cycle"][rows[0]], error, degrees))
    return out


# ------------------------------------------------------------------------------
# Names for the title
# ------------------------------------------------------------------------------

def point_of(path):
    """Corner and reference from the point folder that signoff sim names
    CORNER_fref_mhz_VALUE, and the --out folder above spec/loop."""
    corner = fref = run = None
    folders = Path(path).resolve().parents
    for folder in folders:
        found = re.fullmatch(r"(.+?)_fref_mhz_([0-9.]+)", folder.name)
        if found:
            corner, fref = found.group(1), float(found.group(2))
            break
        if re.fullmatch(r"(tt|ss|ff|sf|fs)_\S+", folder.name):
            corner = folder.name
            break
    for folder in folders:
        if folder.name == "spec":
            run = os.path.relpath(folder.parent)
            break
    return corner, fref, run


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def draw(data, title, output):
    period_ns = reference_period_ns(data)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7.2, 5.4), dpi=100,
                                         gridspec_kw={"height_ratios": (3, 2)})

    # segments
    for segment, first, last in spans(data):
        for axes in (top, bottom):
            axes.axvspan(first - 0.5, last + 0.5, color=SHADES[segment], linewidth=0, zorder=0)
        top.text((first + last) / 2, 1.01, segment, transform=top.get_xaxis_transform(),
                 ha="center", va="bottom", fontsize=6.5, rotation=30)

    # timing error, judged cycles filled
    cycle, error = data["cycle"], data["e_ps"]
    top.plot(cycle, error, color="tab:blue", linewidth=0.8)
    judged = [k for k, flag in enumerate(data["judged"]) if flag == 1]
    unjudged = [k for k, flag in enumerate(data["judged"]) if flag != 1]
    top.plot([cycle[k] for k in judged], [error[k] for k in judged], "o", color="tab:blue",
             markersize=2.5, label="judged")
    top.plot([cycle[k] for k in unjudged], [error[k] for k in unjudged], "o", color="tab:blue",
             markersize=2.5, markerfacecolor="white", markeredgewidth=0.6, label="not judged")
    for limit in (TE_LIMIT_PS, -TE_LIMIT_PS):
        top.axhline(limit, color="grey", linestyle="--", linewidth=0.7)
    top.set_ylabel("timing error (ps)")
    top.grid(True, linewidth=0.3)

    # neutral-point phase steps and wakes
    for at, step_ps in phase_steps(data, period_ns):
        for axes in (top, bottom):
            axes.axvline(at - 0.5, color="tab:orange", linewidth=0.8, linestyle=":")
        top.annotate(f"{step_ps:+.0f} ps", (at - 0.5, 0.97), xycoords=top.get_xaxis_transform(),
                     fontsize=6, color="tab:orange", ha="right", va="top", rotation=90)
    for segment, at, error_ps, degrees in wakes(data, period_ns):
        for axes in (top, bottom):
            axes.axvline(at - 0.5, color="tab:purple", linewidth=1.0)
        top.annotate(f"{segment} {error_ps:+.0f} ps ({degrees:+.0f} deg)", (at, 0.03),
                     xycoords=top.get_xaxis_transform(), fontsize=6, color="tab:purple",
                     ha="left", va="bottom")
    top.legend(fontsize=6, loc="upper right")

    # fine code
    bottom.step(cycle, data["fine"], where="mid", color="tab:green", linewidth=1.0)
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("reference cycle")
    bottom.grid(True, linewidth=0.3)

    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=100)
    size = output.stat().st_size
    if size > SIZE_LIMIT:
        raise CyclesError(f"{output} is {size} bytes, over {SIZE_LIMIT}")
    return size


def main():
    parser = argparse.ArgumentParser(description="Plot the lock transient of a loop bench run.")
    parser.add_argument("cycles", help="cycles.csv of the loop bench's transistor run")
    parser.add_argument("--corner", help="default: from the point folder")
    parser.add_argument("--fref", type=float, help="reference in MHz (default: from the point folder, "
                        "else from the pulse spacing)")
    parser.add_argument("--run", help="name of the run in the title (default: the --out folder)")
    parser.add_argument("-o", "--output", default=str(DEFAULT_OUTPUT))
    args = parser.parse_args()

    data = read_cycles(args.cycles)
    corner, fref, run = point_of(args.cycles)
    corner, fref, run = args.corner or corner, args.fref or fref, args.run or run
    if not corner or not run:
        raise CyclesError(f"{args.cycles}: the path names no corner or run, so give --corner and --run")
    if fref is None:
        fref = 1e3 / reference_period_ns(data)
    title = (f"Lock transient, {corner}, {fref:g} MHz reference\n"
             f"schematic, loop bench transistor run {run}")

    size = draw(data, title, args.output)
    print(f"wrote {args.output} ({size} bytes)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, CyclesError, csv.Error, UnicodeDecodeError) as error:
        sys.exit(f"plot_lock: {error}")
