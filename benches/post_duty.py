import os
import sys

import numpy as np

import measure

# released cycles that a run must hold, each from one rising edge to the next
MIN_CYCLES = 10


def released_duty(time, value, level, opened):
    """Mean high share of every whole cycle that starts after the gate opened,
    and the number of those cycles."""
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    rises = rises[rises > opened]
    cycles = len(rises) - 1
    if cycles < MIN_CYCLES:
        raise measure.MeasureError(f"{cycles} released cycles, need {MIN_CYCLES}")
    high = 0.0
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if len(inside) != 1:
            raise measure.MeasureError(f"{len(inside)} falling edges in the cycle at {start:.4g} s")
        high += inside[0] - start
    return 100 * high / (rises[-1] - rises[0]), cycles


def main(folder, name):
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = measure.read_table(os.path.join(folder, name), 4)
    time, clock, ready = table[:, 0], table[:, 1], table[:, 3]
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError(f"{name}: time does not increase")
    # clk_ready rises with the gate's enable, before the first released edge
    opened = measure.crossings(time, ready, vdd / 2, "rise")
    if len(opened) == 0 or ready[-1] < vdd / 2:
        raise measure.MeasureError("the gate never opened: clk_ready is not high at the end of the record")
    duty, cycles = released_duty(time, clock, vdd / 2, opened[-1])
    print(f"duty_pct = {duty:.3f}")
    print(f"released_cycles = {cycles}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: post_duty.py FILE", file=sys.stderr)
        sys.exit(2)
    measure.run_post("duty", main, sys.argv[1])
