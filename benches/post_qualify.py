import os

import numpy as np

import measure

SIGNALS = ("en", "xin", "clk", "ready", "amp_ok", "vdd")

# a whole pulse or gap lasts at least this share of the period
WHOLE = 0.45


def xin_period(time, xin):
    """Median period of xin, from its rising crossings of its own middle
    where the swing is at least a tenth of the largest."""
    middle = 0.5 * (np.max(xin) + np.min(xin))
    rises = measure.crossings(time, xin, middle, "rise")
    if len(rises) < 20:
        raise measure.MeasureError(f"{len(rises)} rising crossings of xin")
    return float(np.median(np.diff(rises)))


def swing_at(time, xin, period, when):
    """Peak-to-peak of xin over the period that ends at `when`."""
    inside = (time > when - period) & (time <= when)
    if np.count_nonzero(inside) < 8:
        raise measure.MeasureError(f"too few samples of xin before {when:.4g} s")
    return float(np.ptp(xin[inside]))


def phases(rises, falls, start):
    """High pulses (rise to next fall) and low gaps (fall to next rise) that
    begin at or after `start`, as durations; a phase still open at the end
    of the record is left out."""
    edges = sorted([(t, 1) for t in rises if t >= start] + [(t, 0) for t in falls if t >= start])
    high, low = [], []
    for (t0, kind0), (t1, kind1) in zip(edges[:-1], edges[1:]):
        if kind0 == kind1:
            raise measure.MeasureError(f"two {'rising' if kind0 else 'falling'} edges in a row at {t0:.4g} s")
        (high if kind0 else low).append(t1 - t0)
    return np.array(high), np.array(low)


def main(folder):
    table = measure.read_table(os.path.join(folder, "qualify.dat"), 2 * len(SIGNALS))
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time does not increase")
    wave = {name: table[:, 2 * index + 1] for index, name in enumerate(SIGNALS)}
    vdd = float(np.median(wave["vdd"]))
    level = vdd / 2

    en_rises = measure.crossings(time, wave["en"], level, "rise")
    if len(en_rises) != 1:
        raise measure.MeasureError(f"en rises {len(en_rises)} times, expected once")
    period = xin_period(time, wave["xin"])

    ready_rises = measure.crossings(time, wave["ready"], level, "rise")
    ready_falls = measure.crossings(time, wave["ready"], level, "fall")
    if not len(ready_rises):
        raise measure.MeasureError("clk_ready never rises")
    ready_on = ready_rises[0]
    ready_off = ready_falls[ready_falls > ready_on]

    clk_rises = measure.crossings(time, wave["clk"], level, "rise")
    clk_falls = measure.crossings(time, wave["clk"], level, "fall")
    early = np.count_nonzero(clk_rises < ready_on) + np.count_nonzero(clk_falls < ready_on)
    released = clk_rises[clk_rises >= ready_on]
    if not len(released):
        raise measure.MeasureError("no clk_out edge after clk_ready rises")
    release = released[0]

    high, low = phases(clk_rises, clk_falls, release)
    if not len(high):
        raise measure.MeasureError("no whole clk_out pulse after release")
    short = np.count_nonzero(high < WHOLE * period) + np.count_nonzero(low < WHOLE * period)

    ok_rises = measure.crossings(time, wave["amp_ok"], level, "rise")
    ok_falls = measure.crossings(time, wave["amp_ok"], level, "fall")
    if not len(ok_rises):
        raise measure.MeasureError("amp_ok never rises")
    ok_off = ok_falls[ok_falls > ok_rises[0]]

    print(f"period_ns = {period * 1e9:.4f}")
    print(f"early_edges = {early}")
    print(f"release_pp = {swing_at(time, wave['xin'], period, release):.4f}")
    print(f"release_us = {(release - en_rises[0]) * 1e6:.4f}")
    print(f"short_pulses = {short}")
    print(f"last_pulse_pct = {100 * high[-1] / period:.3f}")
    print(f"end_high = {int(wave['clk'][-1] > level)}")
    print(f"ready_falls = {len(ready_off)}")
    if len(ready_off):
        print(f"ready_fall_pp = {swing_at(time, wave['xin'], period, ready_off[0]):.4f}")
        print(f"edges_after_ready = {np.count_nonzero(clk_rises > ready_off[0]) + np.count_nonzero(clk_falls > ready_off[0])}")
    print(f"amp_ok_rise_pp = {swing_at(time, wave['xin'], period, ok_rises[0]):.4f}")
    if len(ok_off):
        print(f"amp_ok_fall_pp = {swing_at(time, wave['xin'], period, ok_off[0]):.4f}")


if __name__ == "__main__":
    measure.run_post("qualify", main)
