# SASXO

SASXO is a 10 MHz Pierce crystal oscillator hard macro for SKY130 sensor chips, for 1.62 to
1.98 V and -40 to 85 C. An NMOS common-source stage with a PMOS current source drives the
crystal between xin and xout, and a res_high_po feedback resistor sets its bias. The core
current comes from a bias generator with a piecewise-linear temperature characteristic: a flat
base current plus a PTAT share that switches in above a cold breakpoint, so the
transconductance, and with it the negative resistance, stays flat over temperature. A peak
detector on xin steers current away from the core once the amplitude reaches its target. An
AC-coupled inverter comparator, biased from its own replica, slices xin into clk_out. MIM
capacitors on both pins set the load, with a 3-bit static trim. Its first user is a
plasma-wave receiver that clocks its switched-capacitor filter from clk_out.

```
            en                                      trim[2:0]   tm_margin
             |                                          |          |
 +-----------v--+        +-----------+   icore   +------v----------v--+
 |   bias_pwl   |  iref  |  amp_reg  |---------->|    pierce_core     |<---> xout
 | base + PTAT  |------->| peak det. |           | M1 x3, mirror x3,  |<---> xin
 | above Tb     |        +-----^-----+           | Rf; load_caps      |
 +--------------+              | xin             +--------------------+
                         +-----+-----+
 tm_bypass, ext_clk ---->|  slicer   |----> clk_out
                         +-----------+
```

## Results

Every figure below is from the schematic (transistors with estimated wire loads, no layout yet),
made by `signoff run signoff/sasxo.toml` at the three corners of the specification. The
worst case over the row's corners, supplies, temperatures and mismatch samples is given.

| row | figure | limit | worst | where |
|---|---|---|---|---|
| negres_normal | negative resistance, normal mode, lowest trim code | at least 300 ohm | 340 ohm | ss_cold, 85 C, 1.62 V |
| negres_margin | negative resistance, tm_margin | at least 90 ohm | 110.5 ohm | ss_cold, 85 C, 1.62 V |
| negres_normal_mc | the same, 30 mismatch runs | at least 300 ohm | 437.6 ohm | tt, sample 11 |
| negres_margin_mc | the same in tm_margin, 30 mismatch runs | at least 90 ohm | 143.6 ohm | tt, sample 28 |
| negres_drift | departure from the 27 C value, -40 to 85 C | at most 15% | 8.09% | ss_cold, 1.62 V |
| negres_drift_mc | the same, 30 mismatch runs | at most 15% | 7.91% | tt, sample 8 |
| frequency | .ac frequency at code 100 | within 100 ppm | +86.0 ppm (tt +5.0, ss_cold -45.7) | ff_hot |
| amplitude | regulated amplitude at xin | 0.4 to 0.8 Vpp | 0.508 to 0.632 Vpp (tt 0.594) | ss_cold, ff_hot |
| duty | slicer duty, 30 mismatch runs, 0.4 and 0.8 Vpp | 45 to 55% | 48.25 to 51.13% | tt, 0.4 Vpp |
| duty_steady | duty of the whole circuit | 45 to 55% | 49.08 to 50.70% | tt, ss_cold |
| supply | supply current while oscillating, 1.8 V, 27 C | at most 0.6 mA | 0.093 mA (tt 0.088) | ff process |
| function_typical | clk_out edges in 100 crystal cycles | 100 | 100 | tt |
| function | the same at every corner | 100 | 100 | all three |
| startup | settling after the supply ramp or en | at most 200 us | 78.2 us | ss_cold |
| bias_stability | core bias overshoot | at most 10% | 0.04% | ff_hot |
| bypass_passes | ext_clk edges lost in bypass | 0 | 0 | all three |
| bypass_quiet | clk_out with en and tm_bypass low | at most 0.18 V | 0 V | all three |

The model, osc_check and its flow are not built yet, so their rows (model_negres, model_overshoot,
model_squegging, logic_bench, logic_reset, flow_setup, flow_hold, flow_routed) and the stretch
rows (startup_time, phase_noise) are not measured. No layout is drawn yet, so no figure is from an
extracted layout, although several rows of the specification ask for one.

The benches print more than the rows judge. From the same run (schematic):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| negative resistance at code 100, corner temperature and supply (ohm) | 562 | 450 | 808 |
| normal-to-margin ratio at code 100 | 3.01 | 2.99 | 2.88 |
| xout trough while oscillating (V) | 0.214 | 0.343 | 0.126 |
| PMOS source-drain voltage at the xout crest (V) | 1.18 | 0.94 | 1.42 |
| motional current, peak (mA) | 0.428 | 0.399 | 0.415 |
| crystal drive power (uW) | 5.5 | 4.8 | 5.2 |
| supply current while oscillating (mA) | 0.089 | 0.065 | 0.165 |

Trim sweep at tt, frequency against code 100 (ppm), normal mode: 000 +106.7, 001 +75.1, 010 +47.2,
011 +22.3, 101 -20.2, 110 -38.5, 111 -55.1.

The crystal is the specification's Butterworth-Van Dyke model (60 ohm, 12 fF, 21.128 mH,
3 pF shunt). Negative resistance is the lowest over all eight trim codes. Frequency is the
.ac zero-reactance frequency at code 100, where the trim sweep spans from code 000 (highest)
to code 111 (lowest). Open items are listed in signoff/pending, which CI prints.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| xin, xout | analog | crystal; xin is the amplifier input |
| en | input | high enables every current; low leaves clk_out low unless tm_bypass is high |
| tm_margin | input | high cuts the core current and transconductance to one third (production margin test) |
| tm_bypass | input | high routes ext_clk to clk_out, whatever en is; a change while ext_clk runs can give one short pulse |
| ext_clk | input | external clock for bypass |
| trim0, trim1, trim2 | input | static load trim, 1 pF a step on each pin; code 100 is nominal |
| clk_out | output | clock into a sky130_fd_sc_hd buffer |

## Use

The tool `signoff` must be on the PATH, with ngspice and the SKY130 PDK under $PDK_ROOT.
Python 3 with NumPy and pytest runs the measurements and their self-tests. Only a run whose
last line reads SIGNOFF PASS is signed off.

Negative resistance and frequency at the typical corner:

    make negres

All self-tests, then `signoff run` on every configuration in signoff/:

    make check

Other targets run one bench at one corner (`make steady CORNER=ss_cold`, likewise drift,
slicer, powerup and bypass), and `make mc` runs the mismatch rows.

## Layout of the repository

| path | contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top level sasxo |
| benches/ | ngspice decks, the steady search and the measurement scripts |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | self-tests of the measurements; tests/cases holds their inputs |
| doc/ | design review table and design failures |
