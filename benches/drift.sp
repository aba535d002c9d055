drift: negative resistance across temperature, normal mode, nominal trim
.include ip/sasxo.spice

.param cstray=2p

vsup vdd 0 {vdd}
ven en_drive 0 {vdd}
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

* crystal shunt capacitance, and the probe in place of the motional branch
c0 xin xout 3p

* the board: pad, esd, package lead and trace from each crystal pin to ground
cstray_xin xin 0 {cstray}
cstray_xout xout 0 {cstray}
iprobe xout xin dc 0 ac 1

.control
foreach celsius -40 -30 -20 -10 0 27 55 85
  set temp = $celsius
  ac lin 200 9.996e6 10.004e6
  let zr = real(v(xin) - v(xout))
  let zi = imag(v(xin) - v(xout))
  wrdata drift_{$celsius}.dat zr zi
end
.endc
.end
