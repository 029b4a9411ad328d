# ------------------------------------------------------------------------------
# ftl.py  bit-exact reference of the frequency-tracking logic
# ------------------------------------------------------------------------------
"""The fine-code update of the frequency-tracking loop, one call a reference
edge. decision is +1 (late, code up), -1 (early, code down) or 0 (none). A
cycle without a decision holds every register. rail is the push against a
rail of the last decision: the code in acquisition, the integrator in
tracking.

In tracking a run of gear_run equal decisions engages the gear, which moves
the integrator a whole LSB a decision. The reversal that ends a geared run
moves it backoff whole LSB and returns it to the fine rate. gear_run 0
leaves the gear out."""

import dataclasses

FINE_BITS  = 6
FINE_MAX   = (1 << FINE_BITS) - 1


@dataclasses.dataclass
class Ftl:
    frac_bits:  int = 4
    reversals:  int = 4
    quiet:      int = 16
    reset_fine: int = 32
    gear_run:   int = 48
    backoff:    int = 2

    def __post_init__(self):
        if self.frac_bits < 2:
            raise ValueError("frac_bits: at least 2")
        if not 0 <= self.gear_run < 64:
            raise ValueError("gear_run: 0 to 63")
        self.acc_max = FINE_MAX << self.frac_bits
        self.reset()

    def reset(self):
        self.load(self.reset_fine)

    def load(self, preset_fine, tracking=False):
        """Preset the code, in acquisition or straight into tracking."""
        if not 0 <= preset_fine <= FINE_MAX:
            raise ValueError(f"preset_fine out of range: {preset_fine}")
        self.fine = int(preset_fine)
        self.tracking = bool(tracking)
        self.rail = False
        self.last_early = False
        self.primed = False
        self.count = 0
        self.turn_fine = 0
        self.acc = self.fine << self.frac_bits if tracking else 0
        self.sd_error = 1 << (self.frac_bits - 1) if tracking else 0
        self.quiet_count = 0
        self.run = 0

    @property
    def geared(self):
        """Whether a decision in the sign of the last one steps a whole LSB."""
        return self.tracking and self.gear_run > 0 and self.run >= self.gear_run

    def push_rail(self, decision):
        """Whether this decision pushes against a rail, before it is applied."""
        if decision == 0:
            return False
        if self.tracking:
            return self.acc == 0 if decision < 0 else self.acc == self.acc_max
        return self.fine == 0 if decision < 0 else self.fine == FINE_MAX

    def step(self, decision, enable=True):
        """One ref_clk edge; returns the new fine code."""
        if decision not in (-1, 0, 1):
            raise ValueError(f"decision must be -1, 0 or 1, got {decision!r}")
        self.rail = enable and self.push_rail(decision)
        if enable and decision == 0 and not self.tracking:
            # no decision in acquisition: the injection holds the ring
            # inside the dead zone, and after quiet such cycles the code
            # in force is taken as the lock code
            if self.quiet_count == self.quiet - 1:
                self.tracking = True
                self.acc = self.fine << self.frac_bits
                self.sd_error = 1 << (self.frac_bits - 1)
                self.quiet_count = 0
            else:
                self.quiet_count += 1
            return self.fine
        if not enable or decision == 0:
            return self.fine
        self.quiet_count = 0

        early = decision < 0
        fine = self.fine
        at_top, at_bottom = fine == FINE_MAX, fine == 0
        sign_change = self.primed and early != self.last_early
        geared = self.geared
        self.last_early = early
        self.primed = True

        if not self.tracking:
            if early:
                new_fine = fine if at_bottom else fine - 1
            else:
                new_fine = fine if at_top else fine + 1
            if sign_change:
                # acquisition ends in a limit cycle, so tracking starts from
                # the midpoint of its last two turns
                if self.count == self.reversals - 1:
                    self.tracking = True
                    self.acc = (fine + self.turn_fine) << (self.frac_bits - 1)
                    self.sd_error = 1 << (self.frac_bits - 1)
                    new_fine = fine
                self.count += 1
                self.turn_fine = fine
            self.fine = new_fine
            return self.fine

        # run length and gear
        if sign_change:
            self.run = 1
        elif self.run < self.gear_run:
            self.run += 1

        # The reversal that ends a geared run finds the code past its target
        # by about the loop delay, so it steps back backoff whole LSB at once.
        if geared and sign_change:
            delta = self.backoff << self.frac_bits
        elif geared:
            delta = 1 << self.frac_bits
        else:
            delta = 1
        if early:
            acc = max(self.acc - delta, 0)
        else:
            acc = min(self.acc + delta, self.acc_max)
        mask = (1 << self.frac_bits) - 1
        total = self.sd_error + (acc & mask)
        target = (acc >> self.frac_bits) + (total >> self.frac_bits)
        self.acc = acc
        self.sd_error = total & mask
        if target > fine and not at_top:
            self.fine = fine + 1
        elif target < fine and not at_bottom:
            self.fine = fine - 1
        return self.fine
