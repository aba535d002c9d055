import os
import sys

import numpy as np

import measure

SIGNALS = ("core", "iref", "xin", "cin", "loop_vgs", "loop_ptat", "kick_vgs", "kick_ptat")
SETTLED = ("core", "iref", "xin", "cin")
TOLERANCE = 0.02
FINAL_SPAN = 2e-6
KICKS = (("kick_vgs", "loop_vgs"), ("kick_ptat", "loop_ptat"))

# half the design values at the coldest point of the bias curve; the core's
# bias is its mirror diode current, which the pair passes whole at rest
CORE_FLOOR = 4e-6
IREF_FLOOR = 4e-6


def final(time, value, end):
    span = (time >= end - FINAL_SPAN) & (time <= end)
    if span.sum() < 2:
        raise measure.MeasureError(f"no samples before {end:.4g} s")
    return float(value[span].mean())


def main(folder):
    table = measure.read_table(os.path.join(folder, "powerup.dat"), 2 * len(SIGNALS))
    time = table[:, 0]
    wave = {name: np.abs(table[:, 2 * index + 1]) if name not in ("xin", "cin") else table[:, 2 * index + 1]
            for index, name in enumerate(SIGNALS)}
    op = measure.read_named(os.path.join(folder, "powerup_op.txt"))
    # supply ramp with en high, then en raised on a steady supply
    starts = ((0.0, op["off_at"]), (op["on_at"], op["end_at"]))
    if time[-1] < starts[-1][1] * 0.999:
        raise measure.MeasureError(f"record ends at {time[-1]:.4g} s")

    # a start that never reaches its operating point counts as unsettled for its
    # whole window, so the startup row fails on a figure rather than on no value
    settles, overshoots = [], []
    for number, (start, end) in enumerate(starts, 1):
        window = (time >= start) & (time <= end)
        t = time[window]
        values = {name: final(time, wave[name], end) for name in SIGNALS}
        problem = final_state(values, op)
        if problem:
            print(f"powerup: start {number}: {problem}; not settled in its window", file=sys.stderr)
            settle = end - start
        else:
            settle = max(measure.settle_time(t, wave[name][window], values[name], TOLERANCE, start) for name in SETTLED)
            overshoot = max(measure.overshoot_pct(wave[name][window], values[name]) for name in ("core", "iref"))
            print(f"start{number}_overshoot_pct = {overshoot:.2f}")
            overshoots.append(overshoot)
        print(f"start{number}_settle_us = {settle * 1e6:.2f}")
        settles.append(settle)
    print(f"settle_us = {max(settles) * 1e6:.2f}")
    if overshoots:
        print(f"bias_overshoot_pct = {max(overshoots):.2f}")


def final_state(values, op):
    """What keeps the end of a start from being the design's operating point."""
    if values["core"] < CORE_FLOOR or values["iref"] < IREF_FLOOR:
        return f"core {values['core'] * 1e6:.1f} uA, iref {values['iref'] * 1e6:.2f} uA, under half the design"
    for name in ("core", "iref", "xin", "cin"):
        reference = abs(op[name])
        if abs(values[name] - reference) > TOLERANCE * reference:
            return f"{name} ends at {values[name]:.4g}, the operating point gives {reference:.4g}"
    for kick, loop in KICKS:
        if values[kick] > 0.01 * values[loop]:
            return f"{kick} still carries {values[kick] / values[loop]:.2%} of its loop"
    return None

if __name__ == "__main__":
    measure.run_post("powerup", main)
