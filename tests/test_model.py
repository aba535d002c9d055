import math
import os
import shutil

import numpy as np
import pytest

import measure
import model

CASES = os.path.join(os.path.dirname(__file__), "cases")
KNOWN = os.path.join(CASES, "model_known.params")
TT = os.path.join(os.path.dirname(__file__), "..", "model", "tt.params")


# envelope figures

def startup_record():
    # linear rise to 1.25 at 1 ms, then a 0.2 ms settling to 1.0 with a
    # +-1% ripple of 10 kHz: overshoot about 25%, ripple 2%, 90% at 0.72 ms
    time = np.arange(0, 5e-3, 1e-6)
    rise = 1.25 * time / 1e-3
    after = 1 + 0.25 * np.exp(-(time - 1e-3) / 0.2e-3) + 0.01 * np.sin(2 * math.pi * time / 0.1e-3)
    return time, np.where(time < 1e-3, rise, after)


def test_envelope_known_answer():
    time, envelope = startup_record()
    figures = model.envelope_figures(time, envelope, 0.5e-3)
    assert figures["final"] == pytest.approx(1.0, abs=0.002)
    assert 24.5 < figures["overshoot_pct"] < 26.5
    assert figures["ripple_pct"] == pytest.approx(2.0, abs=0.05)
    assert figures["startup"] == pytest.approx(0.72e-3, abs=2e-6)


def test_envelope_squegging_shows_as_ripple():
    time = np.arange(0, 5e-3, 1e-6)
    envelope = 1 + 0.1 * np.sin(2 * math.pi * time / 0.4e-3)
    assert model.envelope_figures(time, envelope, 0.5e-3)["ripple_pct"] == pytest.approx(20.0, abs=0.3)


def test_envelope_uneven_or_short_fails():
    time, envelope = startup_record()
    with pytest.raises(measure.MeasureError):
        model.envelope_figures(time[:-1], envelope, 0.5e-3)
    with pytest.raises(measure.MeasureError):
        model.envelope_figures(time[:10], envelope[:10], 0.5e-3)
    with pytest.raises(measure.MeasureError):
        model.envelope_figures(time[::-1], envelope, 0.5e-3)


def test_startup_never_reached_fails():
    time = np.arange(0, 1e-3, 1e-6)
    with pytest.raises(measure.MeasureError):
        model.startup_time(time, time * 0.5, 1.0)


def test_growth_rate_known_answer():
    time = np.arange(0, 1e-3, 1e-6)
    envelope = 1e-6 * np.exp(11000 * time)
    assert model.growth_rate(time, envelope, 1e-6, 1e-3) == pytest.approx(11000, rel=1e-6)
    assert model.growth_rate(time, envelope[::-1], 1e-6, 1e-3) == pytest.approx(-11000, rel=1e-6)


# block figures

def test_pi_network_recovers_branches():
    y_in, y_out, y_fb, gm = 1e-6 + 2e-3j, 3e-6 + 5e-3j, 2e-7 + 1e-4j, 2.2e-3 - 1e-5j
    y11, y12, y21, y22 = y_in + y_fb, -y_fb, gm - y_fb, y_out + y_fb
    network = model.pi_network(y11, y12, y21, y22)
    assert network["y_in"] == pytest.approx(y_in)
    assert network["y_out"] == pytest.approx(y_out)
    assert network["y_fb"] == pytest.approx(y_fb)
    assert network["gm"] == pytest.approx(gm)
    # with the ports swapped the transconductance would run backwards
    assert model.pi_network(y22, y21, y12, y11)["gm"] == pytest.approx(-gm)


def test_pin_figures_order():
    omega = 2 * math.pi * 1e7
    network = {"y_in": 1e-6 + 1j * omega * 20e-12, "y_out": 2e-6 + 1j * omega * 30e-12,
               "y_fb": 3e-7 + 1j * omega * 1e-13, "gm": 1e-3}
    assert model.pin_figures(network, omega) == pytest.approx([1e-6, 20e-12, 2e-6, 30e-12, 3e-7, 1e-13])


@pytest.mark.parametrize("order", [1, -1])
def test_zero_current_level_takes_closest_bracket(order):
    points = [(0.70, -20e-9), (0.74, 60e-9), (0.71, -10e-9), (0.72, 10e-9)][::order]
    level, conductance = model.zero_current_level(points)
    assert level == pytest.approx(0.715, abs=1e-6)
    assert conductance == pytest.approx(2e-6, rel=1e-6)


def test_zero_current_level_without_bracket_fails():
    with pytest.raises(measure.MeasureError):
        model.zero_current_level([(0.70, 10e-9), (0.72, 20e-9)])


def test_step_capacitance_known_answer():
    # 4 pF charged by a -10 mV step through 10 kohm, over a 30 nA rest current
    period = 1e-7
    time = np.arange(0, 2e-6, 1e-9)
    tau = 10e3 * 4e-12
    current = 30e-9 - 0.01 / 10e3 * np.exp(-time / tau)
    capacitance = model.step_capacitance(time, current, 0.0, 1.5e-6, period, -0.01)
    assert capacitance == pytest.approx(4e-12, rel=0.01)
    with pytest.raises(measure.MeasureError):
        model.step_capacitance(time, current, 0.0, 1.5e-6, period, 0.01)


# the model in Icarus

def run(tmp_path, parameters, run_ms=0.6, code="100"):
    return model.run_model(str(tmp_path), os.path.abspath(parameters), code, 0, run_ms)


def architecture_negres(gm, c1, c2, c0, freq):
    omega = 2 * math.pi * freq
    return gm * c1 * c2 / ((gm * c0) ** 2 + omega ** 2 * (c1 * c2 + c0 * (c1 + c2)) ** 2)


def test_model_negres_and_growth_known_answer(tmp_path):
    values, table = run(tmp_path, KNOWN)
    expected = architecture_negres(1.6e-3, 21.4e-12, 21.4e-12, 3e-12, 1e7)
    assert expected == pytest.approx(530.8, abs=0.1)
    assert values["negres_0_100"] == pytest.approx(expected, rel=0.002)
    sigma = model.growth_rate(table[:, 0] * 1e-9, table[:, 1], 1e-9, 1e-3)
    assert 2 * measure.MOTIONAL_L * sigma == pytest.approx(expected - measure.MOTIONAL_R, rel=0.02)


def test_model_nominal_detector_settles(tmp_path):
    values, table = run(tmp_path, TT, run_ms=5.0)
    figures = model.envelope_figures(table[:, 0] * 1e-9, table[:, 1], 0.5e-3)
    assert figures["overshoot_pct"] < 20
    assert figures["ripple_pct"] < 2


def slow_hold(tmp_path):
    lines = []
    with open(TT) as handle:
        for line in handle:
            words = line.split()
            if words and words[0] == "detector":
                line = f"detector {float(words[1]) * 100:.6g}\n"
            lines.append(line)
    path = tmp_path / "slow_hold.params"
    path.write_text("".join(lines))
    return path


def test_model_slow_hold_overshoots(tmp_path):
    values, table = run(tmp_path, slow_hold(tmp_path), run_ms=5.0)
    figures = model.envelope_figures(table[:, 0] * 1e-9, table[:, 1], 0.5e-3)
    assert figures["overshoot_pct"] > 20


@pytest.mark.xfail(strict=True, reason="listed miss: the model's detector is first order, so a slow hold "
                                       "rings down within the run instead of squegging")
def test_model_slow_hold_squegs(tmp_path):
    values, table = run(tmp_path, slow_hold(tmp_path), run_ms=5.0)
    assert model.envelope_figures(table[:, 0] * 1e-9, table[:, 1], 0.5e-3)["ripple_pct"] > 2


def test_model_missing_parameters_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        run(tmp_path, tmp_path / "absent.params")


@pytest.mark.parametrize("change", [("core 0 1e-5 1.6e-3", "core 0 1e-5 1.6x-3"),
                                    ("detector 4e-12\n", ""),
                                    ("load 7 0 21.4e-12 0 21.4e-12 0 0\n", ""),
                                    ("steer 1.9 5e-6", "steer 0.05 5e-6")])
def test_model_garbled_parameters_fail(tmp_path, change):
    text = open(KNOWN).read()
    assert change[0] in text
    path = tmp_path / "garbled.params"
    path.write_text(text.replace(change[0], change[1]))
    with pytest.raises(measure.MeasureError):
        run(tmp_path, path)


def test_model_needs_icarus(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(measure.MeasureError):
        run(tmp_path, KNOWN)
