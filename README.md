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

Every figure below comes from one `make check` of the design as committed at 271e55d, run by
.ci/run on a clean clone, at the three corners of the specification (tt; ss, res and cap high,
1.62 V, -40 C; ff, res and cap low, 1.98 V, 85 C), except where a row says otherwise. The worst
case over each row's corners, supplies, temperatures and mismatch samples is given, with the
range of all values. The last column says what was simulated: the blocks taken from their
extraction (Magic, capacitance only, parallel fingers merged), where every other block, and
always the slicer, is its schematic and the wires between blocks are the floorplan's
estimates; the model, whose parameters the model bench takes from the same blocks at the same
corner; or the logic tools. That run took 26 minutes on 8 cores, and all five configurations
ended SIGNOFF PASS, sasxo with all 32 of its rows and both of its planted faults caught. The
datasheet, doc/datasheet.rst, gives the same run's figures with the design's description.

| configuration | row | worst | all values | limit | where | extracted |
|---|---|---|---|---|---|---|
| sasxo | negres_normal | 316.8 ohm | 316.8 to 623.1 | at least 300 | ss_cold, 85 C, 1.62 V, code 111 | all four |
| sasxo | negres_margin | 101.0 ohm | 101.0 to 210.2 | at least 90 | ss_cold, 85 C, 1.62 V | all four |
| sasxo | negres_normal_mc | 409.6 ohm | 409.6 to 464.8 | at least 300 | tt, sample 27 | all four |
| sasxo | negres_margin_mc | 130.9 ohm | 130.9 to 153.9 | at least 90 | tt, sample 27 | all four |
| sasxo | negres_drift | 7.65% | 1.14 to 7.65 | at most 15 | ss_cold, 1.62 V | all four |
| sasxo | negres_drift_mc | 7.66% | 1.14 to 7.66 | at most 15 | tt, sample 21 | all four |
| sasxo | frequency | +67.12 ppm | -52.75 to +67.12 (tt -5.05) | within 100 | ff_hot | all four |
| sasxo | duty | 48.18% | 48.18 to 50.10 | 45 to 55 | tt, 0.4 Vpp, sample 8 | none (slicer bench) |
| sasxo | startup | 71.78 us | 31.28 to 71.78 | at most 200 | ss_cold | all four |
| sasxo | bias_stability | 6.31% | 0.71 to 6.31 | at most 10 | ff_hot (en toggled) | all four |
| sasxo | amplitude | 0.504 Vpp | 0.504 to 0.605 (tt 0.577) | 0.4 to 0.8 | ss_cold | all four |
| sasxo | duty_steady | 49.09% | 49.09 to 49.68 | 45 to 55 | ff_hot | all four |
| sasxo | supply | 0.097 mA | 0.088 to 0.097 | at most 0.6 | ff, 1.8 V, 27 C | all four |
| sasxo | function_typical | 100 edges | 100 | 100 | tt | all four |
| sasxo | function | 100 edges | 100 at each corner | 100 | all three | all four |
| sasxo | running_frequency | -74.46 ppm | -74.46 to +3.24 (tt -38.09) | within 100 | ss_cold | all four |
| sasxo | restart_duty | 0.061 us | 0.002 to 0.061 | at most 0.5 | ff_hot | all four |
| sasxo | disabled_gate_stress | 1.34 V | 1.24 to 1.34 | at most 1.98 | ff_hot (comparator pfet) | all four |
| sasxo | disabled_drain_stress | 1.58 V | 1.51 to 1.58 | at most 1.98 | ss_cold (comparator nfet) | all four |
| sasxo | enable_follower_stress | 1.56 V | 1.44 to 1.56 | at most 1.98 | ss_cold | all four |
| sasxo | enable_follower_stress_ss_high | 1.93 V | 1.93 | at most 1.98 | ss_cold, 1.98 V (drain to source) | all four |
| sasxo | bias_stability_ff_low | 4.42% | 4.42 | at most 10 | ff_hot, 1.62 V | all four |
| sasxo | bypass_passes | 0 edges | 0 at each corner | 0 | all three | all four |
| sasxo | bypass_quiet | 0 V | 0 at each corner | at most 0.18 | all three | all four |
| sasxo | model_negres | 0.04% | 0.03 to 0.04 | at most 10 | tt and ff_hot, worst of 8 codes in both modes | model against all four |
| sasxo | model_overshoot | 0.00% | 0 at each corner | at most 20 | all three | model |
| sasxo | model_squegging | 0.001% | 0 to 0.001 | at most 2 | tt | model |
| sasxo | startup_time (stretch) | 2.168 ms | 1.199 to 2.168 (tt 1.701) | at most 3 | ss_cold | model |
| sasxo | phase_noise (stretch) | -130.66 dBc/Hz | -132.34 to -130.66 | at most -120 | tt, an estimate | all four, .noise |
| sasxo | logic_bench | 0 failures | 0 | 0 | no corner | Icarus, model at tt |
| sasxo | logic_reset | 0 outputs | 0 | 0 | no corner | Icarus |
| sasxo | flow_setup | 94.86 ns | 94.86 | at least 0 | slow corner, clk_osc | OpenROAD, routed |
| sasxo | flow_hold | 0.092 ns | 0.092 | at least 0 | fast corner, clk_osc | OpenROAD, routed |
| sasxo | flow_routed | 0 violations | 0 | 0 | no corner | OpenROAD, routed |
| pierce_core | negres_normal | 350.9 ohm | 350.9 to 634.8 | at least 300 | ss_cold | pierce_core |
| load_caps | frequency | +69.89 ppm | -51.16 to +69.89 | within 100 | ff_hot | load_caps |
| bias_pwl | startup | 69.63 us | 30.57 to 69.63 | at most 200 | ss_cold | bias_pwl |
| amp_reg | amplitude | 0.501 Vpp | 0.501 to 0.612 | 0.4 to 0.8 | ss_cold | amp_reg |

signoff/sasxo.toml carries every row of the specification and the project's own rows
(bypass, restart, running frequency, and two crossings of the ranges kept as rows); each block's configuration carries its one locked row
with that block alone extracted, and passes DRC (the kit's KLayout deck and Magic) and LVS.
The planted faults are caught in that run: vgs_kick_open (bias_pwl, startup), xout_strap_across_xin
(load_caps, LVS), hold_cap_too_large (sasxo, model_overshoot 81 to 99% at the three corners) and
osc_ok_kept_on_mode_change (sasxo, three failed checks of logic_bench). signoff/pending, which CI
prints, holds three open items: the 1 ms supply ramp of the crossings run, the model's
self-test that asks for squegging (a listed miss), and the low-frequency noise that the phase
noise estimate leaves out.

The benches print more than the rows judge. From the same run, all four blocks extracted,
at each corner's own temperature and supply:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| negative resistance at code 100 (ohm) | 525.7 | 420.4 | 740.1 |
| normal-to-margin ratio at code 100 | 3.05 | 3.02 | 2.92 |
| .ac frequency at code 100 (ppm) | -5.05 | -52.75 | +67.12 |
| supply current at the operating point, crystal at rest (uA) | 181 | 115 | 365 |

Trim sweep at tt, frequency against code 100 (ppm), normal mode, from the same run: 000 +98.9,
001 +69.7, 010 +44.0, 011 +20.9, 101 -18.9, 110 -36.1, 111 -51.8.

From steady in the same run: the xout trough is 0.231 V at tt, 1.18 V stays across the PMOS at
the xout crest, and the crystal carries 0.42 mA peak, 5.3 uW, at tt.

The crystal is the specification's Butterworth-Van Dyke model (60 ohm, 12 fF, 21.128 mH,
3 pF shunt). Negative resistance is the lowest over all eight trim codes. The frequency row is
the .ac zero-reactance frequency at code 100; the running frequency is steady's, from the
zero crossings of the motional current over 50 cycles at a step of T/1000, which reads
3.3 ppm low. The crossings of the ranges, run outside CI, are in doc/crossings.rst.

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
| en | input | high enables every current; low leaves clk_out and clk_ready low unless tm_bypass is high |
| tm_margin | input | high cuts the core current and transconductance to one third and opens the release gate (production margin test) |
| tm_bypass | input | high routes ext_clk to clk_out, whatever en is; a change while ext_clk runs can give one short pulse |
| ext_clk | input | external clock for bypass |
| trim0, trim1, trim2 | input | static load trim, 1 pF a step on each pin; code 100 is nominal with 2 pF of board stray on each pin |
| clk_out | output | clock into a sky130_fd_sc_hd buffer; held low from en until the release, then whole cycles only |
| clk_ready | output | high once the release gate has opened; low at once when the amplitude is lost or en falls |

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
