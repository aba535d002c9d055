qualify: release of clk_out as the amplitude at xin ramps up and down
.include ip/sasxo.spice

.param cstray=2p

* en rises at 1 us, after the operating point, so the detector runs its own enable sequence
vsup vdd 0 {vdd}
ven en_drive 0 pwl(0 0 1u 0 1.01u {vdd})
ren en_drive en 1k
vtm tm_margin 0 0
vbypass tm_bypass 0 0
vext ext_clk 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2_drive 0 {vdd}
rtrim2 trim2_drive trim2 1k

* the blocks as the top wires them; the core's pins are joined, so it sits at
* its own bias point and loads icore as it does while oscillating
xbias vdd 0 en iref ibias_det islice bias_pwl
xreg vdd 0 en xin iref ibias_det icore amp_ok amp_reg
xcore vdd 0 en tm_margin core_pin core_pin icore pierce_core
xslicer vdd 0 en tm_margin tm_bypass ext_clk xin amp_ok islice clk_out clk_ready slicer
xloads 0 xin core_pin trim0 trim1 trim2 load_caps
xwires 0 xin core_pin iref ibias_det icore islice amp_ok clk_out clk_ready sasxo_wires
cstray_xin xin 0 {cstray}

xbuf clk_out 0 0 vdd vdd clk_buf sky130_fd_sc_hd__buf_2
cnext clk_buf 0 10f
xbuf_ready clk_ready 0 0 vdd vdd ready_buf sky130_fd_sc_hd__buf_2

* crystal pin, driven from the core's own bias level through 300 ohm; the
* envelope in volts peak to peak rises from 1 mV to 0.55 V over 200 cycles,
* holds for 100 and falls back over 200, and the factor 1.056 makes up the
* pole of the source resistance with the 18 pF on xin
venvelope envelope 0 pwl(0 1m 20u 1m 40u 0.55 50u 0.55 70u 1m 76u 1m)
ebias level 0 core_pin 0 1
bsource source 0 v = v(level) + 0.528 * v(envelope) * sin(6.283185307e7 * time)
rsource source xin 300

* the release flip-flops need their clock edges timed finely, or a step that
* crosses an edge lets the latches resolve the race numerically
.options method=trap trtol=1
.control
save v(en) v(xin) v(clk_buf) v(ready_buf) v(amp_ok) v(vdd)
tran 1n 76u 0 2n
set numdgt=12
wrdata qualify.dat v(en) v(xin) v(clk_buf) v(ready_buf) v(amp_ok) v(vdd)
.endc
.end
