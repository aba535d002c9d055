# SASXO

SASXO is a 10 MHz Pierce crystal oscillator hard macro for SKY130 sensor chips, for 1.62 to
1.98 V and -40 to 85 C. An NMOS common-source stage with a PMOS current source drives the
crystal between xin and xout, and a res_high_po feedback resistor sets its bias. The core
current comes from a bias generator with a piecewise-linear temperature characteristic: a flat
base current plus a PTAT share that switches in above a cold breakpoint, so the
transconductance, and with it the negative resistance, stays flat over temperature. A peak
detector on xin steers current away from the core once the amplitude reaches its target, and
raises amp_ok with hysteresis once the amplitude is good. An AC-coupled inverter comparator,
fed a defined current from the bias generator and biased from its own replica, slices xin, and
a release gate passes the sliced clock to clk_out only once amp_ok is high and the slicer's
bias has settled, so the first pulse is whole, and raises clk_ready as it opens. MIM
capacitors on both pins set the load with a 3-bit static trim. They are 2 pF smaller than the
load on each pin, because the board adds about that much. Its first user is a plasma-wave receiver that clocks its
switched-capacitor filter from clk_out.

```
            en                                      trim[2:0]   tm_margin
             |                                          |          |
 +-----------v--+        +-----------+   icore   +------v----------v--+
 |   bias_pwl   |  iref  |  amp_reg  |---------->|    pierce_core     |<---> xout
 | base + PTAT  |------->| peak det. |           | M1 x3, mirror x3,  |<---> xin
 | above Tb     |        +--^-----+--+           | Rf; load_caps      |
 +------+-------+           | xin | amp_ok       +--------------------+
        | islice         +--+-----v--+
        +--------------->|  slicer   |----> clk_out, clk_ready
 tm_bypass, ext_clk ---->|  + gate   |
                         +-----------+
```

## Results

Every figure below comes from one `.ci/run` on a clean clone of commit c837bdf (`make check`),
at the three corners of the specification (tt; ss, res and cap high, 1.62 V, -40 C; ff, res
and cap low, 1.98 V, 85 C), except where a row says otherwise. The worst case over each row's
corners, supplies, temperatures and mismatch samples is given, with the range of all values.
The last column says what was simulated: the blocks taken from their extraction (Magic,
capacitance only, parallel fingers merged), where every other block, and always the slicer, is
its schematic and the wires between blocks are the floorplan's estimates; the model, whose
parameters the model bench takes from the same blocks at the same corner; or the logic tools.
Every bench with the crystal pins carries 2 pF of board stray on each pin. pierce_core,
load_caps, bias_pwl and amp_reg ended SIGNOFF PASS in that run. sasxo met 39 of its 42 spec items and caught both planted faults. It ended
SIGNOFF FAIL there for one reason only: the run's pending list still held
release_early_edges, which the run met at every corner, and signoff fails a pending row with
nothing under it. That row has left signoff/pending. The other two misses, release_runts and
release_withdrawn, stand in signoff/pending, so sasxo's verdict on the committed files is
SIGNOFF OPEN. The run took 116 minutes and 722 CPU-minutes, on 8 cores that were also
running other simulations for its first hour. The commits
after c837bdf change signoff/pending, the documents and doc/stray_table.py, whose self-tests
pass.

| configuration | row | worst | all values | limit | where | extracted |
|---|---|---|---|---|---|---|
| sasxo | negres_normal | 371.9 ohm | 371.9 to 721.5 | at least 300 | ss_cold, 27 C, 1.62 V | all four |
| sasxo | negres_margin | 123.5 ohm | 123.5 to 249.4 | at least 90 | ss_cold, 27 C, 1.62 V | all four |
| sasxo | negres_normal_mc | 363.7 ohm | 363.7 to 715.3 | at least 300 | ss_cold, 85 C, 1.62 V, sample 5 | all four |
| sasxo | negres_margin_mc | 119.9 ohm | 119.9 to 250.0 | at least 90 | ss_cold, 85 C, 1.62 V, sample 5 | all four |
| sasxo | negres_drift | 11.66% | 4.50 to 11.66 | at most 15 | ff_hot, 1.98 V | all four |
| sasxo | negres_drift_mc | 13.54% | 3.82 to 13.54 | at most 15 | ff_hot, 1.62 V, sample 26 | all four |
| sasxo | frequency | +70.17 ppm | -43.66 to +70.17 (tt +12.32) | within 100 | ff_hot | all four |
| sasxo | duty | 52.57% | 47.75 to 52.57 | 45 to 55 | ff_hot, 0.4 Vpp, sample 25 | none (slicer bench) |
| sasxo | startup | 70.83 us | 30.77 to 70.83 | at most 200 | ss_cold | all four |
| sasxo | bias_stability | 8.72% | 0.63 to 8.72 | at most 10 | ff_hot (en toggled) | all four |
| sasxo | amplitude | 0.527 Vpp | 0.527 to 0.633 (tt 0.614) | 0.4 to 0.8 | ss_cold | all four |
| sasxo | duty_steady | 51.19% | 49.78 to 51.19 | 45 to 55 | ff_hot | all four |
| sasxo | supply | 0.097 mA | 0.092 to 0.097 | at most 0.6 | ff, 1.8 V, 27 C | all four |
| sasxo | function_typical | 100 edges | 100 | 100 | tt | all four |
| sasxo | function | 100 edges | 100 at each corner | 100 | all three | all four |
| sasxo | model_negres | 0.06% | 0.03 to 0.06 | at most 10 | ss_cold and ff_hot, worst of 8 codes in both modes | model against all four |
| sasxo | model_overshoot | 0.00% | 0 at each corner | at most 20 | all three | model |
| sasxo | model_squegging | 0.002% | 0.001 to 0.002 | at most 2 | ff_hot | model |
| sasxo | startup_time (stretch) | 1.928 ms | 1.173 to 1.928 (tt 1.371) | at most 3 | ss_cold | model |
| sasxo | phase_noise (stretch) | -129.01 dBc/Hz without the up-converted term; unmet with it (about -117 at tt, open-loop side estimate; listed) | -131.42 to -129.01 | at most -120 | tt, an estimate | all four, .noise |
| sasxo | logic_bench | 0 failures | 0 | 0 | no corner | Icarus, model at tt |
| sasxo | logic_reset | 0 outputs | 0 | 0 | no corner | Icarus |
| sasxo | flow_setup | 94.86 ns | 94.86 | at least 0 | slow corner, clk_osc | OpenROAD, routed |
| sasxo | flow_hold | 0.092 ns | 0.092 | at least 0 | fast corner, clk_osc | OpenROAD, routed |
| sasxo | flow_routed | 0 violations | 0 | 0 | no corner | OpenROAD, routed |
| sasxo | negres_stray_high | 346.6 ohm | 346.6 | at least 300 | ss_cold, 85 C, 1.62 V, 4 pF a pin | all four |
| sasxo | duty_release | 53.46% | 46.81 to 53.46 | 45 to 55 | ff_hot, 0.27 Vpp, sample 25 | none (slicer bench) |
| sasxo | release_early_edges | 0 edges | 0 at each corner | 0 | all three | none (qualify bench) |
| sasxo | release_runts | 3 pulses | 0 (tt, ss_cold), 3 (ff_hot) | 0 | ff_hot, unmet, in signoff/pending | none (qualify bench) |
| sasxo | release_amplitude | 0.3354 Vpp | 0.3242 to 0.3354 | 0.27 to 0.34 | ss_cold | none (qualify bench) |
| sasxo | release_withdrawn | 4 falls | 1 (tt, ss_cold), 4 (ff_hot) | 1 | ff_hot, unmet, in signoff/pending | none (qualify bench) |
| sasxo | restart_duty | 0 us | 0 at each corner | at most 0.5 | all three | all four |
| sasxo | release_latency | 12.88 us | 9.67 to 12.88 | at most 25 | ss_cold | all four |
| sasxo | disabled_gate_stress | 1.53 V | 1.36 to 1.53 | at most 1.98 | ss_cold (comparator pfet) | all four |
| sasxo | disabled_drain_stress | 0.85 V | 0.51 to 0.85 | at most 1.98 | ss_cold (detector follower) | all four |
| sasxo | enable_follower_stress | 1.57 V | 1.44 to 1.57 | at most 1.98 | ss_cold | all four |
| sasxo | enable_follower_stress_ss_high | 1.93 V | 1.93 | at most 1.98 | ss_cold, 1.98 V | all four |
| sasxo | function_margin | 100 edges | 100 | 100 | ss_cold, tm_margin | all four |
| sasxo | duty_margin | 49.60% | 49.60 | 45 to 55 | ss_cold, tm_margin | all four |
| sasxo | running_frequency | -68.67 ppm | -68.67 to +3.21 (tt -34.67) | within 100 | ss_cold | all four |
| sasxo | bypass_passes | 0 edges | 0 at each corner | 0 | all three | all four |
| sasxo | bypass_quiet | 0 V | 0 at each corner | at most 0.18 | all three | all four |
| sasxo | bias_stability_ff_low | 5.99% | 5.99 | at most 10 | ff_hot, 1.62 V | all four |
| pierce_core | negres_normal | 388.2 ohm | 388.2 to 645.3 | at least 300 | ss_cold | pierce_core |
| load_caps | frequency | +73.04 ppm | -41.86 to +73.04 | within 100 | ff_hot | load_caps |
| bias_pwl | startup | 68.73 us | 30.16 to 68.73 | at most 200 | ss_cold | bias_pwl |
| amp_reg | amplitude | 0.527 Vpp | 0.527 to 0.637 | 0.4 to 0.8 | ss_cold | amp_reg |

The benches print more than the rows judge. From the same run, all four blocks extracted,
at each corner's own supply and temperature:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| negative resistance at code 100 (ohm) | 642.2 | 465.7 | 754.2 |
| normal-to-margin ratio at code 100 | 2.92 | 2.98 | 2.88 |
| .ac frequency at code 100 (ppm) | +12.32 | -43.66 | +70.17 |
| supply current at the operating point, crystal at rest (uA) | 204 | 147 | 242 |
| regulated amplitude at xin (Vpp) | 0.614 | 0.527 | 0.633 |
| supply current while oscillating (mA) | 0.094 | 0.086 | 0.097 |

The board stray that the trim covers at each corner is in the datasheet (Board stray and
trim). The crystal is the specification's Butterworth-Van Dyke model (60 ohm, 12 fF,
21.128 mH, 3 pF shunt). Negative resistance is the lowest over all eight trim codes. The
frequency row is the .ac zero-reactance frequency at code 100; the running frequency is
steady's, from the zero crossings of the motional current over 50 cycles at a step of T/1000,
which reads 3.3 ppm low. The crossings of the ranges, run outside CI before this change, are
in doc/crossings.rst.

## Layout

pierce_core, amp_reg, bias_pwl and load_caps are drawn by `layout/draw.py` with klayout.db:
the script holds the layers, the device primitives (a multi-finger MOS, a res_high_po bar, a
MIM unit, taps, vias and straight wires) and the floorplan, and one module a block beside it
places and wires that block's devices by coordinates. `make layout` writes build/layout/*.gds,
which is never committed. The slicer stays a schematic.

| block | size (um) | matching |
|---|---|---|
| pierce_core | 85.5 x 75.9 | M1 units interdigitated 1 2 3 3 2 1 with dummies; PMOS mirror in two rows mirrored about the diode, with dummies; Rf as 25 bars of 64 um |
| amp_reg | 82.7 x 78.3 | follower and replica side by side in mirror-image wells; pull and sink units interleaved; steering pair ABBA with dummies; level-shift resistors interleaved in one bar field |
| bias_pwl | 142.2 x 79.9 | PMOS units in two rows, the second turned 180 degrees, diodes in the middle; ratio pair a 1-D common centroid with dummies; copy mirror cross-coupled over two rows |
| load_caps | 195.2 x 239.8 | 1 pF MIM units, trim units interleaved point-symmetrically in each pin's region, a ring of dummy units |

The configurations simulate each drawn block from Magic's extraction with its parallel
fingers merged. `make merged` extracts the four blocks through layout/extract.toml (`signoff
extract`) and `layout/merge_fingers.py` writes build/merged/BLOCK.spice, where fingers that
share all four nets, w and l become one instance with m and mult set to the finger count and
the junctions at the fingers' mean. Every parasitic capacitor is kept, and signoff matches the
merged netlist against the schematic before it simulates it. On the blocks of commit efb42aa,
steady at tt read 0.576 Vpp and -38.09 ppm from the merged netlists (`signoff sim`) as from
the per-finger ones (that commit's CI run), and 2 us of its crystal run took 9.9 s of one core
against 33.0 s, with every saved node within 10 uV.

The blocks sit in the floorplan of `layout/draw.py` (picture below, made by
`doc/layout_picture.py`). Until the top is drawn, the wires between the blocks are estimated
from that floorplan (`$PYTHON_EXE layout/draw.py --wires`) and stand in ip/sasxo.spice as
capacitors.

![layout](doc/layout.png)

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| xin, xout | analog | crystal; xin is the amplifier input |
| en | input | high enables every current. It must be low while the supply ramps and rise once the supply is steady: with en high during the ramp, amp_ok, clk_ready and clk_out assert with the crystal at rest, and clk_out can stay high until the crystal starts. Low leaves clk_out and clk_ready low unless tm_bypass is high |
| tm_margin | input | high cuts the core current and transconductance to one third and opens the release gate (production margin test) |
| tm_bypass | input | high routes ext_clk to clk_out, whatever en is; a change while ext_clk runs can give one short pulse |
| ext_clk | input | external clock for bypass |
| trim0, trim1, trim2 | input | static load trim, 1 pF a step on each pin; code 100 is nominal with 2 pF of board stray on each pin |
| clk_out | output | clock into a sky130_fd_sc_hd buffer; held low from en until the release after en rises on a steady supply, then whole cycles only |
| clk_ready | output | high once the release gate has opened after en rises on a steady supply; low at once when the amplitude is lost or en falls |

## Use

The tool `signoff` must be on the PATH, with ngspice and the SKY130 PDK under $PDK_ROOT,
Icarus Verilog (iverilog, vvp), and Yosys and OpenROAD with OpenROAD-flow-scripts under
$FLOW_HOME.
Python 3 with NumPy and pytest runs the measurements and their self-tests, and a Python with
the klayout module ($PYTHON_EXE) draws the layout. Only a run whose last line reads SIGNOFF PASS
is signed off.

Negative resistance and frequency at the typical corner:

    make negres

The layouts, written to build/layout, their merged extraction in build/merged, and the
picture of them in doc/layout.png:

    make layout
    make merged
    make picture

All self-tests, the layouts and their merged extraction, then `signoff run` on every configuration in signoff/, side by
side, with each verdict printed:

    make check

Other targets run one bench at one corner (`make steady CORNER=ss_cold`, likewise drift,
slicer, powerup, bypass, restart, model and noise), `make mc` runs the mismatch rows, and
`make crossings` runs the shortest bench of each block at the crossings of the ranges and
writes doc/crossings.rst.

osc_check's testbench around the model and its reset test, in Icarus, and osc_check through
the kit's OpenROAD flow (sky130hd, slow and fast corners, into build/flow):

    make logic
    make flow

The model runs on its own in Icarus with any parameter file that the model bench writes
(model/tt.params is the one of the typical corner); model/startup_tb.sv is a start-up
testbench for it, and doc/datasheet.rst describes its use. The datasheet's curves are drawn
from the run folders of a `make check` by `python3 doc/plots.py RUN_NAME`, which needs
matplotlib.

## Layout of the repository

| path | contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top level sasxo with its estimated wires |
| layout/ | draw.py (layers, device primitives, floorplan), one module a drawn block, and the finger merger with its extraction configuration |
| benches/ | ngspice decks, the steady search, the model, noise and logic command benches, and the measurement scripts |
| signoff/ | the configurations (sasxo and one a drawn block), the locked limits and the pending list |
| crossings/ | the crossings runner and its configuration |
| model/ | the timed real-number model, its start-up testbench and the typical corner's parameter file |
| rtl/ | osc_check, the clock checker |
| flow/ | the OpenROAD flow script of osc_check, its configuration, constraints and report reader |
| tests/ | self-tests of the measurements; tests/cases holds their inputs, tests/faults the planted faults |
| doc/ | datasheet, design review, design failures, crossings, and the pictures with their scripts |
