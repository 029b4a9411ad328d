# ------------------------------------------------------------------------------
# sokil_model.py  cycle model of the injected ring and detector
# ------------------------------------------------------------------------------
"""One sample a reference cycle. e is the free-running ring edge at the pulse,
relative to the injection's neutral point, positive when the ring is late:

    e[n+1] = wrap(e[n] - g(e[n]) + N T(b, c[n]) - T_ref)

g is the correction of one injection. It is linear with slope beta near the
held crossing, saturates, and changes sign a quarter period out, where the
other crossing of ph0 is nearer and takes over. The detector compares the
injected tap edge with the shadow's, so its input is g(e) + o, and samp_clk
captures it a fixed delay after the ring's own tap1 edge."""

import dataclasses
import json
import math
from pathlib import Path

import numpy as np

RATIO      = 8
BANDS      = 32
FINE_CODES = 64
FINE_MID   = 32


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def nominal_band_table():
    """Band centres at fine 32 of the first loop at typical (schematic).

    The band bank adds capacitance a step, so the period grows almost linearly
    with the band, and the step falls from about 3 % near 800 MHz to under
    2 % at the bottom. Ends: 906 MHz at band 0 fine 63, 470 MHz at band 31
    fine 0."""
    top = 906e6 / (1 + 0.0012 * (FINE_CODES - 1 - FINE_MID))
    bottom = 470e6 / (1 + 0.0012 * (0 - FINE_MID))
    period_top, period_bottom = 1 / top, 1 / bottom
    curve = -0.4017e-12
    slope = (period_bottom - period_top - curve * (BANDS - 1) ** 2) / (BANDS - 1)
    bands = np.arange(BANDS)
    return [float(1 / period) for period in period_top + slope * bands + curve * bands ** 2]


@dataclasses.dataclass
class Params:
    fref_hz:          float
    band_hz:          list       # ring frequency of each band at fine 32
    fine_rel:         list       # frequency of each fine code over fine 32
    beta_late:        float      # correction slope, ring late (e > 0)
    beta_early:       float      # correction slope, ring early (e < 0)
    taper:            float      # g falls as 1 - |x|^taper, x = e / (T/4)
    neutral_s:        float      # neutral point after the pulse centre
    offset_a_s:       float      # arbiter A offset, positive reads late
    offset_b_s:       float      # arbiter B offset
    detect_gain:      float      # move of the first tap edge after a pulse over g
    detect_offset_s:  float      # shadow tap against the ring's at g = 0, beyond free-running
    early_reach_s:    float      # earliest edge whose crossing the pulse still moves
    beyond_reach:     float      # read beyond it: +1 late, -1 early, 0 the offset
    dead_zone_s:      float      # no grant below this gap, nominal capture
    arbiter_tau_s:    float      # metastability time constant
    tap_delay_s:      float      # ring edge to its tap1 edge
    arm_s:            float      # earliest tap1 edge after the pulse centre that fires samp_clk
    samp_after_tap_s: float      # ring tap1 edge to samp_clk
    capture_error_s:  float      # samp_clk moved from where the fit found it
    jitter_s:         float      # ring edge noise a reference cycle, rms
    arbiter_noise_s:  float      # arbiter input noise, rms
    restart_s:        float      # e of the first pulse after a release

    @classmethod
    def nominal(cls, fref_hz, **changes):
        params = cls(
            fref_hz         = float(fref_hz),
            band_hz         = nominal_band_table(),
            fine_rel        = [1 + 0.0012 * (code - FINE_MID) for code in range(FINE_CODES)],
            beta_late       = 0.71,
            beta_early      = 0.71,
            taper           = 6.0,
            neutral_s       = 20e-12,
            offset_a_s      = 3e-12,
            offset_b_s      = 3e-12,
            detect_gain     = 1.0,
            detect_offset_s = 0.0,
            early_reach_s   = 150e-12,
            beyond_reach    = 0.0,
            dead_zone_s     = 1e-12,
            arbiter_tau_s   = 30e-12,
            tap_delay_s      = 240e-12,
            arm_s            = 160e-12,
            samp_after_tap_s = 300e-12,
            capture_error_s  = 0.0,
            jitter_s        = 0.2e-12,
            arbiter_noise_s = 0.2e-12,
            restart_s       = 0.0,
        )
        return params.replace(**changes)

    def replace(self, **changes):
        params = dataclasses.replace(self, **changes)
        params.check()
        return params

    def check(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            values = value if isinstance(value, list) else [value]
            for item in values:
                if isinstance(item, bool) or not isinstance(item, (int, float)) \
                        or not math.isfinite(item):
                    raise ValueError(f"Params.{field.name}: not a finite number: {item!r}")
        if len(self.band_hz) != BANDS or min(self.band_hz) <= 0:
            raise ValueError(f"Params.band_hz: {BANDS} positive values needed")
        if len(self.fine_rel) != FINE_CODES or min(self.fine_rel) <= 0:
            raise ValueError(f"Params.fine_rel: {FINE_CODES} positive values needed")
        if self.fref_hz <= 0:
            raise ValueError("Params.fref_hz: must be positive")
        for name in ("beta_late", "beta_early"):
            if not 0 < getattr(self, name) < 1.5:
                raise ValueError(f"Params.{name}: {getattr(self, name)} outside 0 to 1.5")
        if self.taper < 1:
            raise ValueError("Params.taper: at least 1")
        if not 0.3 < self.detect_gain < 3:
            raise ValueError(f"Params.detect_gain: {self.detect_gain} outside 0.3 to 3")
        if self.beyond_reach not in (-1, 0, 1):
            raise ValueError("Params.beyond_reach: -1, 0 or 1")
        if self.arbiter_tau_s <= 0:
            raise ValueError("Params.arbiter_tau_s: must be positive")
        for name in ("early_reach_s", "dead_zone_s", "tap_delay_s", "arm_s", "samp_after_tap_s",
                     "jitter_s", "arbiter_noise_s"):
            if getattr(self, name) < 0:
                raise ValueError(f"Params.{name}: negative")

    def to_json(self):
        return json.dumps(dataclasses.asdict(self), indent=1)

    def save(self, path):
        Path(path).write_text(self.to_json() + "\n")

    @classmethod
    def from_dict(cls, data):
        names = {field.name for field in dataclasses.fields(cls)}
        missing = names - set(data)
        unknown = set(data) - names
        if missing or unknown:
            raise ValueError(f"Params: missing {sorted(missing)}, unknown {sorted(unknown)}")
        params = cls(**data)
        params.check()
        return params

    @classmethod
    def load(cls, path):
        return cls.from_dict(json.loads(Path(path).read_text()))

    # ring tuning
    def frequency(self, band, fine):
        if not 0 <= band < BANDS or not 0 <= fine < FINE_CODES:
            raise ValueError(f"code out of range: band {band}, fine {fine}")
        return self.band_hz[band] * self.fine_rel[fine]

    def period(self, band, fine):
        return 1.0 / self.frequency(band, fine)


# ------------------------------------------------------------------------------
# Injection correction
# ------------------------------------------------------------------------------

def wrap(e, period):
    """e wrapped to -T/2 .. T/2."""
    return (e + period / 2) % period - period / 2


def held_error(e, period):
    """Error against the nearer crossing of ph0, and whether it is the rising one."""
    e = wrap(e, period)
    if abs(e) <= period / 4:
        return e, True
    return e - math.copysign(period / 2, e), False


def correction(e, period, beta_late, beta_early, taper):
    """g(e): how far one injection pulls the ring edge earlier."""
    error, _ = held_error(e, period)
    quarter = period / 4
    x = error / quarter
    beta = beta_late if error > 0 else beta_early
    return beta * error * (1 - abs(x) ** taper)


# ------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Sample:
    early_a:     int
    late_a:      int
    early_b:     int
    late_b:      int
    level:       int
    ring_cycles: float
    e:           float       # error at this cycle's pulse, before injection
    g:           float       # correction of this pulse (0 without one)
    rising:      bool        # rising crossing of ph0 nearer the pulse
    running:     bool

    @property
    def decision(self):
        """+1 code up (late), -1 code down (early), 0 none: the controller's choice."""
        early, late = (self.early_a, self.late_a) if self.level else (self.early_b, self.late_b)
        return int(late and not early) - int(early and not late)


class Plant:
    def __init__(self, params, band, fine, phase=0.0, seed=1):
        """phase: starting error in degrees of the ring period at (band, fine)."""
        params.check()
        self.params = params
        self.rng = np.random.default_rng(seed)
        self.e = wrap(phase / 360.0 * params.period(band, fine), params.period(band, fine))
        self.running = True
        self.release_pending = False
        self.cycle_count = 0

    def period(self, band, fine):
        return self.params.period(band, fine)

    def g(self, e, period):
        p = self.params
        return correction(e, period, p.beta_late, p.beta_early, p.taper)

    def _grants(self, difference, dead_zone):
        if abs(difference) < dead_zone:
            return 0, 0
        return int(difference < 0), int(difference > 0)

    def _dead_zone(self, resolve):
        """Dead zone for a mutex given resolve seconds from its first request
        to samp_clk, against samp_after_tap_s at the fit."""
        p = self.params
        extra = (resolve - p.samp_after_tap_s) / p.arbiter_tau_s
        return p.dead_zone_s * math.exp(min(max(-extra, -50.0), 50.0))

    def detect(self, e, period, inj_en):
        """Detector captures for ring edge error e, and the correction g.
        Edge times are taken after the pulse centre."""
        p = self.params
        error, rising = held_error(e, period)
        g = self.g(e, period) if inj_en else 0.0
        noise = self.rng.normal(0.0, p.arbiter_noise_s) if p.arbiter_noise_s else 0.0
        offset_held = p.offset_a_s if rising else p.offset_b_s
        offset_other = p.offset_b_s if rising else p.offset_a_s

        # Held crossing: injected tap edge against the shadow's. An edge that
        # crossed before the pulse could reach it has passed both taps
        # unmoved, and the pulse moves the opposite crossing instead. The
        # first tap edge after a pulse moves detect_gain times the ring's
        # lasting shift, less detect_offset_s.
        reached = error >= -p.early_reach_s
        moved = g if reached else 0.0
        seen = p.detect_gain * moved - p.detect_offset_s if reached else 0.0
        tap_edge = p.neutral_s + error - moved + p.tap_delay_s
        shadow_edge = tap_edge + seen + offset_held
        first_edge = min(tap_edge, shadow_edge)

        # samp_clk follows the first ring tap1 edge after the armed pulse. An
        # edge before the arming fires nothing, so the opposite crossing,
        # which carries the part of the correction that the held one missed,
        # sets the capture.
        opposite_edge = tap_edge + period / 2 - (g - moved)
        armed = tap_edge >= p.arm_s
        capture = (tap_edge if armed else opposite_edge) + p.samp_after_tap_s + p.capture_error_s

        # The held arbiter resolves from its first request, and holds its
        # grant until that request falls half a period later.
        if capture < first_edge + period / 2:
            held = self._grants(seen + offset_held + noise, self._dead_zone(capture - first_edge))
        else:
            held = (0, 0)

        # The other arbiter holds the previous crossing until the held edges
        # reach its inputs, and grants the shadow while only the ring's has.
        # It then resets, and compares the opposite crossing.
        if capture < first_edge:
            other = self._grants(offset_other + noise, p.dead_zone_s)
        elif capture < min(shadow_edge, opposite_edge):
            other = (1, 0)
        elif capture < tap_edge:
            other = (0, 1)
        elif capture >= opposite_edge:
            difference = g - moved + offset_other
            other = self._grants(difference + noise,
                                 self._dead_zone(capture - opposite_edge - min(difference, 0.0)))
        else:
            other = (0, 0)

        # tap1 shows the held crossing from its edge to the opposite one
        shows_held = tap_edge <= capture < opposite_edge
        level = int(rising == shows_held)
        grants_a, grants_b = (held, other) if rising else (other, held)

        # Beyond the reach the read arbiter gives what the fit saw there
        if not reached and p.beyond_reach:
            forced = (int(p.beyond_reach < 0), int(p.beyond_reach > 0))
            grants_a, grants_b = (forced, grants_b) if level else (grants_a, forced)
        return grants_a + grants_b + (level,), g, rising

    def cycle(self, band, fine, inj_en, run, t_ref=None):
        """Advance one reference cycle with the codes in force after this pulse.

        run is the ring's wake request. After a stop the ring is released by
        the first pulse when inj_en is high (e = restart_s), or at once with
        a random phase when it is low. t_ref overrides the reference period
        of this cycle (frequency modulation and steps)."""
        p = self.params
        period = p.period(band, fine)
        t_ref = 1.0 / p.fref_hz if t_ref is None else float(t_ref)
        self.cycle_count += 1

        if not run:
            self.running = False
            return Sample(0, 0, 0, 0, 0, 0.0, float("nan"), 0.0, True, False)
        if not self.running:
            self.running = True
            if inj_en:
                self.e = p.restart_s
            else:
                self.e = self.rng.uniform(-period / 2, period / 2)

        e = self.e
        (early_a, late_a, early_b, late_b, level), g, rising = self.detect(e, period, inj_en)
        jitter = self.rng.normal(0.0, p.jitter_s) if p.jitter_s else 0.0
        moved = e - g + RATIO * period - t_ref + jitter
        self.e = wrap(moved, period)
        ring_cycles = RATIO - (moved - e) / period
        return Sample(early_a, late_a, early_b, late_b, level, ring_cycles, e, g, rising, True)
