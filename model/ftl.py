# ------------------------------------------------------------------------------
# ftl.py  bit-exact reference of the frequency-tracking logic
# ------------------------------------------------------------------------------
"""The fine-code update of the frequency-tracking loop, one call a reference
edge. decision is +1 (late, code up), -1 (early, code down) or 0 (none). A
cycle without a decision holds every register. rail is the push against a
rail of the last decision: the code in acquisition, the integrator in
tracking."""

import dataclasses

FINE_BITS  = 6
FINE_MAX   = (1 << FINE_BITS) - 1


@dataclasses.dataclass
class Ftl:
    frac_bits:  int = 4
    reversals:  int = 4
    quiet:      int = 16
    reset_fine: int = 32

    def __post_init__(self):
        if self.frac_bits < 2:
            raise ValueError("frac_bits: at least 2")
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

        if early:
            acc = self.acc if self.acc == 0 else self.acc - 1
        else:
            acc = self.acc_max if self.acc >= self.acc_max else self.acc + 1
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
