slicer duty cycle into a sky130_fd_sc_hd__buf_2
.include ip/sasxo.spice

.param xin_pp=0.6

vsup vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
vbypass tm_bypass 0 0
vext ext_clk 0 0

* crystal pin
* the source is raised by |1 + jwRC| of the 0.6 kohm and 18 pF pole, so xin itself swings xin_pp
vxtal xtal 0 dc 0.55 sin(0.55 {0.61*xin_pp} 10meg)
rsource xtal xin 600
cxin xin 0 18p

xdut vdd 0 en tm_bypass ext_clk xin clk_out slicer

* clock load
xbuf clk_out 0 0 vdd vdd buf_out sky130_fd_sc_hd__buf_2
cload buf_out 0 10f

.control
set num_threads=1
tran 0.1n 4u 0 0.5n
wrdata slicer.dat v(buf_out)
.endc

.end
