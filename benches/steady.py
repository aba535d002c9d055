import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field

import numpy as np

import measure
import spice

# search budget, in points and cycles; the first current sits near the
# regulated motional current of every corner (0.40 to 0.43 mA)
MAX_POINTS = 6
CLOSE_OHM = 0.25
FIRST_CURRENT = 0.41e-3

# tm_margin leaves the amplitude unregulated, about 0.3 Vpp
FIRST_CURRENT_MARGIN = 0.22e-3
GROWTH = 1.15
SEARCH_STEPS_PER_CYCLE = 50
MIN_HOLD_CYCLES = 150
FIRST_HOLD_CYCLES = 650
MAX_HOLD_CYCLES = 1500
CHECK_CYCLES = 10
SETTLED_V = 0.1e-3
PHASOR_CYCLES = 20

# crystal run; trapezoidal integration keeps the envelope at any step, and
# only the frequency, which this run does not report, needs a finer one
RUN_CYCLES = 300
REPORT_CYCLES = 100
STEPS_PER_CYCLE = 100
MAX_DRIFT = 0.01

# running frequency, from a fine-step continuation of the crystal run; the
# trapezoidal step reads it 330 ppm low at T/100 and 3.3 ppm low at T/1000
FINE_CYCLES = 55
FINE_SKIP = 5
FINE_STEPS_PER_CYCLE = 1000

# the drive ramps in over 50 us, and later steps are smoothed over 1 us
RAMP_TIME = 50e-6
STEP_TAU = 1e-6


@dataclass
class Setup:
    """What the bench wraps around the device: the kit, the cells, the
    stimulus of the pins and the next stage."""
    header: list
    cells: list
    vdd: float
    state_nodes: list = field(default_factory=list)
    settle_nodes: list = field(default_factory=list)
    clock: str = "clk_buf"
    crest_node: str = ""
    margin: bool = False
    dut: str = "xdut vdd 0 xin xout en tm_margin tm_bypass ext_clk trim0 trim1 trim2 clk_out clk_ready sasxo"
    load: list = field(default_factory=lambda: [
        "xbuf clk_out 0 0 vdd vdd clk_buf sky130_fd_sc_hd__buf_2",
        "cnext clk_buf 0 10f",
        "xbuf_ready clk_ready 0 0 vdd vdd ready_buf sky130_fd_sc_hd__buf_2",
    ])


def sources(setup):
    return [
        f"vsup vdd 0 {setup.vdd}",
        f"ven en_drive 0 {setup.vdd}",
        "ren en_drive en 1k",
        f"vtm tm_margin 0 {setup.vdd if setup.margin else 0}",
        "vbypass tm_bypass 0 0",
        "vext ext_clk 0 0",
        "vtrim0 trim0 0 0",
        "vtrim1 trim1 0 0",
        f"vtrim2 trim2_drive 0 {setup.vdd}",
        "rtrim2 trim2_drive trim2 1k",
        setup.dut,
        *setup.load,
        f"c0 xin xout {measure.SHUNT_C}",
        f"cstray_xin xin 0 {measure.BOARD_C}",
        f"cstray_xout xout 0 {measure.BOARD_C}",
    ]


def drive_deck(setup):
    """Pins driven by a sinusoidal motional current whose amplitude, in
    amperes, is the voltage of node amp, and whose frequency in hertz is
    the voltage of node hz."""
    return ["* steady search", *setup.header, *setup.cells, *sources(setup),
            "vamp amp_set 0 dc 0",
            f"bramp amp_ramp 0 v = min(time / {RAMP_TIME:.6g}, 1) * v(amp_set)",
            f"ramp amp_ramp amp {STEP_TAU / 1e-9:.6g}",
            "camp amp 0 1n",
            f"vhz hz 0 dc {measure.NOMINAL_HZ:.12g}",
            "bdrive xout xin i = v(amp) * sin(2 * pi * v(hz) * time)",
            "iprobe xout xin dc 0 ac 1",
            ".options method=trap",
            ".end"]


def crystal_deck(setup, state, motional_node_v, freq, cycles=RUN_CYCLES, steps=STEPS_PER_CYCLE,
                 name="steady_run", saves=None):
    ic = " ".join(f"v({node})={value:.12g}" for node, value in state.items())
    period = 1 / freq
    step = period / steps
    if saves is None:
        saves = ["v(xin)", "v(xout)", f"v({setup.clock})", "i(vsup)", "i(lm)",
                 *[f"v({node})" for node in setup.state_nodes]]
        if setup.crest_node:
            saves.append(f"v({setup.crest_node})")
    return ["* steady crystal run", *setup.header, *setup.cells, *sources(setup),
            f"rm xout m1 {measure.MOTIONAL_R}",
            f"lm m1 m2 {measure.MOTIONAL_L}",
            f"cm m2 xin {measure.MOTIONAL_C}",
            f".ic {ic} v(m2)={motional_node_v:.12g}",
            # the slicer's release flip-flops need their clock edges timed finely, or a step
            # over an edge lets the latches resolve the race numerically
            ".options method=trap trtol=1",
            ".control",
            "set num_threads=1",
            "save " + " ".join(saves),
            f"tran {step:.12g} {cycles * period:.12g} 0 {step:.12g}",
            f"wrdata {name}.dat " + " ".join(saves),
            ".endc",
            ".end"]


def ac_frequency(sim):
    sim.command("ac lin 200 9.996e6 10.004e6")
    sim.command("let zr = real(v(xin) - v(xout))")
    sim.command("let zi = imag(v(xin) - v(xout))")
    sim.command("let hz = real(frequency)")
    return measure.crystal_zero(sim.vector("hz"), sim.vector("zr"), sim.vector("zi"))


class Search:
    """Continuation transient: each trial current is held until the cycle
    means of the watched nodes stop moving, then the in-phase fundamental
    of the pin voltage gives the large-signal negative resistance."""

    def __init__(self, sim, setup, freq, log):
        self.sim, self.setup, self.freq, self.log = sim, setup, freq, log
        self.period = 1 / freq
        self.now = 0.0
        self.started = False
        self.points = []

    def advance(self, cycles):
        # stop on a current crest so that the crystal can take over there
        target = (math.floor(self.now / self.period + cycles) + 0.25) * self.period
        self.sim.command("delete all")
        self.sim.command(f"stop when time > {target:.12g}")
        if not self.started:
            step = self.period / SEARCH_STEPS_PER_CYCLE
            self.sim.command(f"tran {step:.12g} {self.period * 20000:.12g} 0 {step:.12g}")
            self.started = True
        else:
            self.sim.command("resume")
        time = self.sim.vector("time")
        if time[-1] < target:
            raise spice.SpiceError(f"transient ended at {time[-1]:.4g} s before {target:.4g} s")
        self.now = time[-1]

    def cycle_means(self, name, start):
        time, value = self.sim.vector("time"), self.sim.vector(name)
        return measure.cycle_means(time, value, self.period, start, CHECK_CYCLES)

    def hold(self, current, first):
        self.sim.command(f"alter vamp dc = {current:.12g}")
        start = self.now
        minimum = FIRST_HOLD_CYCLES if first else MIN_HOLD_CYCLES
        self.advance(minimum)
        held = minimum
        names = ["xin", *self.setup.settle_nodes]
        while True:
            self.advance(CHECK_CYCLES)
            held += CHECK_CYCLES
            window = self.now - 2 * CHECK_CYCLES * self.period
            moved = 0.0
            for name in names:
                before = self.cycle_means(f"v({name})", window).mean()
                after = self.cycle_means(f"v({name})", window + CHECK_CYCLES * self.period).mean()
                moved = max(moved, abs(after - before))
            if moved < SETTLED_V:
                break
            if held >= MAX_HOLD_CYCLES:
                raise measure.MeasureError(f"{current * 1e3:.3f} mA not settled after {held} cycles ({moved * 1e3:.3f} mV)")
        rn, swing, measured = self.resistance()
        self.log.write(f"point {current * 1e3:.4f} mA: Rn {rn:.2f} ohm, {held} cycles, from {start * 1e6:.1f} us\n")
        self.points.append((measured, rn))
        print(f"search_{len(self.points)}_ma = {current * 1e3:.4f}")
        print(f"search_{len(self.points)}_ohm = {rn:.2f}")
        print(f"search_{len(self.points)}_xin_vpp = {2 * abs(swing):.4f}")
        return measured, rn

    def resistance(self):
        time = self.sim.vector("time")
        pins = self.sim.vector("v(xin)") - self.sim.vector("v(xout)")
        drive = self.sim.vector("v(amp)") * np.sin(2 * math.pi * self.freq * time)
        start = self.now - PHASOR_CYCLES * self.period
        voltage = measure.phasor(time, pins, self.freq, start, PHASOR_CYCLES)
        current = measure.phasor(time, drive, self.freq, start, PHASOR_CYCLES)
        xin = measure.phasor(time, self.sim.vector("v(xin)"), self.freq, start, PHASOR_CYCLES)
        return -(voltage / current).real, xin, abs(current)

    def run(self):
        """Bracket the current where the large-signal Rn equals Rm, then
        narrow it by a quadratic in the reciprocal current through the three points
        nearest the root, or by false position where that root leaves the
        bracket."""
        current = FIRST_CURRENT_MARGIN if self.setup.margin else FIRST_CURRENT
        above = below = None
        points = []
        for index in range(MAX_POINTS):
            measured, rn = self.hold(current, index == 0)
            error = rn - measure.MOTIONAL_R
            points.append((1 / measured, error))
            if abs(error) < CLOSE_OHM:
                return measured
            if error > 0:
                above = points[-1]
            else:
                below = points[-1]
            if above and below:
                current = 1 / next_guess(points, above, below)
            elif above:
                current *= GROWTH
            else:
                current /= GROWTH
        if not (above and below):
            raise measure.MeasureError("no bracket: Rn stayed on one side of Rm over the search")
        return current


def next_guess(points, above, below):
    low, high = sorted((above[0], below[0]))
    (x0, y0), (x1, y1) = above, below
    guess = x0 - y0 * (x1 - x0) / (y1 - y0)
    nearest = sorted(points, key=lambda point: abs(point[1]))[:3]
    if len(nearest) == 3 and len({x for x, _ in nearest}) == 3:
        roots = np.roots(np.polyfit([x for x, _ in nearest], [y for _, y in nearest], 2))
        inside = [root.real for root in roots if abs(root.imag) < 1e-12 and low < root.real < high]
        if len(inside) == 1:
            guess = inside[0]
    return guess


def settle_state(sim, setup):
    state = {}
    for name in ["xin", "xout", *setup.state_nodes]:
        state[name] = float(sim.vector(f"v({name})")[-1])
    return state


class Waves:
    """Columns of the crystal run, by the names the deck saved."""

    def __init__(self, path, names):
        table = measure.read_table(path, 2 * len(names))
        self.time = table[:, 0]
        self.columns = {name: table[:, 2 * index + 1] for index, name in enumerate(names)}
        if np.any(np.diff(self.time) <= 0):
            raise measure.MeasureError(f"{path}: time does not increase")

    def vector(self, name):
        if name == "time":
            return self.time
        return self.columns[name]


def report(sim, setup, freq):
    period = 1 / freq
    time = sim.vector("time")
    xin = sim.vector("v(xin)")
    end = time[-1]
    start = end - REPORT_CYCLES * period
    window = time >= start - 2 * period
    t, x = time[window], xin[window]
    level = measure.integral(t, x, start, end) / (end - start)

    edges, edge_start, edge_end = measure.edges_in_cycles(
        t, x, level, t, sim.vector(f"v({setup.clock})")[window], setup.vdd / 2, REPORT_CYCLES)
    inside = (time >= edge_start) & (time <= edge_end)
    clock = sim.vector(f"v({setup.clock})")
    duty = measure.duty_pct(time[window], clock[window], setup.vdd / 2, REPORT_CYCLES - 2)
    supply = -measure.integral(time, sim.vector("i(vsup)"), edge_start, edge_end) / (edge_end - edge_start)

    # envelope drift across the report window
    tenth = (edge_end - edge_start) / 10
    first = (time >= edge_start) & (time < edge_start + tenth)
    last = (time > edge_end - tenth) & (time <= edge_end)
    swing_first = np.ptp(xin[first])
    swing_last = np.ptp(xin[last])
    drift = abs(swing_last - swing_first) / (0.5 * (swing_last + swing_first))

    motional = sim.vector("i(lm)")
    drive_w = measure.MOTIONAL_R * measure.integral(time, motional ** 2, edge_start, edge_end) / (edge_end - edge_start)

    print(f"amp_pp = {np.ptp(xin[inside]):.4f}")
    print(f"duty_pct = {duty:.3f}")
    print(f"idd_ma = {supply * 1e3:.4f}")
    print(f"clk_edges = {edges}")
    print(f"xout_trough_v = {np.min(sim.vector('v(xout)')[inside]):.4f}")
    if setup.crest_node:
        headroom = sim.vector(f"v({setup.crest_node})") - sim.vector("v(xout)")
        print(f"pmos_vsd_crest_v = {np.min(headroom[inside]):.4f}")
    print(f"motional_ma_pk = {np.max(np.abs(motional[inside])) * 1e3:.4f}")
    print(f"drive_uw = {drive_w * 1e6:.3f}")
    print(f"envelope_drift_pct = {drift * 100:.3f}")
    if drift > MAX_DRIFT:
        raise measure.MeasureError(f"envelope drifts {drift * 100:.2f}% over the last {REPORT_CYCLES} cycles")


def run(setup, folder, fine=True):
    # libngspice writes its model-check log into the working folder
    home = os.getcwd()
    os.chdir(os.path.abspath(folder))
    try:
        search_and_run(setup, folder, fine)
    finally:
        os.chdir(home)


def search_and_run(setup, folder, fine=True):
    with open(os.path.join(folder, "steady.log"), "w") as log:
        sim = spice.Ngspice(log)
        sim.circuit(drive_deck(setup))
        freq, rn_small = ac_frequency(sim)
        print(f"ac_freq_ppm = {measure.ppm(freq):.2f}")
        print(f"ac_normal_ohm = {rn_small:.1f}")
        sim.command(f"alter vhz dc = {freq:.12g}")

        saves = " ".join(f"v({name})" for name in dict.fromkeys(["xin", "xout", "amp", *setup.settle_nodes, *setup.state_nodes]))
        sim.command(f"save {saves}")
        search = Search(sim, setup, freq, log)
        target = search.run()
        print(f"motional_target_ma = {target * 1e3:.4f}")

        # the crystal takes over at a crest of the last trial point, carrying
        # the interpolated current, because the pins follow it within cycles
        current = target
        state = settle_state(sim, setup)
        node_m2 = state["xout"] - current * measure.MOTIONAL_R
    deck = crystal_deck(setup, state, node_m2, freq)
    waves = batch(deck, folder, "steady_run")
    report(waves, setup, freq)
    if not fine:
        return

    # the fine run takes over at the last current crest of the crystal run
    crest = last_crest(waves.vector("time"), waves.vector("i(lm)"), 1 / freq)
    state = {node: float(waves.vector(f"v({node})")[crest]) for node in ["xin", "xout", *setup.state_nodes]}
    node_m2 = state["xout"] - float(waves.vector("i(lm)")[crest]) * measure.MOTIONAL_R
    fine = crystal_deck(setup, state, node_m2, freq, FINE_CYCLES, FINE_STEPS_PER_CYCLE, "steady_fine", ["i(lm)"])
    fine_waves = batch(fine, folder, "steady_fine")
    running = running_frequency(fine_waves.vector("time"), fine_waves.vector("i(lm)"), freq)
    print(f"freq_running_ppm = {measure.ppm(running):.2f}")


def batch(deck, folder, name):
    """One deck in a batch ngspice run; its saved vectors as Waves."""
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    failed = [line for line in (result.stdout + result.stderr).splitlines()
              if line.strip().lower().startswith("error") or any(word in line.lower() for word in spice.FATAL)]
    if result.returncode != 0 or failed:
        raise spice.SpiceError(f"{name}: exit {result.returncode}; " + "; ".join(failed[:3]))
    names = [line for line in deck if line.startswith("save ")][0].split()[1:]
    return Waves(os.path.join(folder, f"{name}.dat"), names)


def last_crest(time, current, period):
    """Index of the largest motional current in the last whole period."""
    window = np.nonzero(time >= time[-1] - period)[0]
    if len(window) < 20:
        raise measure.MeasureError("too few samples in the last period for a crest")
    return int(window[np.argmax(np.abs(current[window]))])


def running_frequency(time, current, nominal):
    """Mean frequency of the motional current over its rising zero crossings,
    after the first FINE_SKIP cycles of the hand-over. The crystal's series
    capacitance blocks any drift of the pins' level, which would move the
    crossings of a pin voltage by tens of ps over the run."""
    inside = time >= time[0] + FINE_SKIP / nominal
    rises = measure.crossings(time[inside], current[inside], 0.0, "rise")
    if len(rises) < FINE_CYCLES - FINE_SKIP - 2:
        raise measure.MeasureError(f"{len(rises)} motional current crossings in the fine run")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def defined(lines):
    return {match.group(1).lower() for line in lines
            for match in [re.match(r"\s*\.subckt\s+(\S+)", line, re.I)] if match}


def missing_blocks(cells):
    """Schematics of the top's blocks that the netlist does not carry, so
    that a run with one block extracted keeps the others as schematics."""
    lines = []
    have = defined(cells)
    for block in BLOCK_FILES:
        if block not in have:
            with open(os.path.join(IP, f"{block}.spice")) as handle:
                lines += [line.rstrip("\n") for line in handle]
    return lines


def subckt_lines(path):
    """The top's own lines; its leaf cells come from the netlist."""
    with open(path) as handle:
        return [line.rstrip("\n") for line in handle if not re.match(r"\s*\.include\b", line, re.I)]


def margin_mode():
    """tm_margin from the row's parameter: 0 (or unset) or 1."""
    text = os.environ.get("SIGNOFF_TM_MARGIN", "0")
    try:
        value = float(text)
    except ValueError:
        raise measure.MeasureError(f"tm_margin parameter {text!r} is not a number")
    if value not in (0.0, 1.0):
        raise measure.MeasureError(f"tm_margin parameter {text!r} is neither 0 nor 1")
    return value == 1.0


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if name not in os.environ:
            raise measure.MeasureError(f"{name} is not set")
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = [line.rstrip("\n") for line in handle]
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        cells = [line.rstrip("\n") for line in handle]
    cells += missing_blocks(cells)
    cells += subckt_lines(os.path.join(IP, "sasxo.spice"))
    setup = Setup(header=header, cells=cells, vdd=float(os.environ["SIGNOFF_VDD"]),
                  state_nodes=STATE_NODES, settle_nodes=SETTLE_NODES, crest_node=CREST_NODE,
                  margin=margin_mode())
    run(setup, os.environ["SIGNOFF_DIR"], fine="--no-running-frequency" not in sys.argv[1:])


IP = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "ip")
BLOCK_FILES = ("bias_pwl", "amp_reg", "pierce_core", "slicer", "load_caps")

# nodes of the regulator and core that hold state across the hand-over
STATE_NODES = ["xdut.xreg.hold", "xdut.xreg.gate", "xdut.xslicer.cin"]
SETTLE_NODES = ["xdut.xreg.hold"]
CREST_NODE = "xdut.xcore.sout1"


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SpiceError, OSError) as error:
        print(f"steady: {error}", file=sys.stderr)
        sys.exit(1)
