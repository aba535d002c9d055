import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

import measure
import noise
import spice
import steady

CASES = os.path.join(os.path.dirname(__file__), "cases")
IP = os.path.join(os.path.dirname(__file__), "..", "ip")


# Leeson by hand: S = 1e-17 V^2/Hz, I = 1 mA, R = 100 ohm give a carrier EMF of
# 0.1 V, Pc = 0.005 V^2 and S / 2Pc = 1e-15, or -150 dB. L = 1e6 / (2 pi 1e7) H
# gives QL = 1e4, so f0 / (2 QL fm) is 1 at 500 Hz (factor 2, -146.99 dBc/Hz),
# 0.5 at 1 kHz (factor 1.25, -149.03 dBc/Hz) and 5e-4 at 1 MHz (-150.00 dBc/Hz).
INDUCTANCE = 1e6 / (2 * math.pi * 1e7)


@pytest.mark.parametrize("offset, expected", [(500, -146.99), (1e3, -149.03), (1e6, -150.00)])
def test_leeson_known_answer(offset, expected):
    value = noise.phase_noise_dbc(offset, 1e7, 1e-17, 1e-3, 100, INDUCTANCE)
    assert value == pytest.approx(expected, abs=0.01)


def test_leeson_scales_with_noise_and_carrier():
    base = noise.phase_noise_dbc(1e3, 1e7, 1e-17, 1e-3, 100, INDUCTANCE)
    assert noise.phase_noise_dbc(1e3, 1e7, 2e-17, 1e-3, 100, INDUCTANCE) == pytest.approx(base + 3.01, abs=0.01)
    assert noise.phase_noise_dbc(1e3, 1e7, 1e-17, 2e-3, 100, INDUCTANCE) == pytest.approx(base - 6.02, abs=0.01)


@pytest.mark.parametrize("position", range(6))
def test_leeson_rejects_bad_input(position):
    arguments = [1e3, 1e7, 1e-17, 1e-3, 100, INDUCTANCE]
    for bad in (0.0, -arguments[position], float("nan")):
        trial = list(arguments)
        trial[position] = bad
        with pytest.raises(measure.MeasureError):
            noise.phase_noise_dbc(*trial)


def test_density_read_and_interpolated():
    path = os.path.join(CASES, "noise_emf.dat")
    assert noise.read_density(path, 1e7) == pytest.approx(25e-18, rel=1e-9)
    assert noise.read_density(path, 9.95e6) == pytest.approx(4.5e-9 ** 2, rel=1e-9)


@pytest.mark.parametrize("name", ["noise_emf_garbled.dat", "noise_emf_negative.dat", "noise_emf_absent.dat"])
def test_density_bad_file_fails(name):
    with pytest.raises(measure.MeasureError):
        noise.read_density(os.path.join(CASES, name), 1e7)


def test_density_outside_sweep_fails():
    with pytest.raises(measure.MeasureError, match="outside"):
        noise.read_density(os.path.join(CASES, "noise_emf.dat"), 10.2e6)


def cycles(count, steps=50):
    period = 1e-7
    return np.linspace(0, count * period, count * steps + 1), period


def test_window_means_known_answer():
    time, period = cycles(200)
    ripple = 1e-6 * np.sin(2 * math.pi * time / period) + 0.5e-6 * np.cos(4 * math.pi * time / period)
    value = 3e-6 + 1e-6 * (time > time[-1] - noise.MEAN_CYCLES * period) + ripple
    before, last = noise.window_means(time, value, period)
    assert before == pytest.approx(3e-6, rel=1e-4)
    assert last == pytest.approx(4e-6, rel=1e-4)


def test_window_means_short_record_fails():
    time, period = cycles(noise.MEAN_CYCLES + noise.CHECK_CYCLES - 1)
    with pytest.raises(measure.MeasureError, match="record"):
        noise.window_means(time, np.full(len(time), 3e-6), period)


class Log:
    def __init__(self):
        self.lines = []


class Transient:
    """Stands in for libngspice's paused transient: icore relaxes to 3 uA
    with time constant tau, under a ripple at the carrier."""

    def __init__(self, log, tau, end=None, fallback=False):
        self.log, self.tau, self.end, self.fallback = log, tau, end, fallback
        self.stop = None
        self.runs = 0

    def command(self, text):
        match = re.fullmatch(r"stop when time > (\S+)", text)
        if match:
            self.stop = float(match.group(1))
        elif text.startswith("tran") or text == "resume":
            self.runs += 1
            if self.fallback:
                self.log.lines.append("stdout Note: Transient op started\n")

    def vector(self, name):
        period = 1e-7
        stop = self.stop if self.end is None else min(self.stop, self.end)
        time = np.linspace(0, stop, int(round(stop / period * 40)) + 1)
        ripple = np.sin(2 * math.pi * time / period)
        values = {
            "time": time,
            "i(vicore)": 3e-6 * (1 + 0.5 * np.exp(-time / self.tau)) + 1e-6 * ripple,
            "v(hold)": 0.7 + 0.01 * ripple,
            "i(vcore)": 4e-5 + 1e-5 * ripple,
            "v(xin)": 0.6 + 0.3 * ripple,
        }
        return values[name]


def test_settle_stops_at_first_check_when_settled():
    log = Log()
    sim = Transient(log, tau=2e-6)
    means = noise.settle(sim, log, 1e-7)
    assert means["cycles"] == noise.MIN_CYCLES and sim.runs == 1
    assert means["i(vicore)"] == pytest.approx(3e-6, rel=1e-3)
    assert means["v(hold)"] == pytest.approx(0.7, rel=1e-4)
    assert means["i(vcore)"] == pytest.approx(4e-5, rel=1e-4)
    assert means["xin_vpp"] == pytest.approx(0.6, rel=1e-3)


def test_settle_runs_on_until_settled():
    log = Log()
    sim = Transient(log, tau=12e-6)
    means = noise.settle(sim, log, 1e-7)
    assert noise.MIN_CYCLES < means["cycles"] <= noise.MAX_CYCLES and sim.runs > 1
    assert means["i(vicore)"] == pytest.approx(3e-6, rel=0.01)


def test_settle_never_settled_fails():
    log = Log()
    with pytest.raises(measure.MeasureError, match="not settled"):
        noise.settle(Transient(log, tau=100e-6), log, 1e-7)


def test_settle_transient_ended_early_fails():
    log = Log()
    with pytest.raises(spice.SpiceError, match="ended"):
        noise.settle(Transient(log, tau=2e-6, end=30e-6), log, 1e-7)


def test_settle_transient_fallback_fails():
    log = Log()
    with pytest.raises(spice.SpiceError, match="(?i)transient op"):
        noise.settle(Transient(log, tau=2e-6, fallback=True), log, 1e-7)


class Regulator:
    """Stands in for libngspice: icore rises by e every 30 mV of hold, or
    falls where slope is negative."""

    def __init__(self, log, slope=0.03, fallback=False):
        self.log, self.slope, self.fallback = log, slope, fallback
        self.hold = None
        self.points = 0

    def command(self, text):
        match = re.fullmatch(r"alter vhold dc = (\S+)", text)
        if match:
            self.hold = float(match.group(1))
        elif text == "op":
            self.points += 1
            if self.fallback:
                self.log.lines.append("stdout Note: Transient op started\n")

    def vector(self, name):
        assert name == "icore_a"
        return np.array([3e-6 * math.exp((self.hold - 0.7) / self.slope)])


@pytest.mark.parametrize("start", [0.65, 0.75])
def test_hold_search_known_answer(start):
    log = Log()
    sim = Regulator(log)
    hold = noise.find_hold(sim, log, start, 4e-6)
    assert hold == pytest.approx(0.7 + 0.03 * math.log(4 / 3), abs=1e-4)
    assert sim.points <= noise.HOLD_POINTS


def test_hold_search_wrong_slope_fails():
    log = Log()
    with pytest.raises(measure.MeasureError, match="does not rise"):
        noise.find_hold(Regulator(log, slope=-0.03), log, 0.69, 4e-6)


def test_hold_search_transient_fallback_fails():
    log = Log()
    with pytest.raises(spice.SpiceError, match="(?i)transient op"):
        noise.find_hold(Regulator(log, fallback=True), log, 0.69, 4e-6)


def test_operating_point_check():
    noise.check_operating_point("run", ["stderr Note: Dynamic gmin stepping completed"])
    with pytest.raises(spice.SpiceError):
        noise.check_operating_point("run", ["stdout Note: Transient op started"])


def read_lines(name):
    with open(os.path.join(IP, name)) as handle:
        return [line.rstrip("\n") for line in handle]


def test_top_rewired():
    top = noise.noise_top(steady.subckt_lines(os.path.join(IP, "sasxo.spice")))
    lines = {line.split()[0]: line.split() for line in top if line.strip() and not line.startswith(".")}
    subckts = [line.split() for line in top if line.startswith(".subckt")]
    assert subckts[0][1] == "sasxo_noise" and subckts[0][-4:] == ["vdd_core", "icore", "icore_reg", "hold"]
    assert ".ends sasxo_noise" in top
    assert lines["xreg"][-4:] == ["icore_reg", "amp_ok", "hold", "amp_reg_held"]
    assert lines["xcore"][1:3] == ["vdd_core", "vss"] and "icore" in lines["xcore"]
    assert lines["xwires"] == "xwires vss xin xout iref ibias_det icore islice amp_ok clk_out clk_ready sasxo_wires".split()


def test_top_without_regulator_fails():
    top = [line for line in steady.subckt_lines(os.path.join(IP, "sasxo.spice")) if not line.startswith("xreg")]
    with pytest.raises(measure.MeasureError, match="xreg"):
        noise.noise_top(top)


def test_regulator_held():
    held = noise.held_regulator(read_lines("amp_reg.spice"))
    assert held[0].split() == ".subckt amp_reg_held vdd vss en xin iref ibias_det icore amp_ok hold".split()
    assert held[-1] == ".ends amp_reg_held"


def test_regulator_without_hold_fails():
    lines = [re.sub(r"\bhold\b", "peak", line) for line in read_lines("amp_reg.spice")]
    with pytest.raises(measure.MeasureError, match="hold"):
        noise.held_regulator(lines)


def test_bench_without_header_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, os.path.join(os.path.dirname(__file__), "..", "benches", "noise.py")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_HEADER" in result.stderr
    assert "pn_1khz_dbc" not in result.stdout
