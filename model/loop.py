# ------------------------------------------------------------------------------
# loop.py  closed loop of the cycle model with the reference FTL
# ------------------------------------------------------------------------------

import dataclasses
import math

import numpy as np

from model.ftl import Ftl
from model.sokil_model import BANDS, FINE_CODES, RATIO, Plant, held_error


@dataclasses.dataclass
class Trace:
    e:         np.ndarray    # error at each pulse, before injection (s)
    held:      np.ndarray    # the same against the held crossing
    fine:      np.ndarray    # code in force after each pulse
    decision:  np.ndarray    # +1 late, -1 early, 0 none
    rising:    np.ndarray    # rising crossing of ph0 held
    tracking:  np.ndarray
    t_ref:     np.ndarray    # reference period of each cycle (s)


# ------------------------------------------------------------------------------
# Codes for a target
# ------------------------------------------------------------------------------

def fine_for(params, band, f_out):
    """Fractional fine code at which the band runs at f_out (clipped to the range)."""
    table = np.asarray(params.fine_rel) * params.band_hz[band]
    if f_out <= table[0]:
        return 0.0
    if f_out >= table[-1]:
        return float(FINE_CODES - 1)
    return float(np.interp(f_out, table, np.arange(FINE_CODES)))


def target_codes(params, f_out):
    """Band whose settled code lies nearest mid-range, and that code."""
    middle = (FINE_CODES - 1) / 2
    best = min(range(BANDS), key=lambda band: abs(fine_for(params, band, f_out) - middle))
    return best, fine_for(params, best, f_out)


def fine_lsb(params, band, code):
    """Relative frequency step of one fine LSB around code."""
    low = min(max(int(math.floor(code)), 0), FINE_CODES - 2)
    return params.fine_rel[low + 1] / params.fine_rel[low] - 1


# ------------------------------------------------------------------------------
# Loop run
# ------------------------------------------------------------------------------

def run(params, band, preset, cycles, phase_deg=0.0, seed=1, t_ref=None, ftl=None,
        tracking=False):
    """Closed loop from the preset code with injection on, in acquisition or
    loaded straight into tracking.

    t_ref is a callable of the cycle index or None for the nominal
    reference. The decision of pulse n sets the code after pulse n + 1,
    as in the logic, which registers it on the next ref_clk edge."""
    plant = Plant(params, band, preset, phase=phase_deg, seed=seed)
    ftl = ftl or Ftl()
    ftl.load(preset, tracking=tracking)
    fine = preset
    nominal = 1.0 / params.fref_hz
    columns = {name: [] for name in ("e", "held", "fine", "decision", "rising", "tracking",
                                     "t_ref")}
    for n in range(cycles):
        period = nominal if t_ref is None else t_ref(n)
        sample = plant.cycle(band, fine, 1, 1, t_ref=period)
        held, _ = held_error(sample.e, plant.period(band, fine))
        for name, value in (("e", sample.e), ("held", held), ("fine", fine),
                            ("decision", sample.decision),
                            ("rising", sample.rising), ("tracking", ftl.tracking),
                            ("t_ref", period)):
            columns[name].append(value)
        fine = ftl.step(sample.decision)
    return Trace(**{name: np.asarray(values) for name, values in columns.items()})


def settle_cycle(trace, limit_s=25e-12, hold=64):
    """First cycle from which the held error stays within limit_s for at least hold cycles
    to the end of the run, or None."""
    outside = np.flatnonzero(np.abs(trace.held) > limit_s)
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    return first if trace.held.size - first >= hold else None


def free_drift(params, band, code, f_out):
    """Drift of the free-running edge a reference cycle at a fractional code."""
    frequency = params.band_hz[band] * float(np.interp(code, np.arange(FINE_CODES),
                                                        params.fine_rel))
    return RATIO / frequency - RATIO / f_out
