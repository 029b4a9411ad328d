#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_cycles.py  synthetic cycles.csv for the lock plot test
# ------------------------------------------------------------------------------

# The rows are made up, not simulated. They follow the loop bench's schedule
# and columns with a first-order loop (beta 0.5) and fixed-seed uniform noise, so that
# the plot has every segment, four neutral-point steps and two wakes to draw.

import random
import sys
from pathlib import Path

FREF_HZ      = 100e6
BETA         = 0.5
LSB_PS       = 10.0                     # reference-cycle drift of one fine LSB
NOISE_PS     = 2.0
SEED         = 7
WAKE_PS      = 1.25e-9 / 6 * 1e12      # 60 degrees of the output period
GEAR_RUN     = 3
STATE_TRACK  = 5
STATE_SLEEP  = 8
SCHEDULE     = (("settle", 12), ("window", 10), ("neutral", 12), ("standby0", 4), ("wake0", 20),
                ("standby1", 4), ("wake1", 20), ("step", 30))
NEUTRAL_STEP = {2: 20.0, 5: -20.0, 8: 30.0, 10: -30.0}   # cycle in the segment: reference step, ps
FINE_START   = 30
FINE_TARGET  = 27
STEP_LSB     = 10


def rows():
    noise = random.Random(SEED)
    period_ps = 1e12 / FREF_HZ
    pulse_ps, error, fine, target, cycle = 200e3, 40.0, FINE_START, FINE_TARGET, 0
    run, last = 0, 0
    for segment, length in SCHEDULE:
        for index in range(length):
            cycle += 1
            pulse_ps += period_ps
            if segment.startswith("standby"):
                yield f"{cycle},,{segment},,,,,,{STATE_SLEEP},{fine}"
                continue

            # reference steps, wake phase and the 1% step, then one injection
            step = NEUTRAL_STEP.get(index, 0.0) if segment == "neutral" else 0.0
            if segment == "step" and index == 0:
                target += STEP_LSB
            pulse_ps += step
            if segment.startswith("wake") and index == 0:
                error = WAKE_PS if segment == "wake0" else -WAKE_PS
            else:
                error = (1 - BETA) * error + step + (target - fine) * LSB_PS
            error += NOISE_PS * (2 * noise.random() - 1)

            # tracking a sixteenth of an LSB a decision, whole LSBs in gear
            decision = 1 if error > 0 else -1
            run = run + 1 if decision == last else 1
            last = decision
            if run >= GEAR_RUN or cycle % 16 == 0:
                fine = min(max(fine + decision, 0), 63)
            judged = int(segment in ("window", "neutral") or (segment != "settle" and index > 4))
            yield (f"{cycle},{pulse_ps / 1e3:.4f},{segment},{error:.2f},{-BETA * error:.2f},8,"
                   f"{decision},{judged},{STATE_TRACK},{fine}")


def main():
    lines = ["cycle,pulse_ns,segment,e_ps,shift_ps,count,decision,judged,state,fine", *rows()]
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("cycles.csv")
    output.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
