slicer duty cycle of the released clock into a sky130_fd_sc_hd__buf_2
.include ip/sasxo.spice

.param xin_pp=0.6

* islice and bias_ready settle in the operating point; amp_ok rises at cycle 1.5 and the gate opens
* two or three falling edges of sliced later, which leaves about 13 released cycles to the end at cycle 17
vsup vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
vbypass tm_bypass 0 0
vext ext_clk 0 0
vtm tm_margin 0 0
vok ok_drive 0 pwl(0 0 150n 0 151n {vdd})
rok ok_drive amp_ok 1k

* crystal pin
* the source is raised by |1 + jwRC| of the 0.6 kohm and 18 pF pole, so xin itself swings xin_pp
vxtal xtal 0 dc 0.55 sin(0.55 {0.61*xin_pp} 10meg)
rsource xtal xin 600
cxin xin 0 18p

* islice from the bias generator
xbias vdd 0 en iref ibias_det islice bias_pwl
riref iref 0 10k
ribias ibias_det 0 10k

xdut vdd 0 en tm_margin tm_bypass ext_clk xin amp_ok islice clk_out clk_ready slicer

* clock load
xbuf clk_out 0 0 vdd vdd buf_out sky130_fd_sc_hd__buf_2
cload buf_out 0 10f
xbuf_ready clk_ready 0 0 vdd vdd ready_buf sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(buf_out) v(ready_buf)
* with the default trtol one step can cross a whole clock edge, and the release flops then resolve
* their races numerically
.options trtol=1
tran 0.1n 1.7u 0 0.5n
wrdata slicer.dat v(buf_out) v(ready_buf)
.endc

.end
