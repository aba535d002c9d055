import math
import os
import re
import sys

import numpy as np

# crystal, Butterworth-Van Dyke model
MOTIONAL_R = 60.0
MOTIONAL_L = 21.128e-3
MOTIONAL_C = 12e-15
SHUNT_C = 3e-12

# the board at each crystal pin: pad, esd, package lead and trace
BOARD_C = 2e-12
NOMINAL_HZ = 10e6


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """Numeric columns written by ngspice's wrdata, as a 2-D array."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number row: {line.strip()!r}")
            if len(values) != columns:
                raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {columns}")
            rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return table


def read_named(path):
    """'name = value' lines, as ngspice's print writes them."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            match = re.fullmatch(r"\s*([\w.()#\[\]-]+)\s*=\s*(\S+)\s*", line)
            if not match:
                raise MeasureError(f"{path}: unparsed line {line.strip()!r}")
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: {match.group(1)} is not a number")
    if not values:
        raise MeasureError(f"{path}: no values")
    return values


def wave(path):
    """Time and value columns of a one-vector wrdata file."""
    table = read_table(path, 2)
    time, value = table[:, 0], table[:, 1]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, value


# impedance at the crystal pins

def motional_reactance(freq):
    omega = 2 * math.pi * np.asarray(freq)
    return omega * MOTIONAL_L - 1 / (omega * MOTIONAL_C)


def crystal_zero(freq, z_real, z_imag):
    """Zero-reactance frequency of the loop with the crystal, and the
    negative resistance (minus the real part of the circuit's impedance)
    there. The impedance is the circuit's, seen by the motional branch."""
    freq = np.asarray(freq, dtype=float)
    z_real = np.asarray(z_real, dtype=float)
    z_imag = np.asarray(z_imag, dtype=float)
    if not (len(freq) == len(z_real) == len(z_imag)) or len(freq) < 2:
        raise MeasureError("impedance vectors differ in length or are too short")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency does not increase")
    total = z_imag + motional_reactance(freq)
    signs = np.sign(total)
    changes = np.nonzero(signs[:-1] * signs[1:] < 0)[0]
    exact = np.nonzero(total == 0)[0]
    if len(changes) + len(exact) != 1:
        raise MeasureError(f"{len(changes) + len(exact)} reactance zeros in the sweep, expected one")
    if len(exact):
        index = exact[0]
        return float(freq[index]), float(-z_real[index])
    index = changes[0]
    share = total[index] / (total[index] - total[index + 1])
    f0 = freq[index] + share * (freq[index + 1] - freq[index])
    r0 = z_real[index] + share * (z_real[index + 1] - z_real[index])
    return float(f0), float(-r0)


def ppm(freq, nominal=NOMINAL_HZ):
    return (freq / nominal - 1) * 1e6


# edges and cycles

def crossings(time, value, level, edge):
    """Interpolated times where value crosses level, edge 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge {edge!r}")
    above = np.asarray(value) > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def duty_pct(time, value, level, cycles):
    """High share of the last `cycles` periods, each from a rising edge."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if len(rises) < cycles + 1:
        raise MeasureError(f"{len(rises)} rising edges, need {cycles + 1}")
    rises = rises[-(cycles + 1):]
    high = 0.0
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling edges in the period at {start:.4g} s")
        high += inside[0] - start
    return 100 * high / (rises[-1] - rises[0])


def edges_in_cycles(ref_time, ref_value, ref_level, time, value, level, cycles):
    """Rising edges of a clock between the reference's own rising crossings
    `cycles` periods apart, the last such window of the record."""
    ref_rises = crossings(ref_time, ref_value, ref_level, "rise")
    if len(ref_rises) < cycles + 1:
        raise MeasureError(f"{len(ref_rises)} reference crossings, need {cycles + 1}")
    start, end = ref_rises[-(cycles + 1)], ref_rises[-1]
    if time[0] > start or time[-1] < end:
        raise MeasureError("the clock record does not span the reference window")
    rises = crossings(time, value, level, "rise")
    return int(np.count_nonzero((rises >= start) & (rises < end))), start, end


def cycle_means(time, value, period, start, count):
    """Mean over each of `count` whole periods from `start`."""
    means = []
    for k in range(count):
        t0, t1 = start + k * period, start + (k + 1) * period
        if t1 > time[-1] + 1e-15:
            raise MeasureError("record shorter than the cycles asked for")
        means.append(integral(time, value, t0, t1) / period)
    return np.array(means)


def integral(time, value, t0, t1):
    """Trapezoidal integral of a sampled waveform from t0 to t1."""
    grid = np.concatenate(([t0], time[(time > t0) & (time < t1)], [t1]))
    samples = np.interp(grid, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2)


def phasor(time, value, freq, t0, cycles):
    """Fundamental of value over whole cycles from t0, as a complex amplitude
    against cos(2 pi f (t - t0))."""
    period = 1 / freq
    t1 = t0 + cycles * period
    if t0 < time[0] or t1 > time[-1] + 1e-15:
        raise MeasureError("record shorter than the cycles asked for")
    grid = np.linspace(t0, t1, cycles * 400 + 1)
    samples = np.interp(grid, time, value)
    angle = 2 * math.pi * freq * (grid - t0)
    weights = np.full(len(grid), 1.0)
    weights[0] = weights[-1] = 0.5
    scale = 2 / (len(grid) - 1)
    return scale * np.sum(weights * samples * np.cos(angle)) - 1j * scale * np.sum(weights * samples * np.sin(angle))


# settling

def settle_time(time, value, final, tolerance, start=0.0):
    """Time after `start` from which value stays within tolerance (a share)
    of final."""
    if final == 0:
        raise MeasureError("final value is zero")
    outside = np.nonzero((time >= start) & (np.abs(value - final) > tolerance * abs(final)))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time):
        raise MeasureError("not settled at the end of the record")
    return time[last + 1] - start


def overshoot_pct(value, final):
    """How far the waveform goes past its final value, in percent."""
    if final == 0:
        raise MeasureError("final value is zero")
    peak = np.max(value) if final > 0 else np.min(value)
    return max(0.0, 100 * (peak - final) / final)


def run_post(name, main, *arguments):
    """Run a post script's main on the run folder; a failed measure exits
    non-zero so that the run gives no figure."""
    try:
        main(os.environ.get("SIGNOFF_DIR", "."), *arguments)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
