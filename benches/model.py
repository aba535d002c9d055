import math
import os
import shutil
import subprocess
import sys

import numpy as np

import measure
import spice
import steady

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
MODEL = os.path.join(ROOT, "model", "sasxo_model.sv")
TESTBENCH = os.path.join(ROOT, "model", "startup_tb.sv")

CODES = [format(code, "03b") for code in range(8)]
NOMINAL_CODE = "100"
PROBE_HZ = 10e6

# .ac of the whole circuit around the crystal's zero: 200 Hz steps, over
# which the circuit's impedance moves by under 0.01% and the motional
# reactance is a straight line
REFERENCE_POINTS = 41

# core currents of the pi-network table, as shares of the rest current
CORE_SHARES = [0.02, 0.04, 0.07, 0.1, 0.15, 0.2, 0.3, 0.45, 0.6, 0.8, 1.0, 1.15, 1.3]

# detector: amplitudes at xin (V peak to peak), each held while the hold
# level at which the node draws no mean current is searched with hold forced;
# each trial level is held for a count of cycles, because the level node
# behind the 0.7 Mohm drop takes about 1 us to follow
HOLD_AMPLITUDES = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0]
HOLD_PER_PP = 0.45
AMP_SETTLE_CYCLES = 30
LEVEL_SETTLE_CYCLES = 20
LEVEL_MEAN_CYCLES = 6
FIRST_STEP_V = 0.015
MAX_TRIALS = 10
LEVEL_TOLERANCE_V = 0.5e-3
STEPS_PER_CYCLE = 25
SOURCE_OHM = 50

# capacitance of the hold node, from the charge that a small step of the
# forced level draws at rest; the window spans ten time constants of the
# forcing resistor with the capacitance of the pass before, and grows until
# the current has fallen to a share of its peak. The second pass forces
# through the resistor of the searches.
CHARGE_STEP_V = -0.01
CHARGE_PASSES = 2
CHARGE_TAUS = 10
CHARGE_FIRST_CYCLES = 2
CHARGE_GROW_CYCLES = 4
CHARGE_MAX_CYCLES = 2000
CHARGE_LEFT_SHARE = 0.05
CHARGE_REST_CYCLES = 4

RELEASE_OHM = 1e12
# hold is forced through a resistor that gives it a 40 ns time constant:
# long against a 4 ns step, so trapezoidal integration does not ring, and
# against 1 / (2 pi 10 MHz), so the ripple that the follower's pulses leave on
# hold, which lifts its level by about 10 mV at tt, is kept; short against the
# settling cycles. At zero mean current the mean level is the forced one.
FORCE_TAU = 40e-9
FIRST_FORCE_OHM = 10e3

# the slicer's least swing is not measured; the slicer bench covers 0.4 Vpp
SLICER_MIN_PP = 0.05
KICK_V = 10e-6

# start-up run of the model
STARTUP_MS = 5.0
REGULATED_PP = 0.55
RIPPLE_WINDOW_MS = 0.5
TRACE_US = 1.0


# envelope figures

def overshoot_pct(time, envelope, final):
    """Peak of the envelope over its final value, in percent."""
    if final <= 0:
        raise measure.MeasureError("final envelope is not positive")
    return max(0.0, 100 * (float(np.max(envelope)) - final) / final)


def ripple_pct(time, envelope, window):
    """Peak-to-peak envelope over the last window, as a share of its mean."""
    inside = time >= time[-1] - window
    if np.count_nonzero(inside) < 10:
        raise measure.MeasureError("too few envelope samples in the ripple window")
    mean = float(np.mean(envelope[inside]))
    if mean <= 0:
        raise measure.MeasureError("envelope is dead in the ripple window")
    return 100 * float(np.ptp(envelope[inside])) / mean


def startup_time(time, envelope, final, share=0.9):
    """First time at which the envelope reaches share of its final value."""
    reached = np.nonzero(envelope >= share * final)[0]
    if len(reached) == 0:
        raise measure.MeasureError("the envelope never reaches its final value")
    index = reached[0]
    if index == 0:
        return float(time[0])
    before, after = envelope[index - 1], envelope[index]
    fraction = (share * final - before) / (after - before)
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def envelope_figures(time, envelope, window):
    """Overshoot, ripple and 90% start-up time of a start-up record whose
    final value is the mean over the last window."""
    time = np.asarray(time, dtype=float)
    envelope = np.asarray(envelope, dtype=float)
    if len(time) != len(envelope) or len(time) < 20:
        raise measure.MeasureError("envelope record too short or uneven")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("envelope time does not increase")
    final = float(np.mean(envelope[time >= time[-1] - window]))
    return {
        "final": final,
        "overshoot_pct": overshoot_pct(time, envelope, final),
        "ripple_pct": ripple_pct(time, envelope, window),
        "startup": startup_time(time, envelope, final),
    }


def decay_time(detector, amplitude):
    """The detector's time constant, hold capacitance over the node's
    conductance, at the hold table's amplitude nearest the given one."""
    nearest = min(detector["hold"], key=lambda row: abs(row[0] - amplitude))
    return detector["capacitance"] / nearest[2]


def growth_rate(time, envelope, low, high):
    """Exponential growth rate of the envelope between two levels, from a
    straight-line fit of its logarithm."""
    time = np.asarray(time, dtype=float)
    envelope = np.asarray(envelope, dtype=float)
    inside = (envelope > low) & (envelope < high)
    if np.count_nonzero(inside) < 5:
        raise measure.MeasureError("too few envelope samples between the levels")
    slope, _ = np.polyfit(time[inside], np.log(envelope[inside]), 1)
    return float(slope)


# block figures

def pi_network(y11, y12, y21, y22):
    """Admittance matrix of a two-port as its pi network: pin to ground at
    each side, across the pins, and the transconductance from pin 1 into
    pin 2 (currents into the pins)."""
    return {"y_in": y11 + y12, "y_out": y22 + y12, "y_fb": -y12, "gm": y21 - y12}


def pin_figures(network, omega):
    """g and C of each branch of a pi network, in the parameter file's order."""
    return [network["y_in"].real, network["y_in"].imag / omega,
            network["y_out"].real, network["y_out"].imag / omega,
            network["y_fb"].real, network["y_fb"].imag / omega]


def step_capacitance(time, current, step_time, end_time, period, step_v):
    """Capacitance that a step of the forcing voltage charges: the charge
    from the step to end_time, less the settled current of the last cycles."""
    rest = measure.cycle_means(time, current, period, end_time - CHARGE_REST_CYCLES * period, CHARGE_REST_CYCLES)
    charge = measure.integral(time, current - np.mean(rest), step_time, end_time)
    if step_v == 0:
        raise measure.MeasureError("zero charge step")
    capacitance = charge / step_v
    if capacitance <= 0:
        raise measure.MeasureError(f"hold node charge {charge:.3g} C has the wrong sign for a {step_v * 1e3:.1f} mV step")
    return capacitance


def zero_current_level(points):
    """Level where the mean current into the forced node crosses zero,
    between the closest bracketing trial points, and the slope of that
    current there (the node's conductance)."""
    points = sorted(points)
    best = None
    for (v_low, i_low), (v_high, i_high) in zip(points, points[1:]):
        if i_low == 0 or np.sign(i_low) != np.sign(i_high):
            if best is None or v_high - v_low < best[1][0] - best[0][0]:
                best = ((v_low, i_low), (v_high, i_high))
    if best is None:
        raise measure.MeasureError("no zero of the hold current between the trial levels")
    (v_low, i_low), (v_high, i_high) = best
    conductance = (i_high - i_low) / (v_high - v_low)
    if conductance <= 0:
        raise measure.MeasureError("the hold current falls with the hold level")
    return v_low - i_low / conductance, conductance


# decks

def common(setup):
    return ["* model block figures", *setup.header, *setup.cells,
            f"vsup vdd 0 {setup.vdd}",
            f"ven en 0 {setup.vdd}",
            "vlow low 0 0",
            f"vhigh high 0 {setup.vdd}"]


def small_signal_deck(setup):
    lines = common(setup) + [
        "vtrim0 trim0 0 0", "vtrim1 trim1 0 0", f"vtrim2 trim2 0 {setup.vdd}",

        # core alone, each mode, self-biased, current forced at icore
        "xcore_n vdd 0 en low cn_in cn_out cn_icore pierce_core",
        "icore_n cn_icore 0 dc 5u",
        "vcn_in cn_in cn_in_ac dc 0 ac 0", "ccn_in cn_in_ac 0 1",
        "vcn_out cn_out cn_out_ac dc 0 ac 0", "ccn_out cn_out_ac 0 1",
        "xcore_m vdd 0 en high cm_in cm_out cm_icore pierce_core",
        "icore_m cm_icore 0 dc 5u",
        "vcm_in cm_in cm_in_ac dc 0 ac 0", "ccm_in cm_in_ac 0 1",
        "vcm_out cm_out cm_out_ac dc 0 ac 0", "ccm_out cm_out_ac 0 1",

        # load capacitors alone, pins at the operating levels
        "xload 0 l_in l_out trim0 trim1 trim2 load_caps",
        "vl_in l_in 0 dc 0.5 ac 0", "vl_out l_out 0 dc 0.5 ac 0",

        # the rest of the pins' loads: regulator, slicer, wires and the board
        "xother_bias vdd 0 en o_iref o_ibias o_islice bias_pwl",
        "xother_reg vdd 0 en o_in o_iref o_ibias o_icore o_ok amp_reg",
        "vo_icore o_icore 0 dc 1",
        "xother_slicer vdd 0 en low low low o_in o_ok o_islice o_clk o_ready slicer",
        "xother_ready o_ready 0 0 vdd vdd o_ready_buf sky130_fd_sc_hd__buf_2",
        "xother_buf o_clk 0 0 vdd vdd o_buf sky130_fd_sc_hd__buf_2",
        "conext o_buf 0 10f",
        "xother_wires 0 o_in o_out o_iref o_ibias o_icore o_islice o_ok o_clk o_ready sasxo_wires",
        f"cother_stray_in o_in 0 {measure.BOARD_C}", f"cother_stray_out o_out 0 {measure.BOARD_C}",
        "vo_in o_in 0 dc 0.5 ac 0", "vo_out o_out 0 dc 0.5 ac 0",

        # the whole circuit, with a probe in icore, and the crystal's shunt
        # capacitance with the probe in place of the motional branch
        "vw_tm w_tm 0 0",
        "xw_bias vdd 0 en w_iref w_ibias w_islice bias_pwl",
        "xw_reg vdd 0 en w_in w_iref w_ibias w_icore_reg w_ok amp_reg",
        "vw_icore w_icore_reg w_icore 0",
        "xw_core vdd 0 en w_tm w_in w_out w_icore pierce_core",
        "xw_slicer vdd 0 en w_tm low low w_in w_ok w_islice w_clk w_ready slicer",
        "xw_ready w_ready 0 0 vdd vdd w_ready_buf sky130_fd_sc_hd__buf_2",
        "xw_load 0 w_in w_out trim0 trim1 trim2 load_caps",
        "xw_wires 0 w_in w_out w_iref w_ibias w_icore w_islice w_ok w_clk w_ready sasxo_wires",
        "xw_buf w_clk 0 0 vdd vdd w_buf sky130_fd_sc_hd__buf_2",
        "cw_next w_buf 0 10f",
        f"cw_shunt w_in w_out {measure.SHUNT_C}",
        f"cw_stray_in w_in 0 {measure.BOARD_C}", f"cw_stray_out w_out 0 {measure.BOARD_C}",
        "iw_probe w_out w_in dc 0 ac 1",
        ".end"]
    return lines


def detector_deck(setup):
    return common(setup) + [
        "xbias vdd 0 en iref ibias islice bias_pwl",
        "xreg vdd 0 en xin iref ibias icore_reg amp_ok amp_reg",
        "vicore icore_reg icore 0",
        "xcore vdd 0 en low xin xout icore pierce_core",
        "xload 0 xin xout low low high load_caps",
        "xwires 0 xin xout iref ibias icore islice amp_ok clk ready sasxo_wires",
        "rclk clk 0 1meg",
        "rready ready 0 1meg",
        "rislice islice 0 10k",
        f"cstray_xin xin 0 {measure.BOARD_C}", f"cstray_xout xout 0 {measure.BOARD_C}",

        # xin driven through a low source resistance, amplitude set by node amp
        "vamp amp 0 dc 0",
        "vlevel xin_level 0 dc 0.5",
        f"bdrive drive 0 v = v(xin_level) + 0.5 * v(amp) * sin(2 * pi * {PROBE_HZ:.6g} * time)",
        f"rdrive drive xin {SOURCE_OHM}",

        # hold is forced through a resistor while its level is searched
        "vforce force 0 dc 1",
        f"rforce xreg.hold force {FIRST_FORCE_OHM}",
        ".options method=trap",
        ".end"]


# small-signal run

class SmallSignal:
    def __init__(self, sim, vdd):
        self.sim, self.vdd = sim, vdd
        self.omega = 2 * math.pi * PROBE_HZ

    def scalar(self, name):
        value = self.sim.vector(name)
        if len(value) != 1:
            raise measure.MeasureError(f"{name}: {len(value)} values where one was expected")
        return float(value[0])

    def set_code(self, code):
        for bit, name in zip(code, ("vtrim2", "vtrim1", "vtrim0")):
            self.sim.command(f"alter {name} dc = {self.vdd if bit == '1' else 0}")

    def operating_point(self):
        self.sim.command("op")
        point = {name: self.scalar(f"v({node})") for name, node in
                 (("xin", "w_in"), ("xout", "w_out"), ("icore_v", "w_icore"))}
        point["icore_normal"] = -self.scalar("i(vw_icore)")
        self.sim.command(f"alter vw_tm dc = {self.vdd}")
        self.sim.command("op")
        point["icore_margin"] = -self.scalar("i(vw_icore)")
        self.sim.command("alter vw_tm dc = 0")
        for source, key in (("vl_in", "xin"), ("vo_in", "xin"), ("vl_out", "xout"), ("vo_out", "xout"),
                            ("vo_icore", "icore_v")):
            self.sim.command(f"alter {source} dc = {point[key]:.9g}")
        return point

    def reference(self, margin, code):
        """.ac of the whole circuit: zero-reactance frequency and Rn."""
        self.sim.command(f"alter vw_tm dc = {self.vdd if margin else 0}")
        self.set_code(code)
        self.sim.command(f"ac lin {REFERENCE_POINTS} 9.996e6 10.004e6")
        self.sim.command("let zr = real(v(w_in) - v(w_out))")
        self.sim.command("let zi = imag(v(w_in) - v(w_out))")
        self.sim.command("let hz = real(frequency)")
        result = measure.crystal_zero(self.sim.vector("hz"), self.sim.vector("zr"), self.sim.vector("zi"))
        self.sim.command("alter vw_tm dc = 0")
        return result

    def two_ports(self, pairs):
        """Admittance matrices of separate circuits, each with its two ports
        driven by a pair of sources; the first source of every pair is set to
        1 V of ac at the probe frequency, then the second."""
        currents = []
        for side in (0, 1):
            for pair in pairs:
                for index, source in enumerate(pair):
                    self.sim.command(f"alter {source} ac = {1 if index == side else 0}")
            self.sim.command(f"ac lin 1 {PROBE_HZ:.6g} {PROBE_HZ:.6g}")
            column = {}
            for pair in pairs:
                for source in pair:
                    self.sim.command(f"let y_re = real(-i({source}))")
                    self.sim.command(f"let y_im = imag(-i({source}))")
                    column[source] = complex(self.scalar("y_re"), self.scalar("y_im"))
            currents.append(column)
        for pair in pairs:
            for source in pair:
                self.sim.command(f"alter {source} ac = 0")
        # y11, y12, y21, y22 with the currents into the ports
        return [(currents[0][first], currents[1][first], currents[0][second], currents[1][second])
                for first, second in pairs]


def block_figures(setup, folder):
    with open(os.path.join(folder, "model_ac.log"), "w") as log:
        sim = spice.Ngspice(log)
        sim.circuit(small_signal_deck(setup))
        run = SmallSignal(sim, setup.vdd)
        point = run.operating_point()
        figures = {"point": point, "reference": {}, "load": {}, "core": {0: [], 1: []}}

        for margin in (False, True):
            for code in CODES:
                figures["reference"][int(margin), code] = run.reference(margin, code)

        for code in CODES:
            run.set_code(code)
            matrices = run.two_ports([("vl_in", "vl_out"), ("vo_in", "vo_out")])
            figures["load"][code] = pin_figures(pi_network(*matrices[0]), run.omega)
            if code == NOMINAL_CODE:
                figures["other"] = pin_figures(pi_network(*matrices[1]), run.omega)
        run.set_code(NOMINAL_CODE)

        rest = point["icore_normal"]
        if rest <= 0:
            raise measure.MeasureError(f"no core current at rest ({rest:.3g} A)")
        for share in CORE_SHARES:
            current = share * rest
            sim.command(f"alter icore_n dc = {current:.6g}")
            sim.command(f"alter icore_m dc = {current:.6g}")
            matrices = run.two_ports([("vcn_in", "vcn_out"), ("vcm_in", "vcm_out")])
            for mode, matrix in enumerate(matrices):
                network = pi_network(*matrix)
                figures["core"][mode].append([current, network["gm"].real, network["gm"].imag,
                                              *pin_figures(network, run.omega)])
    return figures


# detector run

class Detector:
    def __init__(self, sim, vdd, log):
        self.sim, self.vdd, self.log = sim, vdd, log
        self.period = 1 / PROBE_HZ
        self.now = 0.0
        self.started = False

    def advance(self, cycles):
        target = self.now + cycles * self.period
        self.sim.command("delete all")
        self.sim.command(f"stop when time > {target:.12g}")
        if not self.started:
            step = self.period / STEPS_PER_CYCLE
            self.sim.command(f"tran {step:.12g} 1 0 {step:.12g}")
            self.started = True
        else:
            self.sim.command("resume")
        time = self.sim.vector("time")
        if time[-1] < target:
            raise spice.SpiceError(f"transient ended at {time[-1]:.4g} s before {target:.4g} s")
        self.now = time[-1]

    def means(self, name, cycles):
        time, value = self.sim.vector("time"), self.sim.vector(name)
        return measure.cycle_means(time, value, self.period, self.now - cycles * self.period, cycles)

    def force_current(self, level):
        """Mean current that the forcing source draws out of the hold node at
        this level, after its settling cycles."""
        self.sim.command(f"alter vforce dc = {level:.9g}")
        self.advance(LEVEL_SETTLE_CYCLES + LEVEL_MEAN_CYCLES)
        return -float(np.mean(self.means("i(vforce)", LEVEL_MEAN_CYCLES)))

    def xin_pp(self, cycles):
        time = self.sim.vector("time")
        start = self.now - cycles * self.period
        return 2 * abs(measure.phasor(time, self.sim.vector("v(xin)"), PROBE_HZ, start, cycles))

    def level_at(self, amplitude, guess):
        """Hold level at which the forced node draws no mean current, and
        the node's conductance there."""
        self.sim.command(f"alter vamp dc = {amplitude:.9g}")
        self.sim.command(f"alter vforce dc = {guess:.9g}")
        self.advance(AMP_SETTLE_CYCLES)
        points = [(guess, self.force_current(guess))]
        step = FIRST_STEP_V
        for trial in range(MAX_TRIALS):
            if len({np.sign(current) for _, current in points}) > 1:
                level, _ = zero_current_level(points)
                if min(abs(level - v) for v, _ in points) < LEVEL_TOLERANCE_V:
                    break
            else:
                # no bracket yet: walk out on the side that the current points to
                if points[0][1] > 0:
                    level = min(points)[0] - step
                else:
                    level = max(points)[0] + step
                step *= 2
            points.append((level, self.force_current(level)))
        else:
            raise measure.MeasureError(f"hold level at {amplitude:.2f} Vpp not found in {MAX_TRIALS} trials")
        level, conductance = zero_current_level(points)
        measured = self.xin_pp(LEVEL_MEAN_CYCLES)
        self.log.write(f"amplitude {amplitude:.3f} Vpp ({measured:.4f} at xin): hold {level:.5f} V, "
                       f"{conductance * 1e6:.3f} uS, {len(points)} trials\n")
        return measured, level, conductance

    def capacitance(self, level, resistance, estimate):
        """Charge drawn by a small step of the forced level, at rest, over
        ten time constants of the forcing resistor with the estimated
        capacitance."""
        self.sim.command(f"alter rforce = {resistance:.6g}")
        self.sim.command(f"alter vforce dc = {level:.9g}")
        self.advance(AMP_SETTLE_CYCLES)
        step_time = self.now
        self.sim.command(f"alter vforce dc = {level + CHARGE_STEP_V:.9g}")
        window = max(CHARGE_FIRST_CYCLES, math.ceil(CHARGE_TAUS * resistance * estimate / self.period))
        self.advance(window + CHARGE_REST_CYCLES)
        while True:
            time = self.sim.vector("time")
            inside = time >= step_time - self.period
            current = -self.sim.vector("i(vforce)")[inside]
            last = measure.cycle_means(time[inside], current, self.period, self.now - self.period, 1)[0]
            if abs(last) < CHARGE_LEFT_SHARE * float(np.max(np.abs(current))):
                break
            window += CHARGE_GROW_CYCLES
            if window > CHARGE_MAX_CYCLES:
                raise measure.MeasureError(f"hold charge still flowing after {window} cycles")
            self.advance(CHARGE_GROW_CYCLES)
        self.sim.command(f"alter vforce dc = {level:.9g}")
        return step_capacitance(time[inside], current, step_time, self.now, self.period, CHARGE_STEP_V)


def detector_figures(setup, folder):
    with open(os.path.join(folder, "model_detector.log"), "w") as log:
        sim = spice.Ngspice(log)
        sim.circuit(detector_deck(setup))
        sim.command("op")
        xin_level = float(sim.vector("v(xin)")[0])
        sim.command(f"alter vlevel dc = {xin_level:.9g}")

        # core current against hold level, from dc with hold forced
        sim.command(f"dc vforce 0.2 {setup.vdd:.6g} 0.02")
        levels = sim.vector("v(force)")
        currents = -sim.vector("i(vicore)")
        steer = list(zip(levels, currents))

        # hold level against amplitude, starting from its own level at rest
        sim.command(f"alter rforce = {RELEASE_OHM:.6g}")
        sim.command("op")
        level = float(sim.vector("v(xreg.hold)")[0])
        sim.command(f"alter vforce dc = {level:.9g}")
        sim.command("save time v(xin) i(vforce) i(vicore)")
        detector = Detector(sim, setup.vdd, log)
        resistance, capacitance = FIRST_FORCE_OHM, FORCE_TAU / FIRST_FORCE_OHM
        for _ in range(CHARGE_PASSES):
            capacitance = detector.capacitance(level, resistance, capacitance)
            resistance = FORCE_TAU / capacitance
        log.write(f"hold capacitance {capacitance * 1e12:.3f} pF, forced through {resistance:.1f} ohm\n")
        hold = []
        previous = 0.0
        for amplitude in HOLD_AMPLITUDES:
            # the trough, and with it hold, falls by about half the added swing
            measured, level, conductance = detector.level_at(amplitude, level - HOLD_PER_PP * (amplitude - previous))
            hold.append((measured, level, conductance))
            previous = amplitude
    return {"steer": steer, "hold": hold, "capacitance": capacitance}


# parameter file

def parameter_lines(corner, vdd, blocks, detector):
    lines = [f"# model parameters at corner {corner}, written by benches/model.py from the",
             "# transistor-level blocks of this run",
             f"crystal {measure.MOTIONAL_R:.6g} {measure.MOTIONAL_L:.6g} {measure.MOTIONAL_C:.6g} {measure.SHUNT_C:.6g}",
             f"probe {PROBE_HZ:.6g}",
             f"supply {vdd:.6g}",
             f"slicer {SLICER_MIN_PP:.6g}",
             f"kick {KICK_V:.6g}",
             "# core: mode icore gm gm_imag g_in c_in g_out c_out g_fb c_fb"]
    for mode in (0, 1):
        for row in blocks["core"][mode]:
            lines.append(f"core {mode} " + " ".join(f"{value:.8g}" for value in row))
    lines.append("# load capacitors: code g_in c_in g_out c_out g_fb c_fb")
    for code in CODES:
        lines.append(f"load {int(code, 2)} " + " ".join(f"{value:.8g}" for value in blocks["load"][code]))
    lines.append("other " + " ".join(f"{value:.8g}" for value in blocks["other"]))
    lines.append("# detector: xin amplitude, hold level and the node's conductance there;")
    lines.append("# core current against hold level; capacitance of hold")
    for amplitude, level, conductance in detector["hold"]:
        lines.append(f"hold {amplitude:.6g} {level:.8g} {conductance:.8g}")
    for level, current in detector["steer"]:
        lines.append(f"steer {level:.6g} {current:.8g}")
    lines.append(f"detector {detector['capacitance']:.6g}")
    return lines


# model run

def run_model(folder, parameters, code, mode=0, run_ms=STARTUP_MS):
    """Compile and run the model's start-up testbench; returns the printed
    values and the envelope trace."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise measure.MeasureError("iverilog or vvp is not on the PATH")
    binary = os.path.join(folder, "model_startup.vvp")
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-o", binary, f"-Pstartup_tb.PARAMETERS=\"{parameters}\"",
         f"-Pstartup_tb.CODE={int(code, 2)}", f"-Pstartup_tb.MARGIN={mode}",
         f"-Pstartup_tb.RUN_US={int(run_ms * 1000)}", MODEL, TESTBENCH],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise measure.MeasureError(f"iverilog: {compile_run.stderr.strip()[:400]}")
    trace = os.path.join(folder, "model_envelope.dat")
    result = subprocess.run(["vvp", "-n", binary, f"+trace={trace}"], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "model_startup.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "startup_tb done" not in result.stdout:
        raise measure.MeasureError(f"model run failed: {(result.stdout + result.stderr).strip()[-400:]}")
    values = {}
    for line in result.stdout.splitlines():
        if "=" in line and not line.startswith("startup_tb"):
            name, value = line.split("=", 1)
            values[name.strip()] = float(value)
    table = measure.read_table(trace, 5)
    return values, table


def report(blocks, values, table):
    errors = []
    for mode in (0, 1):
        for code in CODES:
            model_ohm = values[f"negres_{mode}_{code}"]
            freq, reference_ohm = blocks["reference"][mode, code]
            errors.append(abs(model_ohm - reference_ohm) / reference_ohm * 100)
            tag = "normal" if mode == 0 else "margin"
            print(f"ac_{tag}_{code}_ohm = {reference_ohm:.1f}")
            print(f"model_{tag}_{code}_ohm = {model_ohm:.1f}")
    nominal_freq = blocks["reference"][0, NOMINAL_CODE][0]
    print(f"ac_freq_ppm = {measure.ppm(nominal_freq):.2f}")
    print(f"model_freq_ppm = {measure.ppm(values['freq_' + NOMINAL_CODE]):.2f}")
    print(f"negres_error_pct = {max(errors):.2f}")

    time_s = table[:, 0] * 1e-9
    envelope = table[:, 1]
    figures = envelope_figures(time_s, envelope, RIPPLE_WINDOW_MS * 1e-3)
    print(f"final_xin_pp = {figures['final']:.4f}")
    print(f"final_icore_ua = {float(np.mean(table[-50:, 3])) * 1e6:.3f}")
    print(f"running_freq_ppm = {measure.ppm(float(table[-1, 4])):.2f}")
    print(f"envelope_overshoot_pct = {figures['overshoot_pct']:.2f}")
    print(f"envelope_ripple_pct = {figures['ripple_pct']:.3f}")
    print(f"startup_ms = {figures['startup'] * 1e3:.3f}")


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if name not in os.environ:
            raise measure.MeasureError(f"{name} is not set")
    folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = [line.rstrip("\n") for line in handle]
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        cells = [line.rstrip("\n") for line in handle]
    cells += steady.missing_blocks(cells)
    cells += steady.subckt_lines(os.path.join(steady.IP, "sasxo.spice"))
    setup = steady.Setup(header=header, cells=cells, vdd=float(os.environ["SIGNOFF_VDD"]))
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")

    # libngspice writes its model-check log into the working folder
    home = os.getcwd()
    os.chdir(folder)
    try:
        blocks = block_figures(setup, folder)
        detector = detector_figures(setup, folder)
    finally:
        os.chdir(home)
    parameters = os.path.join(folder, "model.params")
    with open(parameters, "w") as handle:
        handle.write("\n".join(parameter_lines(corner, setup.vdd, blocks, detector)) + "\n")
    print(f"rest_icore_ua = {blocks['point']['icore_normal'] * 1e6:.3f}")
    print(f"hold_pf = {detector['capacitance'] * 1e12:.3f}")
    print(f"decay_us = {decay_time(detector, REGULATED_PP) * 1e6:.3f}")
    values, table = run_model(folder, parameters, NOMINAL_CODE)
    report(blocks, values, table)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SpiceError, KeyError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
