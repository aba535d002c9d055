import io
import math
import os
from contextlib import redirect_stdout

import numpy as np
import pytest

import measure
import steady

CASE = os.path.join(os.path.dirname(__file__), "cases", "tanh_oscillator.spice")
DRIVE_CURRENT, DRIVE_SCALE = 50e-6, 25e-3
C1, C2 = 18e-12, 27e-12


def negative_resistance(gm, omega):
    c0 = measure.SHUNT_C
    return gm * C1 * C2 / ((gm * c0) ** 2 + omega ** 2 * (C1 * C2 + c0 * (C1 + C2)) ** 2)


def describing_gm(amplitude):
    """Fundamental of I tanh(A sin(theta) / V) over A, by quadrature."""
    theta = [2 * math.pi * (k + 0.5) / 4000 for k in range(4000)]
    total = sum(DRIVE_CURRENT * math.tanh(amplitude * math.sin(t) / DRIVE_SCALE) * math.sin(t) for t in theta)
    return 2 * total / len(theta) / amplitude


def expected_amplitude():
    """Peak amplitude at which the large-signal transconductance gives
    exactly the motional resistance."""
    omega = 2 * math.pi * measure.NOMINAL_HZ
    low, high = 0.01, 2.0
    for _ in range(60):
        middle = (low + high) / 2
        if negative_resistance(describing_gm(middle), omega) > measure.MOTIONAL_R:
            low = middle
        else:
            high = middle
    return low


def running_ppm(gm):
    """Zero-reactance frequency with the crystal of a transconductor gm and
    its loads, against 10 MHz."""
    freq = np.linspace(9.996e6, 10.004e6, 400)
    impedance = []
    for f in freq:
        s = 2j * math.pi * f
        c0 = measure.SHUNT_C
        admittance = np.array([[s * (C1 + c0), -s * c0], [gm - s * c0, s * (C2 + c0)]])
        v1, v2 = np.linalg.solve(admittance, np.array([1.0, -1.0]))
        impedance.append(v1 - v2)
    impedance = np.array(impedance)
    f0, _ = measure.crystal_zero(freq, impedance.real, impedance.imag)
    return measure.ppm(f0)


def test_search_finds_known_amplitude(tmp_path):
    with open(CASE) as handle:
        cells = [line.rstrip("\n") for line in handle]
    # the stand-in's clock follows xin with no delay, so 1 ns of RC keeps its
    # edges clear of the xin crossings that bound the count
    setup = steady.Setup(header=[], cells=cells, vdd=1.8,
                         load=["rbuffer clk_out clk_buf 100k", "cnext clk_buf 0 10f"])
    output = io.StringIO()
    with redirect_stdout(output):
        steady.run(setup, str(tmp_path))
    values = dict(line.split(" = ") for line in output.getvalue().splitlines())
    amplitude = float(values["amp_pp"]) / 2
    assert amplitude == pytest.approx(expected_amplitude(), rel=0.03)
    assert int(values["clk_edges"]) == 100
    assert float(values["duty_pct"]) == pytest.approx(50, abs=1)
    assert float(values["envelope_drift_pct"]) < 1
    # at the regulated amplitude the large-signal gm sets the running frequency,
    # which the T/1000 step reads 3.3 ppm low
    expected = running_ppm(describing_gm(expected_amplitude()))
    assert float(values["freq_running_ppm"]) == pytest.approx(expected - 3.3, abs=1)


def test_running_frequency_known_answer():
    freq = 10e6 * (1 + 20e-6)
    time = np.arange(0, 60 / freq, 1 / freq / 1000)
    current = 0.4e-3 * np.sin(2 * math.pi * freq * time + 0.4)
    result = steady.running_frequency(time, current, 10e6)
    assert measure.ppm(result) == pytest.approx(20, abs=0.1)


def test_running_frequency_too_short_fails():
    time = np.arange(0, 20e-7, 1e-10)
    with pytest.raises(measure.MeasureError):
        steady.running_frequency(time, np.sin(2 * math.pi * 10e6 * time), 10e6)


@pytest.mark.parametrize("sign", [1, -1])
def test_last_crest(sign):
    period = 100e-9
    time = np.arange(0, 10 * period, period / 200)
    current = sign * 1e-3 * np.cos(2 * math.pi * (time - 9.3 * period) / period)
    index = steady.last_crest(time, current, period)
    assert time[index] == pytest.approx(9.3 * period, abs=period / 200)


@pytest.mark.parametrize("text, expected", [("0", False), ("1", True), ("1.0", True)])
def test_margin_mode(monkeypatch, text, expected):
    monkeypatch.setenv("SIGNOFF_TM_MARGIN", text)
    assert steady.margin_mode() is expected
    setup = steady.Setup(header=[], cells=[], vdd=1.8, margin=steady.margin_mode())
    assert f"vtm tm_margin 0 {1.8 if expected else 0}" in steady.sources(setup)


def test_margin_mode_unset(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TM_MARGIN", raising=False)
    assert steady.margin_mode() is False


@pytest.mark.parametrize("text", ["yes", "0.5", ""])
def test_margin_mode_garbled_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_TM_MARGIN", text)
    with pytest.raises(measure.MeasureError):
        steady.margin_mode()


def test_board_stray_on_both_pins():
    lines = steady.sources(steady.Setup(header=[], cells=[], vdd=1.8))
    assert f"cstray_xin xin 0 {measure.BOARD_C}" in lines
    assert f"cstray_xout xout 0 {measure.BOARD_C}" in lines
    assert measure.BOARD_C == 2e-12
