#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# headers.py  model headers of the three corners for design runs
# ------------------------------------------------------------------------------
"""Writes build/headers/<corner>.spice for plain ngspice runs of the block
benches, with the same model files, temperature and supply as the sign-off
corners. Sign-off itself writes its own header for every run."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

CORNERS = {
    "tt_25C_1v80":  ("tt", "typical", "typical", 25, 1.80),
    "ss_125C_1v71": ("ss", "high", "high", 125, 1.71),
    "ff_n40C_1v89": ("ff", "low", "low", -40, 1.89),
}
MODELS = ["models_global", "models_fet", "models_bjt", "models_diodes",
          "models_resistors", "models_capacitors"]


def header(name, process, res, cap, temp, vdd):
    rescap = f"res_{res}__cap_{cap}"
    lines = [f"* {name}"]
    lines += [f".param {key}={value}" for key, value in
              (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
               ("process_mc_factor", 1), ("mismatch_factor", 1))]
    lines.append(f".include {COMBINED}/continuous/parameters_fet_{process}.spice")
    nominal = {"typical": "nom"}
    lines.append(f".include {COMBINED}/continuous/parameters_res_{nominal.get(res, res)}.spice")
    lines.append(f".include {COMBINED}/continuous/parameters_cap_{nominal.get(cap, cap)}.spice")
    lines += [f".include {COMBINED}/continuous/{model}.spice" for model in MODELS]
    lines += [f".include {COMBINED}/corners/{process}.spice",
              f".include {COMBINED}/corners/{process}/specialized_cells.spice",
              f".include {COMBINED}/rescap/{rescap}.spice",
              f".include {COMBINED}/rescap/{rescap}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def main():
    folder = ROOT / "build" / "headers"
    folder.mkdir(parents=True, exist_ok=True)
    for name, corner in CORNERS.items():
        text = header(name, *corner)
        for line in text.splitlines():
            if line.startswith(".include") and not Path(line.split()[1]).is_file():
                print(f"headers: missing model file {line.split()[1]}", file=sys.stderr)
                return 1
        (folder / f"{name}.spice").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
