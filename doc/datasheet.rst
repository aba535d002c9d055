SASXO datasheet
===============

SASXO is a 10 MHz Pierce crystal oscillator hard macro for SKY130 sensor chips, for 1.62 to
1.98 V and -40 to 85 C. An NMOS common-source stage of three equal units, fed by a PMOS
mirror, drives the crystal between xin and xout, and a 1.5 Mohm res_high_po feedback resistor
sets its bias. The core current comes from a bias generator with a piecewise-linear
temperature characteristic: a flat base current, plus a PTAT share that is released above a
cold breakpoint, so the transconductance, and with it the negative resistance, stays within
11.66% of its 27 C value from -40 to 85 C (13.54% over mismatch, extracted, run at c837bdf).
A PMOS peak detector on xin, AC-coupled and in its own n-well, steers current away from the
core once the amplitude reaches its target, and a matched replica sets the zero point. An AC-coupled inverter comparator, biased through
res_high_po from its own replica, slices xin into clk_out. MIM capacitors on both pins set
the load, with a 3-bit static trim.

The macro's first user is a plasma-wave receiver, which clocks its switched-capacitor filter
from clk_out. A separate synthesised checker, osc_check, watches clk_out against an on-chip
reference and raises osc_ok once the frequency is in band.

::

                en                                      trim[2:0]   tm_margin
                 |                                          |          |
     +-----------v--+        +-----------+   icore   +------v----------v--+
     |   bias_pwl   |  iref  |  amp_reg  |---------->|    pierce_core     |<---> xout
     | base + PTAT  |------->| peak det. |           | M1 x3, mirror x3,  |<---> xin
     | above Tb     |        +-----^-----+           | Rf; load_caps      |
     +--------------+              | xin             +--------------------+
                             +-----+-----+
     tm_bypass, ext_clk ---->|  slicer   |----> clk_out ----> osc_check ----> osc_ok
                             +-----------+

The crystal is the specification's Butterworth-Van Dyke model: 60 ohm motional resistance,
12 fF motional capacitance, 21.128 mH, 3 pF shunt capacitance, a series resonance of
9.99539 MHz and a Q of about 22,000, rated at 10.0000 MHz into 10 pF. Negative resistance
is the real part of the circuit's impedance seen by the motional branch, shunt capacitance
included.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - xin, xout
     - analog
     - crystal; xin is the amplifier input and the detector's and slicer's input
   * - en
     - input
     - high enables every current. It must be low while the supply ramps and rise once the
       supply is steady: with en high during the ramp, amp_ok, clk_ready and clk_out assert
       with the crystal at rest, and clk_out can stay high until the crystal starts. Low
       leaves clk_out low unless tm_bypass is high
   * - tm_margin
     - input
     - high cuts the core current and transconductance to one third (production margin test)
   * - tm_bypass
     - input
     - high routes ext_clk to clk_out whatever en is; a change while ext_clk runs can give one
       short pulse
   * - ext_clk
     - input
     - external clock for bypass
   * - trim0, trim1, trim2
     - input
     - static load trim, about 1 pF a step on each pin; code 100 is nominal
   * - clk_out
     - output
     - clock into one sky130_fd_sc_hd buffer input; low from en until the release after en
       rises on a steady supply, then whole cycles only
   * - clk_ready
     - output
     - high once the release gate has opened after en rises on a steady supply; low at once
       when amp_ok falls or en falls

osc_check is a separate block:

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - clk_ref
     - input
     - free-running on-chip reference, 1 MHz nominal (0.71 to 1.40 MHz accepted)
   * - rst_n
     - input
     - asynchronous reset, active low
   * - en, tm_margin, tm_bypass
     - input
     - the macro's own controls, synchronised inside
   * - clk_osc
     - input
     - SASXO's clk_out
   * - osc_ok
     - output
     - high once a whole window of clk_osc has counted in band

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Range
   * - supply
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 85 C
   * - process corners signed off
     - tt (1.8 V, 27 C); ss with poly resistors and capacitors high (1.62 V, -40 C); ff with
       them low (1.98 V, 85 C); each with the supply and temperature ranges where a row asks
   * - crystal
     - 10 MHz, 60 ohm, 12 fF, 21.128 mH, 3 pF shunt, 10 pF rated load
   * - clk_out load
     - one sky130_fd_sc_hd__buf_2 input and 20 fF of wire
   * - board stray on each crystal pin
     - 2 pF to vss nominal (pad, ESD, package lead and trace), in every bench; the trim
       recentres 0 to 4 pF (see Board stray and trim)

Specification and achieved figures
----------------------------------

Every figure in this section comes from one ``make check`` of commit c837bdf, run by .ci/run
in a clean clone, unless a row says otherwise. pierce_core, load_caps, bias_pwl and amp_reg ended SIGNOFF PASS there. sasxo met every row but release_runts and release_withdrawn, which stand in signoff/pending, and caught both planted faults. The worst value over each
row's corners, supplies, temperatures and mismatch samples is given, with where it occurs.
"Extracted" means the transistors with the four drawn blocks (pierce_core, amp_reg, bias_pwl,
load_caps) from their Magic extraction, capacitance only, and the slicer and the wires between
blocks as schematic estimates. Every bench with the crystal pins carries 2 pF of board stray
on each pin. "Model" means the timed real-number model with parameters from the extracted
blocks at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 26 22

   * - Row
     - Limit
     - Worst
     - Where
     - From
   * - negres_normal
     - >= 300 ohm
     - 371.9 ohm
     - ss_cold, 27 C, 1.62 V
     - extracted, .ac
   * - negres_margin
     - >= 90 ohm
     - 123.5 ohm
     - ss_cold, 27 C, 1.62 V
     - extracted, .ac
   * - negres_normal_mc
     - >= 300 ohm
     - 363.7 ohm
     - ss_cold, 85 C, 1.62 V, sample 5 of 30
     - extracted, .ac
   * - negres_margin_mc
     - >= 90 ohm
     - 119.9 ohm
     - ss_cold, 85 C, 1.62 V, sample 5 of 30
     - extracted, .ac
   * - negres_drift
     - <= 15 %
     - 11.66 %
     - ff_hot, 1.98 V
     - extracted, .ac
   * - negres_drift_mc
     - <= 15 %
     - 13.54 %
     - ff_hot, 1.62 V, sample 26 of 30
     - extracted, .ac
   * - frequency
     - within 100 ppm
     - +70.17 ppm
     - ff_hot (tt +12.32, ss_cold -43.66)
     - extracted, .ac
   * - amplitude
     - 0.4 to 0.8 Vpp
     - 0.527 Vpp
     - ss_cold (tt 0.614, ff_hot 0.633)
     - extracted, transient
   * - duty
     - 45 to 55 %
     - 52.57 %
     - ff_hot, 0.4 Vpp, sample 25 of 30
     - slicer schematic, transient
   * - duty_steady
     - 45 to 55 %
     - 51.19 %
     - ff_hot
     - extracted, transient
   * - supply
     - <= 0.6 mA
     - 0.097 mA
     - ff, 1.8 V, 27 C
     - extracted, transient
   * - function_typical, function
     - 100 edges
     - 100 edges
     - every corner
     - extracted, transient
   * - startup
     - <= 200 us
     - 70.83 us
     - ss_cold
     - extracted, transient
   * - bias_stability
     - <= 10 %
     - 8.72 %
     - ff_hot, en toggled
     - extracted, transient
   * - model_negres
     - <= 10 %
     - 0.06 %
     - ss_cold and ff_hot, worst of 8 codes in both modes
     - model against extracted .ac
   * - model_overshoot
     - <= 20 %
     - 0.00 %
     - every corner
     - model
   * - model_squegging
     - <= 2 %
     - 0.002 %
     - ff_hot
     - model
   * - startup_time (stretch)
     - <= 3 ms
     - 1.928 ms
     - ss_cold (tt 1.371, ff_hot 1.173)
     - model
   * - phase_noise (stretch)
     - <= -120 dBc/Hz
     - -129.01 dBc/Hz without the up-converted term; unmet with it (about -117 at tt,
       open-loop side estimate; listed)
     - tt, an estimate
     - extracted, .noise
   * - logic_bench
     - 0 failures
     - 0
     - no corner
     - Icarus, around the model at tt
   * - logic_reset
     - 0 outputs
     - 0
     - no corner
     - Icarus
   * - flow_setup
     - >= 0 ns
     - 94.86 ns
     - slow corner, clk_osc
     - OpenROAD, routed
   * - flow_hold
     - >= 0 ns
     - 0.092 ns
     - fast corner, clk_osc
     - OpenROAD, routed
   * - flow_routed
     - 0 violations
     - 0
     - no corner
     - OpenROAD, routed

The project's own rows, held in the same run:

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 26 22

   * - Row
     - Limit
     - Worst
     - Where
     - From
   * - negres_stray_high
     - >= 300 ohm
     - 346.6 ohm
     - ss_cold, 85 C, 1.62 V, 4 pF a pin
     - extracted, .ac
   * - duty_release
     - 45 to 55 %
     - 53.46 %
     - ff_hot, 0.27 Vpp, sample 25 of 30
     - slicer schematic, transient
   * - release_early_edges
     - 0 edges
     - 0
     - every corner
     - qualify bench, transient
   * - release_runts
     - 0 pulses
     - 3 (unmet)
     - ff_hot (0 at tt and ss_cold)
     - qualify bench, transient
   * - release_amplitude
     - 0.27 to 0.34 Vpp
     - 0.3354 Vpp
     - ss_cold (tt 0.3290, ff_hot 0.3242)
     - qualify bench, transient
   * - release_withdrawn
     - 1 fall
     - 4 (unmet)
     - ff_hot (1 at tt and ss_cold)
     - qualify bench, transient
   * - running_frequency
     - within 100 ppm
     - -68.67 ppm
     - ss_cold (tt -34.67, ff_hot +3.21)
     - extracted, transient at T/1000
   * - bias_stability_ff_low
     - <= 10 %
     - 5.99 %
     - ff_hot at 1.62 V
     - extracted, transient
   * - bypass_passes
     - 0 edges
     - 0
     - every corner
     - extracted, transient
   * - bypass_quiet
     - <= 0.18 V
     - 0 V
     - every corner
     - extracted, transient

The restart and tm_margin rows of the same run:

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 26 22

   * - Row
     - Limit
     - Worst
     - Where
     - From
   * - restart_duty
     - <= 0.5 us
     - 0 us
     - every corner
     - extracted, transient
   * - release_latency
     - <= 25 us
     - 12.88 us
     - ss_cold (tt 10.97, ff_hot 9.67)
     - extracted, transient
   * - disabled_gate_stress
     - <= 1.98 V
     - 1.53 V
     - ss_cold, comparator pfet
     - extracted, transient
   * - disabled_drain_stress
     - <= 1.98 V
     - 0.85 V
     - ss_cold, detector follower
     - extracted, transient
   * - enable_follower_stress
     - <= 1.98 V
     - 1.57 V
     - ss_cold
     - extracted, transient
   * - enable_follower_stress_ss_high
     - <= 1.98 V
     - 1.93 V
     - ss_cold at 1.98 V
     - extracted, transient
   * - function_margin
     - 100 edges
     - 100 edges
     - ss_cold, tm_margin
     - extracted, transient
   * - duty_margin
     - 45 to 55 %
     - 49.60 %
     - ss_cold, tm_margin
     - extracted, transient


At each corner's own supply and temperature, from the same run:

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - negative resistance at code 100 (ohm)
     - 642.2
     - 465.7
     - 754.2
   * - normal-to-margin ratio at code 100
     - 2.92
     - 2.98
     - 2.88
   * - supply current at rest, crystal not oscillating (uA)
     - 204
     - 147
     - 242
   * - supply current while oscillating (mA)
     - 0.094
     - 0.086
     - 0.097
   * - regulated amplitude at xin (Vpp)
     - 0.614
     - 0.527
     - 0.633
   * - core current at regulation, from the noise bench (uA)
     - 51.7
     - 37.4
     - 36.8
   * - motional current (mA peak) and drive (uW)
     - 0.443, 5.9
     - 0.411, 5.1
     - 0.420, 5.3
   * - xout trough (V) and PMOS Vsd at the xout crest (V)
     - 0.204, 1.18
     - 0.333, 0.94
     - 0.131, 1.42
   * - clk_out duty cycle, whole circuit (%)
     - 50.51
     - 49.78
     - 51.19

Modes
-----

Normal operation (en high, tm_margin and tm_bypass low).
   The core runs from the bias generator's current, and the detector takes current away
   from it as the amplitude grows. At tt the amplitude at xin settles at 0.61 Vpp and the
   whole macro draws 0.094 mA (steady, extracted, run at c837bdf). clk_out stays low until
   the release (see Release of the clock).

Margin test (tm_margin high).
   Two of the three mirror output units and two of the three M1 units are switched off at
   their sources, so the current density stays the same and both the current and the
   transconductance fall to one third (normal-to-margin ratio 2.88 to 2.98). A part that starts
   in this mode has a transconductance margin of three. The release gate is open in this
   mode, so the slicer is seen at the unregulated amplitude (about 0.33 Vpp at ss_cold).

Bypass (tm_bypass high).
   ext_clk passes to clk_out through the slicer's multiplexer whatever en is. A change of
   tm_bypass while ext_clk runs can give one short pulse on clk_out, and osc_check holds osc_ok
   low in bypass.

Disabled (en low).
   Every current is off, amp_ok and the release gate are cleared, and clk_out and clk_ready
   are low unless tm_bypass is high. The detector's hold node and follower gate are parked at
   vdd and the comparator input at its replica's level, so that a restart with the crystal
   still ringing releases whole cycles once the bias-ready timer has run (restart_duty,
   release_latency). The crystal rings down with a time constant of about 0.7 ms
   (2 Lm / Rm); in the 10 us disabled window of the restart bench no AC-coupled device saw
   more than 1.53 V between any two terminals (run at c837bdf).

Trim
----

The trim switches add about 1 pF a step to each pin. Code 100 is nominal; code 000 gives the
least load and the highest frequency. Frequencies are the .ac zero-reactance frequency against
10 MHz at each corner's own supply and temperature, and the negative resistance is at tt,
from the negres bench of the clean-clone run at c837bdf (extracted, 2 pF of board stray on each pin).

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Code
     - tt (ppm)
     - ss_cold (ppm)
     - ff_hot (ppm)
     - Rn at tt (ohm)
   * - 000
     - +124.10
     - +48.83
     - +196.47
     - 841.2
   * - 001
     - +90.79
     - +21.43
     - +158.96
     - 784.7
   * - 010
     - +61.66
     - -2.63
     - +126.08
     - 733.2
   * - 011
     - +35.68
     - -24.20
     - +96.67
     - 685.9
   * - 100
     - +12.32
     - -43.66
     - +70.17
     - 642.2
   * - 101
     - -8.67
     - -61.27
     - +46.35
     - 602.4
   * - 110
     - -27.56
     - -77.20
     - +24.95
     - 566.1
   * - 111
     - -44.76
     - -91.78
     - +5.46
     - 532.8

The frequency that the receiver sees is the running frequency, below the .ac figure because
regulation lowers the core's transconductance: -34.67 ppm at tt, -68.67 at ss_cold and +3.21
at ff_hot at code 100 (steady, extracted, same run). A trim table taken from .ac is therefore
off by about 47 ppm at tt. The running frequency was simulated at code 100 only. At ff, 27 C,
1.98 V, a point that no row judges, the .ac frequency at code 100 reads +88.65 ppm.

Board stray and trim
--------------------

The fixed load capacitors are 2 pF smaller on each pin than the load needs, because the board
adds about that much from each pin to ground. One pF more on both pins lowers the frequency by
about 19 ppm and the negative resistance by about 5%. The table below gives, for 0, 2 and
4 pF on each pin, the .ac and the running frequency at code 100 and the code that brings the
running frequency nearest 10 MHz. The running frequency at a code other than 100 is the .ac
figure moved by the offset that steady measures at 2 pF and code 100 at that corner, an
estimate.

.. include:: stray.rst

With the recentring code the estimated running frequency lies within 23 ppm of 10 MHz at every
corner from 0 to 4 pF on each pin, the worst case being ss_cold at 4 pF, where it needs all
of code 000. That is the stray range stated for the macro.

Release of the clock
--------------------

When en rises on a steady supply, clk_out stays low from en until the amplitude is good, and
is then released without a runt.
amp_reg compares its detector node hold with its replica string and asserts amp_ok, with
hysteresis, once xin's amplitude passes the release threshold. The slicer takes a defined
current from bias_pwl (islice) for its comparator, replica and first gain stage, and a
bias-ready timer, a 3 pF capacitor precharged while en is low and discharged by a copy of
islice, runs for 9 to 13 us after en. Once amp_ok is high and the timer has run, two
flip-flops clocked on falling edges of sliced open the gate, so its enable changes only while
sliced is low and the first pulse is whole. clk_ready rises with the gate and falls at once
with amp_ok. en low clears amp_ok and the gate. While tm_margin is high the gate is open, so a
production tester sees the slicer itself at the low amplitudes of that mode. Bypass is not
gated.

The threshold is set for a start-up ramp of 0.0275 Vpp per us (1 mVpp to 0.55 Vpp over 200
cycles), where amp_ok rises at 0.324 to 0.329 Vpp at the three corners and the first released
edge comes at 0.324 to 0.335 Vpp (qualify bench, run at c837bdf). The detector follows
the amplitude with a time constant of about 1.5 us, so on a slow ramp (0 to 0.45 Vpp over
90 us) it rises at 0.253 to 0.278 Vpp over the corners, supplies and temperatures, and falls
below 0.7 of its rising level (0.23 of it at tt, 85 C). These figures come from scratch decks
of amp_reg extracted with bias_pwl, run outside CI at commit 39cc28b.

Start-up
--------

After the supply ramp (10 us, en high) the bias currents, xin and the slicer input are within
2% of their final values after 44.1 us at tt, 70.8 us at ss_cold and 30.8 us at ff_hot, with
the core bias overshooting by 1.1, 0.6 and 7.1%; with en toggled after the supply is up the
overshoot is at most 8.7% (ff_hot) and the settling 14.5 us (powerup, extracted, run at
c837bdf). With en high during the ramp the release is not clean (see en). The crystal then
builds up from noise. From a 10 uV kick across the motional capacitance the model
reaches 90% of its final amplitude in 1.70 ms at tt, 2.17 ms at ss_cold and 1.20 ms at
ff_hot, and in tm_margin mode in 6.9, 9.6 and 4.0 ms (model bench of the clean-clone run at 271e55d, before the margin and release changes; the
tm_margin starts were run on that run's parameter files with model/startup_tb.sv). At the
90 ohm floor of negres_margin the envelope grows with a time constant of 1.4 ms
(2 Lm / (Rn - Rm)), and no run gives the length of such a start.

When en rises with the crystal still ringing after 10 us disabled, clk_out stays low until the
release, 9.67 us after en at ff_hot, 10.97 us at tt and 12.88 us at ss_cold, and every cycle
from the first released edge on has a duty of 45 to 55% (restart, extracted, run at c837bdf).

Model
-----

model/sasxo_model.sv is a timed real-number SystemVerilog model of the macro with the crystal
inside, for Icarus (``iverilog -g2012``) or any simulator with real variables. It has the
macro's digital pins (en, tm_margin, tm_bypass, ext_clk, trim0 to trim2, clk_out) and gives
the amplitude at xin as a real output (xin_pp, V peak to peak). It carries three states: the
envelope of the motional current, the detector's hold node and the steered core current.
Every 200 ns it does the following:

1. Hold moves towards its level for the present amplitude, H(A), with the detector's time
   constant, the hold capacitance over the node's conductance at that amplitude.
2. The core current is the steering pair's transfer of hold, F(hold).
3. The pins' network gives Z = (Y1 + Y2 + gm) / (Y1 Y2 + Y0 (Y1 + Y2 + gm)), where Y1 and Y2
   are the core's, the load capacitors' and the other blocks' admittances from xin and xout
   to ground, Y0 the admittance across the pins with C0, and gm the core's transconductance
   at the core current and mode. With real capacitors and gm this is Rn = gm C1 C2 /
   ((gm C0e)^2 + w^2 (C1 C2 + C0e (C1 + C2))^2).
4. The envelope grows as exp((Rn - Rm) t / (2 Lm)), with Rn = -Re Z, from a 10 uV kick
   across the motional capacitance when en rises. The amplitude at xin is twice the motional
   current times abs(Y2 / (Y1 Y2 + Y0 (Y1 + Y2 + gm))).
5. clk_out toggles at the zero-reactance frequency, w Lm - 1 / (w Cm) + Im Z = 0, once the
   amplitude at xin passes 50 mVpp, a slicer threshold that no bench measures.

With en low the core current is zero and the envelope decays through Rm and the pins' losses.
The parameter file holds the crystal, the core's pi network (gm and the admittance of each
branch) against core current for each mode, the load capacitors' network for each trim code,
the other blocks' loading of the pins, the tables H(A) and F(hold), and the hold
capacitance. The model bench (``make model``) writes it at each corner from the transistor
level, with the four drawn blocks extracted:

- .ac of pierce_core alone, with icore forced from 2% to 130% of its rest current, normal and
  margin, gives the core's two-port at 10 MHz and from it the pi network;
- .ac of load_caps alone at each code, and of amp_reg, the slicer and the wires, gives the
  other admittances;
- a dc sweep of hold, forced, gives F; with xin driven at 0 to 1 Vpp, a search for the hold
  level at which the forced node draws no mean current gives H and the node's conductance;
  the charge of a 10 mV step of the forced level gives the hold capacitance.

Hold is forced through a resistor with a 40 ns time constant, which keeps the ripple that the
follower leaves on it. The model's own Rn from these block figures is compared with the .ac
Rn of the whole circuit, at each corner, for all eight codes in both modes.

.. list-table:: Model against the transistors, from the model and steady benches of the clean-clone run at 271e55d, before the margin and release changes and without the board stray
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - core current at rest, into icore (uA)
     - 9.42
     - 7.42
     - 13.56
   * - hold capacitance (pF) and decay time constant at 0.6 Vpp (us)
     - 4.13, 1.65
     - 4.63, 2.08
     - 3.67, 1.28
   * - Rn at code 100, model / extracted .ac (ohm)
     - 525.5 / 525.7
     - 420.2 / 420.3
     - 744.6 / 744.6
   * - Rn at code 100 with tm_margin, model / extracted .ac (ohm)
     - 172.3 / 172.3
     - 139.1 / 139.1
     - 255.4 / 255.4
   * - worst Rn error over 8 codes and both modes (%)
     - 0.04
     - 0.03
     - 0.04
   * - zero-reactance frequency at rest, model / extracted .ac (ppm)
     - -5.22 / -5.05
     - -52.84 / -52.69
     - +67.41 / +67.63
   * - running frequency, model / steady (ppm)
     - -37.01 / -38.09
     - -71.09 / -74.46
     - +3.03 / +3.24
   * - regulated amplitude at xin, model / steady (Vpp)
     - 0.717 / 0.577
     - 0.627 / 0.504
     - 0.760 / 0.605
   * - current into icore at regulation, model / noise bench (uA)
     - 0.91 / 3.10
     - 0.87 / 2.52
     - 0.81 / 2.25
   * - start-up to 90% from a 10 uV kick (ms)
     - 1.70
     - 2.17
     - 1.20

The model uses the small-signal transconductance of the core at the steered current. The
large-signal compression of M1 is left out, so the model regulates where the small-signal Rn
equals Rm, at about a third of the transistors' core current and a higher amplitude. Its
regulated amplitude reads high by 0.12 to 0.16 Vpp, and its running frequency is within
3.4 ppm of steady's. The detector is first order in both directions, so a hold node that is
too slow shows as overshoot and ringing, not as sustained squegging: with the hold capacitor
100 times larger (the planted fault hold_cap_too_large, 348 to 435 pF extracted, a decay time
constant of 116 to 189 us) the model overshoots by 81 to 99% at the three corners.

To run the model in a testbench, instantiate it with the parameter file::

    sasxo_model #(.PARAMETERS("model/tt.params")) oscillator (
        .en(en), .tm_margin(tm_margin), .tm_bypass(tm_bypass), .ext_clk(ext_clk),
        .trim0(trim[0]), .trim1(trim[1]), .trim2(trim[2]),
        .clk_out(clk_out), .xin_pp(xin_pp));

and compile it with ``iverilog -g2012`` and the timescale of the file (1 ns / 1 fs). A
parameter file for another corner is model.params in the model bench's run folder. A
missing or garbled file stops the simulation with a fatal error.

Clock checker
-------------

rtl/osc_check.sv is synthesisable SystemVerilog. A free-running 7-bit divider in the clk_osc
domain, reset asynchronously from rst_n and en, gives a square wave at clk_osc / 128 that a
two-flop synchroniser brings into clk_ref. After en rises the checker waits SETTLE cycles of
clk_ref, then counts rising edges of the synchronised wave in windows of WINDOW cycles with a
saturating 9-bit counter, and sets osc_ok at the end of a window whose count lands in band. It
goes on counting window after window and clears osc_ok on a window out of band. A change of
tm_margin or tm_bypass clears osc_ok and restarts SETTLE, and osc_ok stays low in bypass.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Parameter
     - Default
     - Reason
   * - SETTLE
     - 30000 (30 ms)
     - for a slow tm_margin start; at 90 ohm the envelope time constant is 1.4 ms, and no
       run gives that start's length
   * - WINDOW
     - 2048 (2.048 ms)
     - 160 edges at 10 MHz, so one edge of uncertainty is under 1%
   * - DIVIDER_BITS
     - 7
     - each half period of the wave is over three clk_ref cycles at twice the frequency
   * - band
     - 114 to 226 edges
     - geometric midpoints towards half and twice the nominal count, so a clk_ref from 0.71
       to 1.40 MHz passes 10 MHz in every window and rejects 5 and 20 MHz; at 1.41 MHz
       10 MHz fails about half its windows

osc_ok rises 32.05 ms after en or a mode change with a running oscillator. The logic bench
(``make logic``) runs the checker in Icarus around the model at tt and checks osc_ok in a normal
start, a tm_margin start with en low for 10 ms, a change of tm_margin and of tm_bypass while
osc_ok is high (ext_clk running in bypass), en falling in a window, and, with clocks of its
own, an oscillator stopped and restarted at the same phase of a later window, twice, half and
4.17 times the frequency, and a dead oscillator. A reset test counts unknown outputs after
reset.

In the clean-clone run at c837bdf the logic bench reported no failed check and no unknown output after reset
(66 s of CPU). The flow script (``make flow``) takes osc_check through the kit's stock
OpenROAD flow on sky130hd with the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
libraries, a 5% derate on cells and nets and a 0.1 ns hold margin, clk_ref constrained at
1000 ns and clk_osc at 100 ns as asynchronous clocks. The routed block is 80 x 80 um with
2457 um2 of cells (52% utilisation). Its worst setup slack is 94.86 ns (slow, clk_osc), its
worst hold slack 0.092 ns (fast, clk_osc), and the router and antenna checks report no
violation. The planted fault osc_ok_kept_on_mode_change, in which osc_ok is not cleared on a
change of tm_margin, gives three failed checks.

Production margin test
----------------------

With tm_margin high the core has one third of its current and transconductance, and
negres_margin requires at least 90 ohm in this mode at every corner, supply, temperature and
mismatch sample, against the crystal's 60 ohm. A production test asserts tm_margin and en,
waits for osc_ok (one window after SETTLE, 32 ms after en), and passes a part whose osc_ok
rises. Such a part starts with a transconductance margin of three in normal mode. SETTLE is
set for a slow start at the 90 ohm floor, whose length no run gives. The model starts in
tm_margin mode in 6.9 ms at tt, 9.6 ms at ss_cold and 4.0 ms at ff_hot, and the extracted Rn
in this mode is at least 101.0 ohm over the ranges and 130.9 ohm over 30 mismatch samples.

Phase noise
-----------

ngspice has no periodic noise analysis and its devices are silent in a transient, so the
phase noise is an estimate. The noise bench (``make noise``) drives the pins with the regulated
motional current of 0.42 mA peak until the core current settles, holds the detector's node
where it sits, and runs .noise of the voltage across the pins with the motional arm open and
C0 in place. Every device makes its noise, the poly resistors included (a res_high_po alone
gives exactly 4kTR at -40, 27 and 85 C). With that EMF density S in series with the motional
arm, the carrier as the EMF that drives the loop resistance R = Rm at the motional current I,
Pc = (I R)^2 / 2, and the loaded QL = 2 pi f0 Lm / R, Leeson's form (D. B. Leeson, "A simple
model of feedback oscillator noise spectrum", Proc. IEEE, 1966) gives
L(fm) = 10 log10[(S / 2 Pc) (1 + (f0 / (2 QL fm))^2)]. At 1 kHz the offset is beyond f0 /
(2 QL), about 226 Hz, so the floor term sets the figure.

.. list-table:: Phase noise estimate, from the noise bench of the run above (extracted, .noise)
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - core current at the noise point (uA)
     - 41.3
     - 32.2
     - 31.4
   * - noise EMF of the circuit, and with Rm (nV/rtHz)
     - 7.14, 7.21
     - 6.01, 6.07
     - 5.83, 5.93
   * - loaded Q
     - 22125
     - 22125
     - 22125
   * - phase noise at 1 kHz (dBc/Hz)
     - -130.66
     - -132.15
     - -132.34

The estimate leaves out low-frequency noise of the core current, which the transconductance
turns into frequency noise. An open-loop side estimate (the .ac frequency's sensitivity to
the mirror gate voltage times the .noise of icore at 1 kHz) gives about -117 dBc/Hz at 1 kHz at
tt and ss_cold and -125 at ff_hot. The amplitude loop, open in that estimate, should lower it,
but this is not shown, and an item stays open for it in signoff/pending
(phase_noise_upconversion). The
noise is taken as stationary over the cycle, the slicer's own noise is linearised at its trip
point, and AM-to-PM conversion is left out.

What is not signed off
----------------------

The following is not signed off, or was not run:

- A supply ramp with en high raises amp_ok and clk_ready and gives clk_out edges with the
  crystal at rest, and clk_out can then stay high until the crystal starts (see en).
- The release of the clock is not clean at ff_hot. In the qualify bench, clk_out shows 3
  phases shorter than 45% of the period after the release and clk_ready falls 4 times
  instead of once (release_runts and release_withdrawn in signoff/pending). The slicer's
  release flip-flops settle in a state that depends on the simulator's time step where a
  sliced edge is crossed in one step, so the benches that carry them time their edges finely
  (trtol=1), and the clean result at tt and ss_cold is not yet a proof of robust logic.
- amp_ok is set for the start-up ramp rate of the qualify bench. On a slow ramp it rises at
  0.253 to 0.278 Vpp, partly below the 0.27 Vpp at which the duty budget holds (the slicer's
  duty row at 0.27 Vpp is met in every mismatch run).
- The design budget for Rn at ff_hot, code 100, of no more than 740 ohm reads 754.2 ohm
  (ff_hot_negres_budget in signoff/pending); the .ac frequency there is +70.2 ppm.
- The top level is not drawn. The wires between the blocks are capacitors estimated from the
  floorplan, and the slicer is a schematic. The four drawn blocks are extracted with
  capacitance only, without wire resistance. The floorplan of layout/draw.py still places
  bias_pwl where the grown amp_reg reaches 13 um into it, which moves the estimates of iref
  and ibias_det by about 1.5 fF.
- No Liberty view of the macro is made; the specification table judges it.
- The blocks' DRC runs the kit's KLayout deck and Magic without antenna and density rules.
- With a 1 ms supply ramp, startup reads 983 us against 200, because the row counts from the
  start of the ramp (crossings run, outside CI, before the margin and release changes;
  startup_slow_ramp in signoff/pending).
- The phase noise is an estimate that leaves out up-converted low-frequency noise
  (phase_noise_upconversion in signoff/pending).
- The model does not squeg with a hold capacitor 100 times larger, because its detector is
  first order; its self-test that asks for squegging is a listed miss
  (model_squegging_selftest in signoff/pending). The model leaves out the large-signal
  compression of the core, amp_ok and the release gate, and takes the slicer's threshold as
  50 mVpp without a measurement.
- osc_check's logic bench runs the model at the typical corner only, where the tm_margin start
  takes 6.9 ms, so SETTLE is checked for its timing but not against a part at the 90 ohm
  floor.
- The crossings of the supply, temperature and process ranges beyond the rows' own were run
  outside CI before the margin and release changes (doc/crossings.rst), and not again since.

Curves
------

.. image:: negres_temperature.png
.. image:: trim_sweep.png
.. image:: steady_waveform.png
.. image:: model_envelope.png
.. image:: layout.png
