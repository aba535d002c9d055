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

RESULTS_TABLE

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
