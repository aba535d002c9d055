bypass: ext_clk to clk_out with tm_bypass, and a quiet output when disabled
.include ip/sasxo.spice

.param cstray=2p

vsup vdd 0 {vdd}
ven en_drive 0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0)
ren en_drive en 1k
vbypass bypass_drive 0 pwl(0 {vdd} 4u {vdd} 4.001u 0)
rbypass bypass_drive tm_bypass 1k
vext ext_drive 0 pulse(0 {vdd} 10n 0.2n 0.2n 49.8n 100n)
rext ext_drive ext_clk 100
cext ext_clk 0 5f
vtm tm_margin 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}

xdut vdd 0 xin xout en tm_margin tm_bypass ext_clk trim0 trim1 trim2 clk_out clk_ready sasxo
xbuf clk_out 0 0 vdd vdd clk_buf sky130_fd_sc_hd__buf_2
cnext clk_buf 0 10f
xbuf_ready clk_ready 0 0 vdd vdd ready_buf sky130_fd_sc_hd__buf_2
c0 xin xout 3p

* the board: pad, esd, package lead and trace from each crystal pin to ground
cstray_xin xin 0 {cstray}
cstray_xout xout 0 {cstray}

.control
save v(ext_clk) v(clk_buf)
tran 0.1n 6u 0 0.2n
wrdata bypass.dat v(ext_clk) v(clk_buf)
.endc
.end
