Design failures
===============

Each entry is a failure met while the first transistor-level cut was brought up, with its
cause and the fix now in the design. All were seen in schematic simulation.

Pierce core and loads
---------------------

Mirror diode out of headroom
   The first PMOS mirror diode (W=5 L=1) needed 1.24 V at tt and 1.33 V at ss, -40 C for
   10 uA, which left the regulator's NMOS output about 0.3 V at 1.62 V. The diode is now
   W=20 L=0.5 in four fingers and the output units W=80, which brings the diode to about
   1.15 V at ss, -40 C.

Frequency off centre
   With the planned fixed loads the .ac frequency at tt and code 100 came out at +34 ppm,
   because the slicer's and detector's input capacitance is smaller than budgeted. 1.25 pF
   was added on each pin, which gives +5 ppm.

Bias generator
--------------

Flat current from a resistor across the PTAT diode
   The current came out PTAT-heavy (+0.4 %/K) or was held up by the start-up kick. A
   separate Vgs-over-resistor loop now sets the flat part.

Start-up kick stuck on
   The sense device was too weak against its 0.5 uA pull-up, so the kick stayed on and set the
   loop current. A long three-device pull-up and a wide sense device fixed it.

Model bin fault at ss
   Devices of W=0.42 L=20 fall in a bin whose Pclm is negative at ss, which is fatal in
   ngspice. They are now W=0.5.

Vgs loop ringing
   About 4 pF sits on the mirror gate. A 2 pF Miller capacitor across the reference device and
   a low-gm drive device damp it.

Start-up spikes of 20 to 41 uA on iref
   The kicks were too strong, and the PTAT kick exceeded the loop current at ss. The Vgs kick
   is now a long device and the PTAT kick is limited to about 0.3 uA from the Vgs loop.

Release detector holding the PTAT share off
   It compared the wrong fractions and held Ipl at zero in steady state. It now compares Ivgs/4
   against Iptat/8.

Breakpoint spread under mismatch
   Small NMOS copy units (W=2 L=4) spread the breakpoint from -35 to -4 C over seeds. At W=6
   L=12 the spread is -32 to -14 C.

PTAT current moving with supply
   The PTAT loop moved 4% from 1.62 to 1.98 V. L=4 units bring it to 2.5%.

Amplitude regulator
-------------------

Tail out of headroom at ss, -40 C
   The pair gates sat at 1.0 to 1.2 V, so the tail was at 0.4 to 0.5 V and icore fell to 0.43
   of iref. Both sides are now shifted down about 0.16 V by a resistor and a current sink, the
   offset sits on the replica side, and the pair is W=160.

Tail copying iref low
   The tail drain sits near 0.2 V against 0.6 V on the input diode, which copied 4 to 6% low. A
   38 kohm drop in the input diode's drain equalises them.

Offset too large
   Narrow current-source units gave 0.28 V instead of 0.15 V, and an over-strong sink pulled
   the replica down. The sinks are now L=16 with four pull-up units a side.

Detector decay too slow
   A 7.7 pF hold capacitor gave a 3.7 to 4.2 us decay. 3.9 pF gives 1.5 to 2.6 us.

Slicer
------

Reserved parameter name
   A subcircuit parameter named ln clashed with ngspice's logarithm, so every expression
   failed. It was renamed.

Edge-delay mismatch at ss, -40 C
   The comparator runs at about 1 uA in subthreshold there, so its own drain and Miller
   capacitance set its speed and the rise-fall delay difference is 1.7 ns against the 1 ns
   share of the duty budget. A smaller first gain stage changed it by under 0.1 ns. The
   duty row still holds with margin (48.4 to 51.2% in every mismatch run) because the bent
   input waveform partly cancels it, so the share stands open rather than the row.

Benches
-------

Operating point lost between analyses
   In negres a vector made after the first .op was gone after the second. The supply level is
   now kept in a control variable.

Operating point of a ramped supply
   powerup's .op was taken at t = 0 of the supply ramp, where everything is off. The deck now
   reads the level from a separate source and holds the PWL sources at it for the .op.

Second circuit in libngspice
   The shared library could not load the PDK a second time (undefined parameter), so the
   crystal run of steady is a separate batch ngspice run.

Drive amplitude not settled
   The steady search first smoothed its drive amplitude with a 10 us RC, so a 150-cycle hold
   measured a current still on its way, and the search bracketed the set value instead of the
   real one. The drive now ramps in over 50 us, later steps are smoothed over 1 us, and the
   search uses the measured drive current.

Hand-over at the wrong current
   The crystal run first took over at the last trial current, 1.6% in Rn from the root. Near
   equilibrium the envelope moves too slowly to correct that in 300 cycles, so the amplitude
   read 3% low on the stand-in. The crystal now takes over with the interpolated current.

Restart and layout
------------------

Slicer bias after a restart
   With en low the replica's foot switch is off, so the replica floated up to 1.36 V and cin
   followed it through 390 kohm. After en rose, cin needed about 0.6 us to return and clk_out
   gave a 291 ns high phase and a dozen cycles of 55 to 77%. A pass switch now opens the bias
   path while disabled, so cin keeps its level.

Slicer bias too slow for the core's restart
   With cin held, the restart bench at ss_cold still gave 37 to 59% for several microseconds,
   because the level of xin moves by about 100 mV while the core and regulator recover, and a
   0.6 us bias path let that through. At 110 kohm the worst cycle was still 55.8%. At 42 kohm
   cin follows, but the minimum-size pass switch, a large share of the path's resistance at
   ss, -40 C, then rectified the signal current: the slicer bench read 53.9% without mismatch
   and up to 59.6% with it. A 4 um switch removes this, giving 48.8 to 50.1% over 15
   mismatch runs at ss_cold and 48.4 to 52.3% for every cycle after a restart there
   (schematic runs of the slicer and restart benches).

Supply ammeters ringing
   The first powerup monitors read the start-up kick through a voltage source driving a
   copy of the kick device. Under trapezoidal integration the source current rang by
   +-73 nA from step to step, which read as 4.3% of the loop. The copies' own device currents
   are read now.

Restart bench started unsettled
   The first restart deck dropped en at 20 us, while the level of xin was still settling
   through Rf from its zero-amplitude value, so the slicer saw a drift that no real restart
   has. en now drops at 60 us, with coarse steps before and steps under 0.5 ns from 58 us.

Running frequency read from a pin
   The first fine-step continuation timed the rising crossings of xin over 50 cycles. A
   drift of 1 mV in the level of xin moves those crossings by about 50 ps, 10 ppm over the
   run, so the stand-in oscillator read -13.7 ppm or +36.8 ppm for the same circuit
   depending on how its level had been left. The zero crossings of the motional current,
   which the crystal's series capacitance keeps free of any such drift, now give -28.1 ppm
   against -28.2 ppm from the describing function and the known step error.

Powerup with the blocks extracted
   With the crystal's motional branch in the deck, its oscillation grew from the supply
   ramp over the 500 us record and, at tt, the regulator began to steer the core current
   before the record ended, which read as a start that never settled. The motional branch
   carries no DC, so it is left out of powerup. The ammeters between the blocks then rang
   by 1.5% from step to step at ss_cold under trapezoidal integration, which no longer
   matters for a deck without the crystal, so powerup integrates with gear.

Follower stressed as it comes out of disable
   While disabled, the detector's gate bias resistor returned to enb, so the gate sat at vdd
   with the ripple of xin on it. When en rose, the follower's drain switch closed at once,
   while the gate still needed about 1 us to relax through 0.5 Mohm, and the follower saw
   2.16 V from gate to drain at ff_hot (restart bench, schematic). Five changes followed.

   - The drain switch closed later, from a ramp charged by one pull unit. Hold then stayed at
     vdd while the gate fell, and gate to source reached 2.16 V.
   - The resistor and the drain switch returned to gate_ret, which a pfet parks at vdd while
     disabled and a 1 uA sink lowers after en. The follower's worst pair fell to 1.07 V at
     ff_hot on the extracted blocks, but hold could now discharge only through that sink. In
     the crossings run the core current overshot by 10.8 to 11.9% after en was toggled
     (powerup at ss, 85 C, 1.62 V; ff, 85 C, 1.62 V; ff with res and cap high), against the
     10% of bias_stability.
   - The drain switch returned to vss, closed by a skewed inverter on gate_ret. The toggled
     start then overshot by 2.75% (schematic, ff, 85 C, 1.62 V), and the follower's worst pair
     after en was 1.88 V at ff_hot on the extracted blocks. In the crossings run at ss, -40 C,
     1.98 V the inverter, held near its threshold, toggled with the ripple that reached
     gate_ret, its output edges pulled the few femtofarads of the drain to -0.25 V, and drain to
     source read 2.16 V. A 75 fF capacitor on the drain kept the drain from floating up while
     disabled, so gate to drain read 2.15 V at ff_hot.
   - The drain switch returned to gate_ret, and the inverter turned on a latch (two nfets in
     series, the second gated by en) that holds gate_ret at vss once it is near 0.6 V. The
     crossings run met every row, but CI found the toggled start overshooting by 10.44% at
     ff_hot, because the 1 uA sink was a copy of the detector bias: gate_ret began to fall only
     as the bias current arrived, so hold was still at vdd, and the steering tail copied its
     input with the error of a high drain, while the core current came up.
   - The sink is now six nfets of w = 0.5, l = 20 um in series with their gates on en, about
     0.7 uA with no bias needed. On the schematic the toggled start overshoots by 4.33% at
     ff_hot, and the follower's worst pair after en is 1.95 V at ss, -40 C, 1.98 V (drain to
     source as the latch closes, below vdd), 1.47 V at ff_hot and 1.57 V at ss_cold. Four such
     nfets (about 1 uA) gave 1.58% and 1.97 V.

Junction perimeters of the bias generator
   ip/bias_pwl.spice gave pd and ps without the gate edges, where the kit's models count them
   and subtract the gate width, so the schematic's drains had almost no sidewall capacitance.
   Every perimeter now includes its gate edges. The rows were judged on the extraction, which
   was not affected.

Model and its bench
-------------------

Hold level read 10 mV low with hold forced hard
   The model bench first searched the hold level at each amplitude with hold tied to a
   source through 1 mohm. That removes the 10 MHz ripple which each pulse of the follower
   leaves on the 3.9 pF hold capacitor, and the ripple lifts the free level by about 10 mV at
   tt (0.716 against 0.726 V at 0.5 Vpp). A step of that stiff source also made trapezoidal
   integration ring, so the charge of a step could not be read. Hold is now forced through a
   resistor that gives it a 40 ns time constant, 10 kohm at tt, and the levels agree with a
   free-running staircase to within 0.5 mV.

Detector time constant hidden by a short window
   The first charge measurement of the hold node integrated two cycles after a 10 mV step.
   With the hold capacitor 100 times larger the forcing time constant is 3.9 us, so it read
   126 pF for 390 pF and the planted fault passed model_overshoot (13% at tt). The
   window now spans ten forcing time constants, grows until the current has fallen to 5% of
   its peak, and a second pass forces through a resistor scaled to the first pass's
   capacitance.

Squegging not reproduced
   With a hold capacitor 100 times larger the model overshoots by 81 to 99% and rings down
   within 2 ms instead of squegging, because the detector is modelled as one time constant
   (hold capacitance over the node's conductance) in both directions. The fast attack and slow
   decay of the real peak detector are not modelled. The self-test that asks for squegging is
   kept as a listed miss.

Margin and clean clock
----------------------

These were met while the margin for every part and board and the release of the clock were
designed, in schematic runs and on the blocks extracted.

Breakpoint moved to the hot side
   A first design raised the weak corner by making iref PTAT up to a breakpoint and flat above
   it, with the breakpoint near 85 C at ss and near 27 C at ff, which limited the hot current
   at the fast corner (388 ohm nominal and 367 ohm in the worst mismatch run at ss, 85 C,
   1.62 V, code 111). It replaced the specified characteristic, a PTAT share that switches in
   above a cold breakpoint, so it was dropped. A cap on the total current of the specified
   scheme now does that work at the fast corner.

Cap on ivgs alone
   A cap that sank only a copy of ivgs gave 385.9 ohm nominal and 346.8 ohm in the worst
   mismatch run at the weak corner, but the drift over mismatch at ss_cold, 1.62 V read
   15.26%, because the breakpoint sat near +20 C at ss and moved with matching. The breakpoint
   sinks are now 3.1 units, which puts it near -10 C at ss, and the cap has a PTAT share.

Short reference overshooting at enable
   The stack of eight short narrow nfets that now sets ivgs made the Vgs loop overshoot by 80%
   after en with the l=8 drive device. The drive is now l=16. That doubled the PTAT kick, whose
   limiter is sized against the drive, and iref overshot 8.7% at ss, -40 C, so the limiter is
   now four l=20 devices in series (l=40 lies outside the model bins, where ngspice reports
   only an incomplete or empty netlist).

Regulator input out of saturation
   With iref above about 10 uA, amp_reg's input and tail left saturation at ss with the
   resistors high, and the tail copied 17% high. The core mirror is now 16:3, so iref stays
   near 10 uA.

Mirror fingers in different model bins
   A pfet diode of 3.75 um fingers against 5 um output fingers read 6 to 10% low, and nfet
   fingers of 2.36 um against 3 um read 2.5% low, because the fingers fall in different
   model bins. Matched mirrors keep one finger width.

Slow cap mirror
   An l=12 mirror in the cap on the total let iref overshoot 19% at ff when the breakpoint
   current was released. The cap mirror is now l=4.

amp_ok pulsing after en
   At ss_cold amp_ok went high for about 0.3 us after en. The comparator had no tail current
   until bias_pwl started (about 2.5 us), and its PMOS mirror, left low by the operating
   point, pulled the output up. The output and the mirror are now parked at vdd while
   disabled, with a high output meaning "below the threshold". An earlier version cleared the
   output to vss while disabled, which opened a path through the input pair to the parked
   mirror.

Merged reference device moving the threshold
   The reference side of the amp_ok comparator was first written as one w=5 nf=5 device and
   the tail as one w=4 device. The release moved from 0.33 to 0.41 Vpp at ff_hot, because the
   narrow-width shift of a 1 um unit differs from a wide device's. The units are written and
   drawn as separate 1 um units, as the extraction merges them.

amp_ok chattering at the fall
   Hysteresis by switching the comparator's reference between two taps of the replica string
   through transmission gates chattered for up to 0.6 us, because hold's 10 MHz ripple
   crossed the threshold again before the slow gates moved the reference. A current into the
   comparator's output, switched by amp_ok, acts at once and replaced it. Its share grows with
   temperature, so amp_ok falls at 0.40 of its rising level at 85 C and 0.67 at -40 C.

Slow first gain stage
   A tracking first gain stage as large as the comparator (w=10, l=1) loaded cout so much that
   the comparator took 9 to 13 ns to switch, and the edge-delay mismatch was +3.8 ns at ss_cold
   and -2.3 ns at ff_hot at 0.27 Vpp. The comparator is now w=5, and the first stage has half
   its w/l and half its current, with l=0.5.

Short-channel first stage
   With l=0.15 the current-defined first stage tripped near vdd at ff_hot, which gave -4 ns of
   edge mismatch and 55% duty. l=0.5 at the same current density keeps its trip at the
   replica's level.

Replica rectifying through a low bias resistor
   With the 42 kohm bias resistor of the self-biased slicer, about 9 uA of signal current
   reached the replica diode at 0.8 Vpp. The diode rectified it and moved cin's level by up to
   20 mV (+1.8% duty at ff_hot). The resistor is now about 200 kohm.

Release while islice settles
   islice moves for 3 to 4 us after en, and the replica then moves about 100 mV faster than
   cin can follow, so the first released cycles reached 65% duty. A bias-ready timer, a 3 pF
   capacitor precharged while en is low and discharged by a copy of islice, holds the
   release until 9 to 13 us after en.

Release flip-flops resolved numerically
   With ngspice's default truncation tolerance a 0.5 ns step crossed whole clock edges, and
   the release flip-flops resolved their races from the step, so in 3 of 30 ff_hot mismatch
   runs the gate shut for a cycle. The benches that carry the flip-flops use trtol=1, which
   times their edges at 20 to 30 ps for about 20% more points. A 1 ns step made trapezoidal
   ringing on the logic nodes, and Gear at 0.5 to 1 ns read the duty 1.1% low, so the slicer
   bench keeps trapezoidal integration at 0.5 ns.

Release flip-flops set by the time step (open)
   In the qualify bench, where sliced is small and slow at the start of the ramp, the release
   flip-flops set with their input low and dropped the gate on rising edges of sliced, which
   gave whole pulses before clk_ready, pulses of 1.4 to 2 ns after it and a chattering
   clk_ready. Saved internal nodes show the transient stepping 1.5 to 2 ns across sliced edges
   that last about 0.1 ns, and in the step after an edge the latch loop settles in its other
   stable state. Static NAND flip-flops on a Schmitt-squared, deliberately slowed clock with a
   hold delay on the count were tried outside the committed design; the result still changed
   with the corner and with the size of the slowing capacitor (tt clean with 100 fF, ss_cold
   and ff_hot not; the reverse with 200 fF), so they were not taken. The committed design is
   the transmission-gate pair, and the benches that carry it time its edges finely
   (trtol=1). The fix still needed is release logic with no bistable loop whose state one
   coarse step can decide: state nodes with enough capacitance against the loop's gain, or a
   slow timer after amp_ok in place of the edge-triggered count.

Release lagging the amplitude on a fast ramp
   On a ramp of 0.0275 Vpp per us (1 mVpp to 0.55 Vpp over 200 cycles) amp_ok rose about
   0.055 Vpp above its slow-ramp threshold, because the detector follows the amplitude with a
   time constant of 1 to 3 us.
