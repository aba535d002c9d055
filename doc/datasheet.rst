SASXO datasheet
===============

SASXO is a 10 MHz Pierce crystal oscillator hard macro for SKY130 sensor chips, for 1.62 to
1.98 V and -40 to 85 C. An NMOS common-source stage of three equal units, fed by a PMOS
mirror, drives the crystal between xin and xout, and a 1.5 Mohm res_high_po feedback resistor
sets its bias. The core current comes from a bias generator with a piecewise-linear
temperature characteristic: a flat base current, plus a PTAT share that is released above a
cold breakpoint, so the transconductance, and with it the negative resistance, stays within
8% of its 27 C value from -40 to 85 C. A PMOS peak detector on xin, AC-coupled and in its own
n-well, steers current away from the core once the amplitude reaches its target, and a
matched replica sets the zero point. An AC-coupled inverter comparator, biased through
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
     - high enables every current; low leaves clk_out low unless tm_bypass is high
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
     - clock into one sky130_fd_sc_hd buffer input

osc_check is a separate block:

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - clk_ref
     - input
     - free-running on-chip reference, 1 MHz nominal (0.71 to 1.41 MHz accepted)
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

Specification and achieved figures
----------------------------------

RESULTS

Modes
-----

Normal operation (en high, tm_margin and tm_bypass low).
   The core runs from the bias generator's current, about 113 uA at tt at rest, and the
   detector takes current away from it as the amplitude grows. At tt the amplitude at xin
   settles at 0.58 Vpp and the whole macro draws 0.09 mA.

Margin test (tm_margin high).
   Two of the three mirror output units and two of the three M1 units are switched off at
   their sources, so the current density stays the same and both the current and the
   transconductance fall to one third (normal-to-margin ratio 2.92 to 3.05). A part that starts
   in this mode has a transconductance margin of three.

Bypass (tm_bypass high).
   ext_clk passes to clk_out through the slicer's multiplexer whatever en is. A change of
   tm_bypass while ext_clk runs can give one short pulse on clk_out, and osc_check holds osc_ok
   low in bypass.

Disabled (en low).
   Every current is off and clk_out is low unless tm_bypass is high. The detector's hold node
   and follower gate are parked at vdd and the comparator input at its replica's level, so that
   a restart with the crystal still ringing gives clean cycles at once (restart_duty) and no
   AC-coupled device sees more than 1.98 V across any two terminals while the crystal rings
   down, which takes about 0.7 ms.

Trim
----

TRIM

Start-up
--------

STARTUP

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
capacitance. The model bench (`make model`) writes it at each corner from the transistor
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

MODELTABLE

The model uses the small-signal transconductance of the core at the steered current. The
large-signal compression of M1 is left out, so the model regulates where the small-signal Rn
equals Rm, at a lower core current and a higher amplitude than the transistors. Its
regulated amplitude reads high by 0.14 to 0.16 Vpp, and its running frequency is within 2 ppm
of steady's. The detector is first order in both directions, so a hold node that is too slow
shows as overshoot and ringing, not as sustained squegging.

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
     - covers a tm_margin start at 90 ohm, about 20 ms
   * - WINDOW
     - 2048 (2.048 ms)
     - 160 edges at 10 MHz, so one edge of uncertainty is under 1%
   * - DIVIDER_BITS
     - 7
     - each half period of the wave is over three clk_ref cycles at twice the frequency
   * - band
     - 113 to 226 edges
     - geometric midpoints towards half and twice the nominal count, so a clk_ref from 0.71
       to 1.41 MHz passes 10 MHz and rejects 5 and 20 MHz

osc_ok rises 32.05 ms after en or a mode change with a running oscillator. The logic bench
(`make logic`) runs the checker in Icarus around the model at tt and checks osc_ok in a normal
start, a tm_margin start with en low for 10 ms, a change of tm_margin and of tm_bypass while
osc_ok is high (ext_clk running in bypass), en falling in a window, and, with clocks of its
own, an oscillator stopped and restarted at the same phase of a later window, twice, half and
4.17 times the frequency, and a dead oscillator. A reset test counts unknown outputs after
reset.

CHECKERFIGURES

Production margin test
----------------------

With tm_margin high the core has one third of its current and transconductance, and
negres_margin requires at least 90 ohm in this mode at every corner, supply, temperature and
mismatch sample, against the crystal's 60 ohm. A production test asserts tm_margin and en,
waits for osc_ok (SETTLE covers the slowest start, about 20 ms at 90 ohm, and osc_ok follows
one window later, 32 ms after en), and passes a part whose osc_ok rises. Such a part starts
with a transconductance margin of three in normal mode. The model starts in tm_margin mode in
MARGINSTART at the three corners.

Phase noise
-----------

ngspice has no periodic noise analysis and its devices are silent in a transient, so the
phase noise is an estimate. The noise bench (`make noise`) drives the pins with the regulated
motional current of 0.42 mA peak until the core current settles, holds the detector's node
where it sits, and runs .noise of the voltage across the pins with the motional arm open and
C0 in place. Every device makes its noise, the poly resistors included (a res_high_po alone
gives exactly 4kTR at -40, 27 and 85 C). With that EMF density S in series with the motional
arm, the carrier as the EMF that drives the loop resistance R = Rm at the motional current I,
Pc = (I R)^2 / 2, and the loaded QL = 2 pi f0 Lm / R, Leeson's form (D. B. Leeson, "A simple
model of feedback oscillator noise spectrum", Proc. IEEE, 1966) gives
L(fm) = 10 log10[(S / 2 Pc) (1 + (f0 / (2 QL fm))^2)]. At 1 kHz the offset is beyond f0 /
(2 QL), about 226 Hz, so the floor term sets the figure.

NOISETABLE

The estimate leaves out low-frequency noise of the core current, which the transconductance
turns into frequency noise. An open-loop side estimate (the .ac frequency's sensitivity to
the mirror gate voltage times the .noise of icore at 1 kHz) gives about -117 dBc/Hz at 1 kHz at
tt and ss_cold and -125 at ff_hot. The amplitude loop, open in that estimate, should lower it,
but this is not shown, and the phase_noise row is held open for it in signoff/pending. The
noise is taken as stationary over the cycle, the slicer's own noise is linearised at its trip
point, and AM-to-PM conversion is left out.

What is not signed off
----------------------

OPEN

Curves
------

.. image:: negres_temperature.png
.. image:: trim_sweep.png
.. image:: steady_waveform.png
.. image:: model_envelope.png
.. image:: layout.png
