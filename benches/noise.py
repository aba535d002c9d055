import math
import os
import sys

import numpy as np

import measure
import spice
import steady

BOLTZMANN = 1.380649e-23
OFFSET_HZ = 1e3

# the pins carry the regulated motional current of steady at tt; steady finds
# 0.40 to 0.43 mA over the corners, and the corner's own load caps then set xin
MOTIONAL_PEAK = 0.42e-3

# operating point run, in cycles of the carrier; xin's level settles through
# Rf and C1 over 300 to 500 cycles after the ramp, so the run goes on in steps
# until the mean icore stops moving
RAMP_CYCLES = 100
MIN_CYCLES = 400
CHECK_CYCLES = 50
MAX_CYCLES = 900
MEAN_CYCLES = 40
STEPS_PER_CYCLE = 40
SETTLED_SHARE = 0.005
OPERATING_SAVES = ["i(vicore)", "v(hold)", "i(vcore)", "v(xin)"]

# hold search, in operating points
HOLD_POINTS = 8
HOLD_FIRST_STEP = 0.01
HOLD_MAX_STEP = 0.1
CURRENT_SHARE = 0.002

# noise sweep around the carrier
NOISE_SPAN = 0.01
NOISE_POINTS = 3


def phase_noise_dbc(offset, f0, emf_density, motional_peak, loop_resistance, inductance):
    """L(fm) = 10 log10[(S / 2 Pc) (1 + (f0 / (2 QL fm))^2)], after D. B. Leeson,
    "A simple model of feedback oscillator noise spectrum", Proc. IEEE, 1966.
    S is the noise EMF density in series with the motional arm, Pc = (I R)^2 / 2
    stands for the carrier as the power of the EMF that drives the loop
    resistance R at the motional current I, and QL = 2 pi f0 L / R."""
    positive(offset=offset, f0=f0, emf_density=emf_density, motional_peak=motional_peak,
             loop_resistance=loop_resistance, inductance=inductance)
    q_loaded = 2 * math.pi * f0 * inductance / loop_resistance
    carrier_power = (motional_peak * loop_resistance) ** 2 / 2
    return 10 * math.log10(emf_density / (2 * carrier_power) * (1 + (f0 / (2 * q_loaded * offset)) ** 2))


def positive(**values):
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise measure.MeasureError(f"{name} is {value}, expected a positive number")


# netlist of the bench

def held_regulator(cells):
    """A copy of amp_reg, named amp_reg_held, with its detector node hold
    brought out as a port."""
    start = [index for index, line in enumerate(cells) if line.lower().split()[:2] == [".subckt", "amp_reg"]]
    if len(start) != 1:
        raise measure.MeasureError(f"{len(start)} definitions of amp_reg in the netlist")
    end = next((index for index in range(start[0], len(cells)) if cells[index].lower().split()[:1] == [".ends"]), None)
    if end is None:
        raise measure.MeasureError("amp_reg has no .ends")
    body = cells[start[0] + 1:end]
    if not any("hold" in line.lower().split()[1:] for line in body if line.strip() and line.strip()[0] not in "*+."):
        raise measure.MeasureError("amp_reg has no net named hold")
    words = cells[start[0]].split()
    return [" ".join([".subckt", "amp_reg_held", *words[2:], "hold"]), *body, ".ends amp_reg_held"]


def noise_top(lines):
    """The top with the core's supply, the regulator's icore output and the
    detector node on their own ports, so that the bench can meter the core
    and hold the regulator where it sits at the regulated amplitude."""
    found = set()
    top = []
    for line in lines:
        words = line.split()
        name = words[0].lower() if words else ""
        if words[:2] == [".subckt", "sasxo"]:
            words = [".subckt", "sasxo_noise", *words[2:], "vdd_core", "icore", "icore_reg", "hold"]
        elif words[:2] == [".ends", "sasxo"]:
            words = [".ends", "sasxo_noise"]
        elif name == "xreg":
            if words[7:] != ["icore", "amp_ok", "amp_reg"]:
                raise measure.MeasureError(f"xreg does not end in icore amp_ok amp_reg: {line.strip()!r}")
            words = [*words[:7], "icore_reg", "amp_ok", "hold", "amp_reg_held"]
        elif name == "xcore":
            if words[1] != "vdd":
                raise measure.MeasureError(f"xcore's first pin is not vdd: {line.strip()!r}")
            words = [words[0], "vdd_core", *words[2:]]
        else:
            top.append(line)
            continue
        found.add(name if name.startswith("x") else words[0])
        top.append(" ".join(words))
    missing = {".subckt", ".ends", "xreg", "xcore"} - found
    if missing:
        raise measure.MeasureError("the top has no " + ", ".join(sorted(missing)))
    return top


def setup_for(header, cells, vdd):
    return steady.Setup(
        header=header, cells=cells, vdd=vdd,
        dut="xdut vdd 0 xin xout en tm_margin tm_bypass ext_clk trim0 trim1 trim2 clk_out clk_ready "
            "vdd_core icore icore_reg hold sasxo_noise")


def operating_deck(setup, freq):
    period = 1 / freq
    return ["* noise operating point", *setup.header, *setup.cells, *steady.sources(setup),
            "vicore icore icore_reg 0",
            "vcore vdd vdd_core 0",
            f"bdrive xout xin i = {MOTIONAL_PEAK:.6g} * min(time / {RAMP_CYCLES * period:.6g}, 1)"
            f" * sin(2 * pi * {freq:.12g} * time)",
            ".options method=trap",
            ".end"]


def noise_deck(setup, hold_v):
    return ["* noise at the regulated operating point", *setup.header, *setup.cells, *steady.sources(setup),
            "vicore icore icore_reg 0",
            "vcore vdd vdd_core 0",
            f"vhold hold 0 dc {hold_v:.9g} ac 1",
            # klu has no noise analysis
            ".options sparse",
            ".end"]


# measurements

def window_means(time, value, period):
    """Means over the last MEAN_CYCLES periods and over the MEAN_CYCLES
    periods that end CHECK_CYCLES earlier."""
    span, lag, end = MEAN_CYCLES * period, CHECK_CYCLES * period, time[-1]
    if end - time[0] < span + lag:
        raise measure.MeasureError(f"record of {(end - time[0]) / period:.1f} cycles, need {MEAN_CYCLES + CHECK_CYCLES}")
    before = measure.integral(time, value, end - lag - span, end - lag) / span
    last = measure.integral(time, value, end - span, end) / span
    return before, last


def read_density(path, freq):
    """Noise density at freq, in V^2/Hz, from ngspice's wrdata of
    onoise_spectrum, which holds V/sqrt(Hz)."""
    table = measure.read_table(path, 2)
    hz, density = table[:, 0], table[:, 1]
    if np.any(np.diff(hz) <= 0):
        raise measure.MeasureError(f"{path}: frequency does not increase")
    if not hz[0] <= freq <= hz[-1]:
        raise measure.MeasureError(f"{path}: {freq:.6g} Hz is outside {hz[0]:.6g} to {hz[-1]:.6g} Hz")
    if np.any(density <= 0):
        raise measure.MeasureError(f"{path}: a noise density is not positive")
    return float(np.interp(freq, hz, density)) ** 2


# simulation

class Log:
    """ngspice's output, kept for the run folder and for the checks after
    each operating point."""

    def __init__(self, path):
        self.handle = open(path, "w")
        self.lines = []

    def write(self, text):
        self.handle.write(text)
        self.lines.append(text)

    def close(self):
        self.handle.close()


def check_operating_point(name, lines):
    """An operating point that converged only through the transient fallback
    fails, because it leaves the bias loops wherever the ramp put them."""
    fallback = [line.strip() for line in lines if "transient op" in line.lower()]
    if fallback:
        raise spice.SpiceError(f"{name}: " + "; ".join(fallback[:3]))


def settle(sim, log, period):
    """Runs the transient on, CHECK_CYCLES at a time from MIN_CYCLES, until the
    mean icore moves less than SETTLED_SHARE in CHECK_CYCLES; returns the
    running means of the saved vectors."""
    step = period / STEPS_PER_CYCLE
    cycles = MIN_CYCLES
    mark = len(log.lines)
    sim.command("save " + " ".join(OPERATING_SAVES))
    sim.command(f"stop when time > {cycles * period:.12g}")
    sim.command(f"tran {step:.12g} {(MAX_CYCLES + 1) * period:.12g} 0 {step:.12g}")
    while True:
        check_operating_point(f"operating point run to {cycles} cycles", log.lines[mark:])
        time = sim.vector("time")
        if time[-1] < cycles * period:
            raise spice.SpiceError(f"transient ended at {time[-1]:.4g} s before {cycles * period:.4g} s")
        before, last = window_means(time, sim.vector("i(vicore)"), period)
        if not last > 0:
            raise measure.MeasureError(f"icore carries {last:.4g} A, expected a current into the regulator")
        if abs(last - before) <= SETTLED_SHARE * last:
            break
        if cycles + CHECK_CYCLES > MAX_CYCLES:
            raise measure.MeasureError(f"icore not settled after {cycles} cycles: "
                                       f"{before * 1e6:.4f} uA, then {last * 1e6:.4f} uA")
        cycles += CHECK_CYCLES
        mark = len(log.lines)
        sim.command("delete all")
        sim.command(f"stop when time > {cycles * period:.12g}")
        sim.command("resume")
    means = {name: window_means(time, sim.vector(name), period)[1] for name in OPERATING_SAVES}
    last = time >= time[-1] - MEAN_CYCLES * period
    means["xin_vpp"] = float(np.ptp(sim.vector("v(xin)")[last]))
    means["cycles"] = cycles
    return means


def operating_point(sim, log, hold_v):
    mark = len(log.lines)
    sim.command(f"alter vhold dc = {hold_v:.9g}")
    sim.command("op")
    check_operating_point(f"operating point at hold {hold_v:.4f} V", log.lines[mark:])
    sim.command("let icore_a = i(vicore)")
    current = float(sim.vector("icore_a")[0])
    if not current > 0:
        raise measure.MeasureError(f"icore carries {current:.4g} A with hold at {hold_v:.4f} V")
    return current


def find_hold(sim, log, hold_v, target):
    """Secant search on the log of the icore current for the hold voltage
    that gives the running mean current at the operating point."""
    goal = math.log(target)
    points = []
    for index in range(HOLD_POINTS):
        points.append((hold_v, math.log(operating_point(sim, log, hold_v))))
        if abs(points[-1][1] - goal) < CURRENT_SHARE:
            return hold_v
        if index == 0:
            hold_v += HOLD_FIRST_STEP if points[0][1] < goal else -HOLD_FIRST_STEP
            continue
        (v0, y0), (v1, y1) = points[-2:]
        if (y1 - y0) * (v1 - v0) <= 0:
            raise measure.MeasureError(f"icore does not rise with hold between {v0:.4f} and {v1:.4f} V")
        step = (goal - y1) * (v1 - v0) / (y1 - y0)
        hold_v = v1 + max(-HOLD_MAX_STEP, min(HOLD_MAX_STEP, step))
    raise measure.MeasureError(f"no hold voltage gives {target * 1e6:.4f} uA in {HOLD_POINTS} operating points")


def run(setup, folder, temp):
    freq = measure.NOMINAL_HZ
    log = Log(os.path.join(folder, "noise.log"))
    try:
        sim = spice.Ngspice(log)

        # running means with the pins carrying the motional current
        sim.circuit(operating_deck(setup, freq))
        running = settle(sim, log, 1 / freq)
        icore, hold_v = running["i(vicore)"], running["v(hold)"]

        # operating point with hold set for the running icore, then the noise EMF
        sim.circuit(noise_deck(setup, hold_v))
        hold_point = find_hold(sim, log, hold_v, icore)
        sim.command("let core_a = i(vcore)")
        core_point = float(sim.vector("core_a")[0])
        low, high = freq * (1 - NOISE_SPAN), freq * (1 + NOISE_SPAN)
        mark = len(log.lines)
        sim.command(f"noise v(xout, xin) vhold lin {NOISE_POINTS} {low:.12g} {high:.12g}")
        check_operating_point("noise operating point", log.lines[mark:])
        # the spectrum's plot is the one before the integrated noise
        sim.command("setplot previous")
        sim.command(f"wrdata {os.path.join(folder, 'noise_emf.dat')} onoise_spectrum")
    finally:
        log.close()
    circuit = read_density(os.path.join(folder, "noise_emf.dat"), freq)

    # the crystal's own motional resistance adds its thermal EMF; the circuit's
    # losses are inside the .noise EMF and inside its net -Rm at regulation, so
    # the loop resistance against which the carrier is counted is Rm alone
    crystal = 4 * BOLTZMANN * (temp + 273.15) * measure.MOTIONAL_R
    emf = circuit + crystal
    loop = measure.MOTIONAL_R
    q_loaded = 2 * math.pi * freq * measure.MOTIONAL_L / loop
    pn = phase_noise_dbc(OFFSET_HZ, freq, emf, MOTIONAL_PEAK, loop, measure.MOTIONAL_L)
    floor = 10 * math.log10(emf / (MOTIONAL_PEAK * loop) ** 2)

    print(f"settle_cycles = {running['cycles']}")
    print(f"icore_ua = {icore * 1e6:.4f}")
    print(f"core_running_ua = {running['i(vcore)'] * 1e6:.3f}")
    print(f"core_point_ua = {core_point * 1e6:.3f}")
    print(f"hold_running_v = {hold_v:.4f}")
    print(f"hold_point_v = {hold_point:.4f}")
    print(f"xin_vpp = {running['xin_vpp']:.4f}")
    print(f"motional_ma_pk = {MOTIONAL_PEAK * 1e3:.3f}")
    print(f"circuit_emf_nv = {math.sqrt(circuit) * 1e9:.4f}")
    print(f"noise_emf_nv = {math.sqrt(emf) * 1e9:.4f}")
    print(f"carrier_emf_mv = {MOTIONAL_PEAK * loop * 1e3:.4f}")
    print(f"q_loaded = {q_loaded:.0f}")
    print(f"pn_floor_dbc = {floor:.2f}")
    print(f"pn_1khz_dbc = {pn:.2f}")


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if name not in os.environ:
            raise measure.MeasureError(f"{name} is not set")
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = [line.rstrip("\n") for line in handle]
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        cells = [line.rstrip("\n") for line in handle]
    cells += steady.missing_blocks(cells)
    cells += held_regulator(cells)
    cells += noise_top(steady.subckt_lines(os.path.join(steady.IP, "sasxo.spice")))
    setup = setup_for(header, cells, float(os.environ["SIGNOFF_VDD"]))
    folder = os.path.abspath(os.environ["SIGNOFF_DIR"])

    # libngspice writes its model-check log into the working folder
    home = os.getcwd()
    os.chdir(folder)
    try:
        run(setup, folder, float(os.environ["SIGNOFF_TEMP"]))
    finally:
        os.chdir(home)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SpiceError, OSError, KeyError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
