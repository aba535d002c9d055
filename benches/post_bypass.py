import os

import measure

# windows start half a period after each mode change
PASS_WINDOWS = ((0.5e-6, 2e-6), (2.5e-6, 4e-6))
IDLE_WINDOW = (4.5e-6, 6e-6)


def count(time, value, level, window):
    edges = measure.crossings(time, value, level, "rise")
    return int(((edges >= window[0]) & (edges < window[1])).sum())


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = measure.read_table(os.path.join(folder, "bypass.dat"), 4)
    time, source, clock = table[:, 0], table[:, 1], table[:, 3]
    if time[-1] < IDLE_WINDOW[1] * 0.999:
        raise measure.MeasureError(f"record ends at {time[-1]:.3g} s")
    lost = 0
    for window in PASS_WINDOWS:
        expected = count(time, source, vdd / 2, window)
        if expected == 0:
            raise measure.MeasureError(f"no ext_clk edges in {window}")
        lost += abs(expected - count(time, clock, vdd / 2, window))
    idle = (time >= IDLE_WINDOW[0]) & (time <= IDLE_WINDOW[1])
    idle_edges = count(time, clock, vdd / 2, IDLE_WINDOW)
    print(f"lost_edges = {lost}")
    print(f"idle_edges = {idle_edges}")
    # the rail can sit a few microvolts below ground, which is no fault
    print(f"idle_high_v = {max(0.0, clock[idle].max()):.4f}")


if __name__ == "__main__":
    measure.run_post("bypass", main)
