import math
import os
import subprocess
import sys

import numpy as np
import pytest

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")


def run(script, folder, *arguments, vdd="1.8"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    result = subprocess.run([sys.executable, os.path.join(BENCHES, script), *arguments],
                            env=environment, capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return result.returncode, values, result.stderr


def write_sweep(path, resistance, capacitance):
    freq = np.linspace(9.996e6, 10.004e6, 200)
    imag = -1 / (2 * math.pi * freq * capacitance)
    with open(path, "w") as handle:
        for f, x in zip(freq, imag):
            handle.write(f" {f:.10e} {-resistance:.10e} {f:.10e} {x:.10e}\n")


def negres_case(folder, normal, margin, idd=(1.5e-4, 7e-5)):
    (folder / "negres_op.txt").write_text(f"idd_normal = {idd[0]:e}\nidd_margin = {idd[1]:e}\n")
    for code in range(8):
        bits = format(code, "03b")
        write_sweep(folder / f"negres_tm0_{bits}.dat", normal[code], 10e-12 + code * 0.5e-12)
        write_sweep(folder / f"negres_tm1_{bits}.dat", margin[code], 10e-12 + code * 0.5e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_negres_takes_lowest_code(tmp_path, order):
    normal = [600 - 20 * code for code in range(8)][::order]
    margin = [200 - 5 * code for code in range(8)][::order]
    negres_case(tmp_path, normal, margin)
    status, values, _ = run("post_negres.py", tmp_path)
    assert status == 0
    assert values["normal_ohm"] == pytest.approx(460, abs=0.1)
    assert values["margin_ohm"] == pytest.approx(165, abs=0.1)
    assert values["margin_ratio"] == pytest.approx(normal[4] / margin[4], rel=1e-3)
    assert values["core_op_ua"] == pytest.approx(120, abs=0.01)


def test_negres_nominal_frequency(tmp_path):
    negres_case(tmp_path, [500] * 8, [200] * 8)
    status, values, _ = run("post_negres.py", tmp_path)
    capacitance = 12e-12
    series = 12e-15 * capacitance / (12e-15 + capacitance)
    expected = 1 / (2 * math.pi * math.sqrt(21.128e-3 * series))
    assert values["freq_error_ppm"] == pytest.approx((expected / 10e6 - 1) * 1e6, abs=0.05)
    assert values["trim_000_normal_ppm"] > values["trim_111_normal_ppm"]


def test_negres_dead_core_fails(tmp_path):
    negres_case(tmp_path, [500] * 8, [200] * 8, idd=(1.3e-4, 1.29e-4))
    status, values, error = run("post_negres.py", tmp_path)
    assert status != 0 and "floor" in error
    assert "normal_ohm" not in values


def test_negres_missing_sweep_fails(tmp_path):
    negres_case(tmp_path, [500] * 8, [200] * 8)
    (tmp_path / "negres_tm1_111.dat").unlink()
    status, values, _ = run("post_negres.py", tmp_path)
    assert status != 0 and "normal_ohm" not in values


@pytest.mark.parametrize("order", [1, -1])
def test_drift_takes_worst_temperature(tmp_path, order):
    temperatures = (-40, -30, -20, -10, 0, 27, 55, 85)
    values = [560, 580, 600, 600, 600, 600, 620, 640][::order]
    resistance = dict(zip(temperatures, values))
    resistance[27] = 600
    for celsius in temperatures:
        write_sweep(tmp_path / f"drift_{celsius}.dat", resistance[celsius], 10e-12)
    status, result, _ = run("post_drift.py", tmp_path)
    assert status == 0
    assert result["negres_dev_pct"] == pytest.approx(100 * 40 / 600, abs=0.01)


def test_drift_missing_temperature_fails(tmp_path):
    for celsius in (-40, -30, -20, -10, 0, 27, 55):
        write_sweep(tmp_path / f"drift_{celsius}.dat", 600, 10e-12)
    status, result, _ = run("post_drift.py", tmp_path)
    assert status != 0 and "negres_dev_pct" not in result


def duty_case(folder, opens=2e-6, cycles=17, high=0.47, runt=False, ready_high=True):
    """clk_ready rises at `opens`; clk_out runs from the next cycle for `cycles`
    cycles. A runt is a 10 ns pulse before the release, which must be left out."""
    freq = 10e6
    time = np.linspace(0, opens + (cycles + 1.5) / freq, int((opens * freq + cycles + 1.5) * 400) + 1)
    phase = (time - opens) * freq
    clock = np.where((phase > 0.5) & (phase < cycles + 0.5) & ((phase - 0.5) % 1 < high), 1.8, 0.0)
    if runt:
        clock[(time > opens - 300e-9) & (time < opens - 290e-9)] = 1.8
    ready = np.where((time > opens) & ready_high, 1.8, 0.0)
    np.savetxt(folder / "slicer.dat", np.column_stack([time, clock, time, ready]))


def test_duty_post(tmp_path):
    duty_case(tmp_path, runt=True)
    status, result, _ = run("post_duty.py", tmp_path, "slicer.dat")
    assert status == 0
    assert result["duty_pct"] == pytest.approx(47.0, abs=0.05)
    assert result["released_cycles"] == 16


def test_duty_post_gate_shut(tmp_path):
    duty_case(tmp_path, ready_high=False)
    status, result, error = run("post_duty.py", tmp_path, "slicer.dat")
    assert status != 0 and not result and "never opened" in error


def test_duty_post_too_few_cycles(tmp_path):
    duty_case(tmp_path, cycles=8)
    status, result, error = run("post_duty.py", tmp_path, "slicer.dat")
    assert status != 0 and not result and "released cycles" in error


def test_duty_post_garbled(tmp_path):
    (tmp_path / "slicer.dat").write_text("0 0 0 0\n1e-9 garbage 1e-9 0\n")
    status, result, _ = run("post_duty.py", tmp_path, "slicer.dat")
    assert status != 0 and not result


def bypass_case(folder, drop_edges=0, idle_high=False):
    freq = 10e6
    time = np.linspace(0, 6e-6, 60001)
    source = np.where(((time - 10e-9) * freq) % 1 < 0.5, 1.8, 0.0)
    clock = np.where(((time - 15e-9) * freq) % 1 < 0.5, 1.8, 0.0)
    clock[time > 4e-6] = 1.8 if idle_high else 0.0
    if drop_edges:
        clock[(time > 1e-6) & (time < 1e-6 + drop_edges * 100e-9)] = 0.0
    np.savetxt(folder / "bypass.dat", np.column_stack([time, source, time, clock]))


def test_bypass_counts_lost_edges(tmp_path):
    bypass_case(tmp_path)
    status, values, _ = run("post_bypass.py", tmp_path)
    assert status == 0
    assert values == {"lost_edges": 0, "idle_edges": 0, "idle_high_v": 0.0}
    bypass_case(tmp_path, drop_edges=3)
    assert run("post_bypass.py", tmp_path)[1]["lost_edges"] == 3


def test_bypass_idle_high(tmp_path):
    bypass_case(tmp_path, idle_high=True)
    status, values, _ = run("post_bypass.py", tmp_path)
    assert values["idle_high_v"] == pytest.approx(1.8)


def test_bypass_short_record_fails(tmp_path):
    time = np.linspace(0, 3e-6, 3001)
    np.savetxt(tmp_path / "bypass.dat", np.column_stack([time, time * 0, time, time * 0]))
    status, values, _ = run("post_bypass.py", tmp_path)
    assert status != 0 and not values


def powerup_case(folder, taus=(10e-6, 5e-6), rings=(0.0, 0.0), core=120e-6, kick=1e-12, op_scale=1.0):
    """Two starts, each an exponential rise with an optional ring, into the
    final values that the operating point file also gives."""
    time = np.linspace(0, 520e-6, 52001)
    finals = {"core": core, "iref": 10e-6, "xin": 0.69, "cin": 0.68,
              "loop_vgs": 1.7e-6, "loop_ptat": 1e-6, "kick_vgs": kick, "kick_ptat": kick}
    columns = []
    for name, value in finals.items():
        wave = np.zeros_like(time)
        for (start, end), tau, ring in zip(((0.0, 250e-6), (270e-6, 520e-6)), taus, rings):
            inside = (time >= start) & (time <= end)
            elapsed = time[inside] - start
            shape = 1 - np.exp(-elapsed / tau) + ring * np.sin(elapsed / tau) * np.exp(-elapsed / (3 * tau))
            wave[inside] = value * shape if not name.startswith("kick") else value
        columns += [time, -wave if name in ("core", "iref", "loop_vgs", "loop_ptat") else wave]
    np.savetxt(folder / "powerup.dat", np.column_stack(columns))
    op = {name: finals[name] * op_scale for name in ("core", "iref", "xin", "cin")}
    op["core"] = -op["core"]
    op.update(off_at=250e-6, on_at=270e-6, end_at=520e-6)
    (folder / "powerup_op.txt").write_text("".join(f"{name} = {value:e}\n" for name, value in op.items()))


def test_powerup_known_settling(tmp_path):
    powerup_case(tmp_path)
    status, values, error = run("post_powerup.py", tmp_path)
    assert status == 0, error
    assert values["start1_settle_us"] == pytest.approx(10 * math.log(50), rel=0.01)
    assert values["start2_settle_us"] == pytest.approx(5 * math.log(50), rel=0.01)
    assert values["settle_us"] == pytest.approx(10 * math.log(50), rel=0.01)
    assert values["bias_overshoot_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("rings", [(0.3, 0.1), (0.1, 0.3)])
def test_powerup_worst_overshoot_of_both_starts(tmp_path, rings):
    powerup_case(tmp_path, rings=rings)
    status, values, error = run("post_powerup.py", tmp_path)
    assert status == 0, error
    elapsed = np.linspace(0, 250e-6, 25001)
    expected = []
    for tau, ring in zip((10e-6, 5e-6), rings):
        shape = 1 - np.exp(-elapsed / tau) + ring * np.sin(elapsed / tau) * np.exp(-elapsed / (3 * tau))
        expected.append(100 * (shape.max() / shape[-1] - 1))
    assert values["start1_overshoot_pct"] == pytest.approx(expected[0], abs=0.02)
    assert values["start2_overshoot_pct"] == pytest.approx(expected[1], abs=0.02)
    assert values["bias_overshoot_pct"] == pytest.approx(max(expected), abs=0.02)


# a start that ends away from the operating point reads as unsettled for its
# whole 250 us window, over the 200 us row

def test_powerup_dead_circuit_unsettled(tmp_path):
    powerup_case(tmp_path, core=1e-9)
    status, values, error = run("post_powerup.py", tmp_path)
    assert status == 0 and "half the design" in error
    assert values["settle_us"] == pytest.approx(250, abs=0.01)
    assert "bias_overshoot_pct" not in values


def test_powerup_kick_left_on_unsettled(tmp_path):
    powerup_case(tmp_path, kick=0.1e-6)
    status, values, error = run("post_powerup.py", tmp_path)
    assert status == 0 and "kick" in error
    assert values["settle_us"] == pytest.approx(250, abs=0.01)


def test_powerup_disagrees_with_operating_point(tmp_path):
    powerup_case(tmp_path, op_scale=1.05)
    status, values, error = run("post_powerup.py", tmp_path)
    assert status == 0 and "operating point" in error
    assert values["settle_us"] == pytest.approx(250, abs=0.01)


def test_powerup_garbled(tmp_path):
    powerup_case(tmp_path)
    (tmp_path / "powerup_op.txt").write_text("core = 1.2e-4\niref = ??\n")
    status, values, _ = run("post_powerup.py", tmp_path)
    assert status != 0 and not values


def restart_case(folder, bad_cycles=5, bad_duty=0.62, stress=(0.8, 1.2), vdd=1.8, gate_after=0.0, held=0.0):
    """en low from 2 us to 3 us; after en rises the clock is held low for
    `held`, then runs bad_cycles cycles at bad_duty, then 50%. stress is the
    gate-source swing of the follower and of the comparator while disabled;
    gate_after lifts the follower gate for 1 us after en rises, over a
    grounded drain."""
    step = 0.2e-9
    time = np.arange(0, 10e-6, step)
    off, on = 2e-6, 3e-6
    en = np.where((time > off) & (time < on), 0.0, vdd)
    period = 100e-9
    phase = (time - on - held) / period
    duty = np.where(phase < bad_cycles, bad_duty, 0.5)
    clk = np.where(((phase % 1) < duty) & (phase > 0), vdd, 0.0)
    clk[time <= off] = np.where(((time[time <= off] / period) % 1) < 0.5, vdd, 0.0)
    ring = np.sin(2 * math.pi * time / period)
    lift = np.where((time > on) & (time < on + 1e-6), gate_after, 0.0)
    signals = {
        "en": en, "clk": clk, "vdd": np.full_like(time, vdd),
        "gate": 0.5 * stress[0] * ring + lift, "hold": np.full_like(time, 0.5 * stress[0]), "follow_drain": np.zeros_like(time),
        "cin": 0.6 + 0.5 * stress[1] * ring, "cout": np.full_like(time, vdd),
        "xin": 0.5 + 0.3 * ring,
    }
    columns = []
    for name in ("en", "clk", "vdd", "gate", "hold", "follow_drain", "cin", "cout", "xin"):
        columns += [time, signals[name]]
    np.savetxt(folder / "restart.dat", np.column_stack(columns))
    return on, period


def test_restart_known_settling(tmp_path):
    on, period = restart_case(tmp_path, bad_cycles=5)
    status, values, error = run("post_restart.py", tmp_path)
    assert status == 0, error
    # the first good cycle starts on the sixth rising edge after en
    assert values["settle_us"] == pytest.approx(5 * period * 1e6, abs=0.002)


def test_restart_good_from_the_start(tmp_path):
    restart_case(tmp_path, bad_cycles=0)
    status, values, error = run("post_restart.py", tmp_path)
    assert status == 0, error
    assert values["settle_us"] < 0.01
    assert values["release_us"] < 0.001


def test_restart_held_release(tmp_path):
    restart_case(tmp_path, bad_cycles=0, held=1.2345e-6)
    status, values, error = run("post_restart.py", tmp_path)
    assert status == 0, error
    # a clock held low until a whole first pulse never has a bad cycle
    assert values["release_us"] == pytest.approx(1.2345, abs=0.001)
    assert values["settle_us"] == 0


def test_restart_held_release_with_runt(tmp_path):
    # a first pulse of 20 ns after the release is one bad cycle
    restart_case(tmp_path, bad_cycles=1, bad_duty=0.2, held=1.2345e-6)
    status, values, error = run("post_restart.py", tmp_path)
    assert status == 0, error
    assert values["release_us"] == pytest.approx(1.2345, abs=0.001)
    assert values["settle_us"] == pytest.approx(1.3345, abs=0.001)


def test_restart_release_needs_cycles(tmp_path):
    # a release too late to leave 51 cycles in the record gives no figure
    restart_case(tmp_path, bad_cycles=0, held=2.5e-6)
    status, values, _ = run("post_restart.py", tmp_path)
    assert status != 0 and "release_us" not in values


@pytest.mark.parametrize("stress", [(0.6, 1.0), (2.2, 0.2)])
def test_restart_worst_stress_either_device(tmp_path, stress):
    restart_case(tmp_path, stress=stress)
    status, values, error = run("post_restart.py", tmp_path)
    assert status == 0, error
    # hold sits at the top of the gate swing, so the follower sees the whole swing;
    # the comparator's source is vdd, 1.2 V above the centre of its gate swing
    follower = stress[0]
    comparator = 1.8 - 0.6 + 0.5 * stress[1]
    assert values["amp_reg.xfollow_vgs_v"] == pytest.approx(follower, abs=0.01)
    assert values["disabled_vgs_v"] == pytest.approx(max(follower, comparator), abs=0.01)


@pytest.mark.parametrize("lift", [0.0, 1.6])
def test_restart_follower_after_enable(tmp_path, lift):
    restart_case(tmp_path, gate_after=lift)
    status, values, error = run("post_restart.py", tmp_path)
    assert status == 0, error
    # gate to source spans the whole swing; gate to drain, grounded, is the
    # lift plus the swing's crest
    assert values["enabled_follower_v"] == pytest.approx(max(0.8, lift + 0.4), abs=0.01)
    assert values["amp_reg.xfollow_vgd_v"] == pytest.approx(0.4, abs=0.01)


def test_restart_en_never_high_fails(tmp_path):
    restart_case(tmp_path)
    table = np.loadtxt(tmp_path / "restart.dat")
    after = table[:, 0] > 2.5e-6
    table[after, 1] = np.minimum(table[after, 1], 0.8 * 1.8)
    np.savetxt(tmp_path / "restart.dat", table)
    status, values, error = run("post_restart.py", tmp_path)
    assert status != 0 and "enabled_follower_v" not in values
    assert "90% of vdd" in error


def test_restart_never_good_fails(tmp_path):
    restart_case(tmp_path, bad_cycles=1000)
    status, values, error = run("post_restart.py", tmp_path)
    assert status != 0 and "settle_us" not in values


def test_restart_garbled(tmp_path):
    restart_case(tmp_path)
    text = (tmp_path / "restart.dat").read_text().splitlines()
    text[10] = text[10].replace(" ", " x", 1)
    (tmp_path / "restart.dat").write_text("\n".join(text))
    status, values, _ = run("post_restart.py", tmp_path)
    assert status != 0 and not values


def test_restart_missing(tmp_path):
    status, values, _ = run("post_restart.py", tmp_path)
    assert status != 0 and not values


def qualify_case(folder, duty=0.47, gated=True, cut_last=False, ready=True, vdd=1.8):
    """xin swings from 1 mV up to 0.55 V in 100 cycles from 2 us, holds for
    30 and falls back in 100; clk_ready and amp_ok follow the swing above
    0.3 V rising and 0.2 V falling. A gated clock starts on the first whole
    pulse after clk_ready and stops after the last whole one; cut_last ends
    the last pulse after 20 ns."""
    period = 100e-9
    time = np.arange(0, 28e-6, 1e-9)
    swing = np.interp(time, [0, 2e-6, 12e-6, 15e-6, 25e-6, 28e-6], [1e-3, 1e-3, 0.55, 0.55, 1e-3, 1e-3])
    xin = 0.5 + 0.5 * swing * np.sin(2 * math.pi * time / period)
    on_at = np.interp(0.3, swing[time < 13e-6], time[time < 13e-6])
    late = time > 13e-6
    off_at = np.interp(-0.2, -swing[late], time[late])
    ready_wave = np.where((time > on_at) & (time < off_at) & ready, vdd, 0.0)
    phase = time / period
    clk = np.where((phase % 1) < duty, vdd, 0.0)
    if gated:
        first = math.ceil(on_at / period) * period
        last = math.floor(off_at / period) * period
        clk[(time < first) | (time >= last)] = 0.0
        if cut_last:
            clk[(time >= last) & (time < last + 20e-9)] = vdd
    en = np.where(time > 0.5e-6, vdd, 0.0)
    columns = []
    for wave in (en, xin, clk, ready_wave, ready_wave, np.full_like(time, vdd)):
        columns += [time, wave]
    np.savetxt(folder / "qualify.dat", np.column_stack(columns), fmt="%.9e")
    return on_at, off_at, period


def test_qualify_clean_release(tmp_path):
    on_at, off_at, period = qualify_case(tmp_path)
    status, values, error = run("post_qualify.py", tmp_path)
    assert status == 0, error
    assert values["period_ns"] == pytest.approx(100, abs=0.01)
    assert values["early_edges"] == 0
    assert values["short_pulses"] == 0
    # the first whole pulse starts within a cycle of the 0.3 V crossing
    assert 0.3 <= values["release_pp"] <= 0.3 + 0.0055 + 0.002
    assert values["release_us"] == pytest.approx(math.ceil(on_at / period) * 0.1 - 0.5, abs=0.001)
    assert values["last_pulse_pct"] == pytest.approx(47, abs=0.05)
    assert values["ready_falls"] == 1
    # on the way down the period before an edge swings up to one cycle's fall more
    assert 0.2 <= values["ready_fall_pp"] <= 0.2 + 0.0055
    assert values["edges_after_ready"] == 0
    assert values["end_high"] == 0
    assert values["amp_ok_rise_pp"] == pytest.approx(0.3, abs=0.003)
    assert 0.2 <= values["amp_ok_fall_pp"] <= 0.2 + 0.0055


def test_qualify_ungated_clock(tmp_path):
    on_at, off_at, period = qualify_case(tmp_path, gated=False)
    status, values, error = run("post_qualify.py", tmp_path)
    assert status == 0, error
    # every rise after the first high phase and every fall until clk_ready rises
    expected = math.ceil(on_at / period) - 1 + math.ceil(on_at / period - 0.47)
    assert values["early_edges"] == expected
    assert values["edges_after_ready"] > 0


def test_qualify_cut_last_pulse(tmp_path):
    qualify_case(tmp_path, cut_last=True)
    status, values, error = run("post_qualify.py", tmp_path)
    assert status == 0, error
    assert values["last_pulse_pct"] == pytest.approx(20, abs=0.05)
    assert values["short_pulses"] == 1


def test_qualify_short_duty(tmp_path):
    on_at, off_at, period = qualify_case(tmp_path, duty=0.42)
    status, values, error = run("post_qualify.py", tmp_path)
    assert status == 0, error
    # every high pulse is short, and no low gap is
    pulses = math.floor(off_at / period) - math.ceil(on_at / period)
    assert values["short_pulses"] == pulses
    assert values["last_pulse_pct"] == pytest.approx(42, abs=0.05)


def test_qualify_never_ready_fails(tmp_path):
    qualify_case(tmp_path, ready=False)
    status, values, error = run("post_qualify.py", tmp_path)
    assert status != 0 and not values and "never rises" in error


def test_qualify_garbled(tmp_path):
    qualify_case(tmp_path)
    text = (tmp_path / "qualify.dat").read_text().splitlines()
    text[100] = text[100][:40]
    (tmp_path / "qualify.dat").write_text("\n".join(text))
    status, values, _ = run("post_qualify.py", tmp_path)
    assert status != 0 and not values


def test_qualify_missing(tmp_path):
    status, values, _ = run("post_qualify.py", tmp_path)
    assert status != 0 and not values
