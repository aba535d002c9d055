import io
import math
import os
from contextlib import redirect_stdout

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


def test_search_finds_known_amplitude(tmp_path):
    with open(CASE) as handle:
        cells = [line.rstrip("\n") for line in handle]
    setup = steady.Setup(header=[], cells=cells, vdd=1.8,
                         load=["rbuffer clk_out clk_buf 100", "cnext clk_buf 0 10f"])
    output = io.StringIO()
    with redirect_stdout(output):
        steady.run(setup, str(tmp_path))
    values = dict(line.split(" = ") for line in output.getvalue().splitlines())
    amplitude = float(values["amp_pp"]) / 2
    assert amplitude == pytest.approx(expected_amplitude(), rel=0.03)
    assert int(values["clk_edges"]) == 100
    assert float(values["duty_pct"]) == pytest.approx(50, abs=1)
    assert float(values["envelope_drift_pct"]) < 1
