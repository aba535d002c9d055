restart: en low for 10 us with the crystal ringing, then high
.include ip/sasxo.spice

.param cstray=2p

* en drops at 40 us, once xin's own level has settled through rf, and rises at 50 us
vsup vdd 0 {vdd}
ven en_drive 0 pwl(0 {vdd} 40u {vdd} 40.01u 0 50u 0 50.01u {vdd})
ren en_drive en 1k
vtm tm_margin 0 0
vbypass tm_bypass 0 0
vext ext_clk 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2_drive 0 {vdd}
rtrim2 trim2_drive trim2 1k

xdut vdd 0 xin xout en tm_margin tm_bypass ext_clk trim0 trim1 trim2 clk_out clk_ready sasxo
xbuf clk_out 0 0 vdd vdd clk_buf sky130_fd_sc_hd__buf_2
cnext clk_buf 0 10f
xbuf_ready clk_ready 0 0 vdd vdd ready_buf sky130_fd_sc_hd__buf_2

* crystal; a charge step on the motional capacitance at 0.1 us sets it ringing
* at about the regulated motional current (0.43 mA peak), and the charge only
* circulates through cm, so the pins see no step
rm xout m1 60
lm m1 m2 21.128m
cm m2 xin 12f
c0 xin xout 3p

* the board: pad, esd, package lead and trace from each crystal pin to ground
cstray_xin xin 0 {cstray}
cstray_xout xout 0 {cstray}
ikick m2 xin pulse(0 6.2m 100n 0.1n 0.1n 1n 1)

* steps of up to T/20 settle xin's level through rf cheaply, and trapezoidal
* integration keeps the crystal's amplitude; from 49 us the corners of this pulse
* train hold every step under 1 ns, so the clock edges are timed finely
vpace pace 0 pulse(0 1 49u 1n 1n 1n 4n)
rpace pace 0 1meg

* the record runs 17 us past en for the release (the bias-ready timer opens it 9 to 13 us
* after en), then 51 cycles and two spare; a later release fails the bench

* the release flip-flops need their clock edges timed finely, or a step that
* crosses an edge lets the latches resolve the race numerically
.options method=trap trtol=1
.control
save v(en) v(clk_buf) v(xin) v(vdd)
save v(xdut.xreg.gate) v(xdut.xreg.hold) v(xdut.xreg.follow_drain)
save v(xdut.xslicer.cin) v(xdut.xslicer.cout)
tran 1n 72.3u 0 5n
* steps far under 1 ns, where a switch snaps, need more digits than the default
set numdgt=16
wrdata restart.dat v(en) v(clk_buf) v(vdd) v(xdut.xreg.gate) v(xdut.xreg.hold) v(xdut.xreg.follow_drain) v(xdut.xslicer.cin) v(xdut.xslicer.cout) v(xin)
.endc
.end
