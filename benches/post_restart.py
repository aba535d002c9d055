import os

import numpy as np

import measure

SIGNALS = ("en", "clk", "vdd", "gate", "hold", "follow_drain", "cin", "cout", "xin")

# AC-coupled devices as gate, source, drain
DEVICES = {
    "amp_reg.xfollow": ("gate", "hold", "follow_drain"),
    "slicer.xcomp_p": ("cin", "vdd", "cout"),
}

DUTY_LOW, DUTY_HIGH = 45.0, 55.0
TAIL_CYCLES = 50


def enable_edges(time, en, vdd):
    falls = measure.crossings(time, en, vdd / 2, "fall")
    rises = measure.crossings(time, en, vdd / 2, "rise")
    if len(falls) != 1 or len(rises) != 1 or rises[0] < falls[0]:
        raise measure.MeasureError(f"en falls {len(falls)} and rises {len(rises)} times, expected once each")
    return falls[0], rises[0]


def release_after(time, clock, level, start):
    """First clock edge of either sense after start."""
    edges = np.concatenate([measure.crossings(time, clock, level, edge) for edge in ("rise", "fall")])
    edges = edges[edges > start]
    if not len(edges):
        raise measure.MeasureError("no clk_out edge after en rises")
    return float(edges.min())


def settle_after(time, clock, level, start):
    """Time from start until every later clock cycle has its duty inside the
    limits; a cycle runs from one rising edge to the next. A clock held low
    until a whole first pulse has no bad cycle, so it reads zero."""
    rises = measure.crossings(time, clock, level, "rise")
    falls = measure.crossings(time, clock, level, "fall")
    rises = rises[rises > start]
    if len(rises) < TAIL_CYCLES + 1:
        raise measure.MeasureError(f"{len(rises)} rising edges after en, need {TAIL_CYCLES + 1}")
    good_from = start
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        duty = 100 * (inside[0] - begin) / (end - begin) if len(inside) == 1 else -1.0
        if not DUTY_LOW <= duty <= DUTY_HIGH:
            good_from = end
    if np.count_nonzero(rises >= good_from) < TAIL_CYCLES + 1:
        raise measure.MeasureError(f"fewer than {TAIL_CYCLES} good cycles at the end of the record")
    return good_from - start


def main(folder):
    table = measure.read_table(os.path.join(folder, "restart.dat"), 2 * len(SIGNALS))
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time does not increase")
    wave = {name: table[:, 2 * index + 1] for index, name in enumerate(SIGNALS)}
    vdd = float(np.median(wave["vdd"]))

    off, on = enable_edges(time, wave["en"], vdd)
    release = release_after(time, wave["clk"], vdd / 2, on)
    settle = settle_after(time, wave["clk"], vdd / 2, on)

    # en at a logic low, so that the switching edges themselves are left out
    disabled = (time > off) & (time < on) & (wave["en"] < 0.1 * vdd)
    worst_gs = worst_ds = 0.0
    for name, (gate, source, drain) in DEVICES.items():
        gs = np.max(np.abs(wave[gate][disabled] - wave[source][disabled]))
        ds = np.max(np.abs(wave[drain][disabled] - wave[source][disabled]))
        gd = np.max(np.abs(wave[gate][disabled] - wave[drain][disabled]))
        print(f"{name}_vgs_v = {gs:.4f}")
        print(f"{name}_vds_v = {ds:.4f}")
        print(f"{name}_vgd_v = {gd:.4f}")
        worst_gs, worst_ds = max(worst_gs, gs), max(worst_ds, ds)

    # the follower's gate relaxes from vdd after en rises, while its drain
    # and source are driven, so all three of its pairs are judged to the end
    enabled = (time > on) & (wave["en"] > 0.9 * vdd)
    if not np.any(enabled):
        raise measure.MeasureError("en never rises above 90% of vdd after its rising edge")
    gate, source, drain = DEVICES["amp_reg.xfollow"]
    follower_on = max(np.max(np.abs(wave[a][enabled] - wave[b][enabled]))
                      for a, b in ((gate, source), (drain, source), (gate, drain)))

    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"release_us = {(release - on) * 1e6:.4f}")
    print(f"disabled_vgs_v = {worst_gs:.4f}")
    print(f"disabled_vds_v = {worst_ds:.4f}")
    print(f"enabled_follower_v = {follower_on:.4f}")
    print(f"xin_pp_before = {np.ptp(wave['xin'][(time > off - 1e-6) & (time < off)]):.4f}")


if __name__ == "__main__":
    measure.run_post("restart", main)
