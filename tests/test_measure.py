import math

import numpy as np
import pytest

import measure


def series_load(freq, resistance, capacitance):
    """-R in series with C: the loop resonates where Lm, Cm and C do."""
    omega = 2 * math.pi * freq
    return np.full(len(freq), -resistance), -1 / (omega * capacitance)


def test_crystal_zero_known_answer():
    capacitance = 10e-12
    series = measure.MOTIONAL_C * capacitance / (measure.MOTIONAL_C + capacitance)
    expected = 1 / (2 * math.pi * math.sqrt(measure.MOTIONAL_L * series))
    freq = np.linspace(9.996e6, 10.004e6, 200)
    f0, rn = measure.crystal_zero(freq, *series_load(freq, 450.0, capacitance))
    assert f0 == pytest.approx(expected, rel=2e-8)
    assert rn == pytest.approx(450.0, rel=1e-9)


def test_crystal_zero_sign_of_resistance():
    freq = np.linspace(9.996e6, 10.004e6, 200)
    real, imag = series_load(freq, 450.0, 10e-12)
    assert measure.crystal_zero(freq, -real, imag)[1] == pytest.approx(-450.0)


def pierce_impedance(freq, gm, c1, c2, c0):
    """Impedance between xin and xout of an ideal transconductor with its
    load capacitors and the shunt capacitance."""
    result = []
    for f in freq:
        s = 2j * math.pi * f
        admittance = np.array([[s * (c1 + c0), -s * c0], [gm - s * c0, s * (c2 + c0)]])
        v1, v2 = np.linalg.solve(admittance, np.array([1.0, -1.0]))
        result.append(v1 - v2)
    return np.array(result)


def test_crystal_zero_against_pierce_formula():
    gm, c1, c2, c0 = 2e-3, 18e-12, 27e-12, 3e-12
    freq = np.linspace(9.996e6, 10.004e6, 200)
    z = pierce_impedance(freq, gm, c1, c2, c0)
    f0, rn = measure.crystal_zero(freq, z.real, z.imag)
    omega = 2 * math.pi * f0
    expected = gm * c1 * c2 / ((gm * c0) ** 2 + omega ** 2 * (c1 * c2 + c0 * (c1 + c2)) ** 2)
    assert rn == pytest.approx(expected, rel=1e-3)
    assert 9.996e6 < f0 < 10.004e6


def test_crystal_zero_without_crossing_fails():
    freq = np.linspace(9.996e6, 10.004e6, 200)
    real, imag = series_load(freq, 450.0, 10e-12)
    with pytest.raises(measure.MeasureError):
        measure.crystal_zero(freq, real, imag + 1e6)


def test_ppm():
    assert measure.ppm(10.0001e6) == pytest.approx(10.0)
    assert measure.ppm(9.9999e6) == pytest.approx(-10.0)


def square(duty, freq=10e6, cycles=40, points=400):
    time = np.linspace(0, cycles / freq, cycles * points + 1)
    phase = (time * freq) % 1
    value = np.where(phase < duty, 1.8, 0.0)
    return time, value


def test_duty_known_answer():
    time, value = square(0.4)
    assert measure.duty_pct(time, value, 0.9, 30) == pytest.approx(40.0, abs=0.05)


def test_duty_inverted_wave():
    time, value = square(0.4)
    assert measure.duty_pct(time, 1.8 - value, 0.9, 30) == pytest.approx(60.0, abs=0.05)


def test_duty_too_few_cycles_fails():
    time, value = square(0.5, cycles=10)
    with pytest.raises(measure.MeasureError):
        measure.duty_pct(time, value, 0.9, 30)


def test_edges_between_reference_crossings():
    freq = 10e6
    time = np.linspace(0, 120 / freq, 120 * 400 + 1)
    reference = 0.55 + 0.3 * np.sin(2 * math.pi * freq * time)
    for ratio, expected in ((1, 100), (2, 200)):
        clock = np.where((time * freq * ratio + 0.3) % 1 < 0.5, 1.8, 0.0)
        count, start, end = measure.edges_in_cycles(time, reference, 0.55, time, clock, 0.9, 100)
        assert count == expected
        assert end - start == pytest.approx(100 / freq, rel=1e-6)


def test_phasor_known_answer():
    freq = 10e6
    time = np.linspace(0, 30 / freq, 30 * 200 + 1)
    value = 0.2 + 0.3 * np.cos(2 * math.pi * freq * time + 0.5)
    result = measure.phasor(time, value, freq, 5 / freq, 20)
    assert abs(result) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(result) == pytest.approx(0.5, abs=1e-3)


def test_cycle_means_known_answer():
    freq = 10e6
    time = np.linspace(0, 12 / freq, 12 * 200 + 1)
    value = 0.5 + 0.01 * time * freq + 0.3 * np.sin(2 * math.pi * freq * time)
    means = measure.cycle_means(time, value, 1 / freq, 0.0, 10)
    assert means == pytest.approx(0.5 + 0.01 * (np.arange(10) + 0.5), abs=1e-6)


def test_settle_and_overshoot():
    time = np.linspace(0, 100e-6, 10001)
    rise = 1 - np.exp(-time / 10e-6)
    assert measure.settle_time(time, rise, 1.0, 0.02) == pytest.approx(10e-6 * math.log(50), rel=0.01)
    assert measure.overshoot_pct(rise, rise[-1]) == 0.0
    ring = 1 + 0.15 * np.exp(-time / 5e-6) * np.sin(2 * math.pi * time / 8e-6 + math.pi / 2) * (time > 0)
    assert measure.overshoot_pct(ring, 1.0) == pytest.approx(15.0, rel=0.01)


def test_unsettled_record_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, time, 1e-6, 0.02)


def test_read_table_garbled(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text(" 1.0 2.0\n 2.0 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path), 2)
    path.write_text(" 1.0 2.0 3.0\n 2.0 3.0 4.0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path), 2)
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "missing.dat"), 2)


def test_read_named(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("idd_normal = 1.5e-04\nidd_margin = 7.0e-05\n")
    assert measure.read_named(str(path)) == {"idd_normal": 1.5e-4, "idd_margin": 7e-5}
    path.write_text("idd_normal = 1.5e-04\nsomething odd\n")
    with pytest.raises(measure.MeasureError):
        measure.read_named(str(path))
