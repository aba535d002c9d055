negres: impedance at the crystal pins, normal and tm_margin, every trim code
.include ip/sasxo.spice

.param cstray=2p

vsup vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
vtm tm_drive 0 0
rtm tm_drive tm_margin 1k
vbypass tm_bypass 0 0
vext ext_clk 0 0
vtrim0 trim0_drive 0 0
vtrim1 trim1_drive 0 0
vtrim2 trim2_drive 0 {vdd}
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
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
op
let vddv = v(vdd)
set vdd_level = $&vddv
let idd_normal = -i(vsup)
alter vtm dc = $vdd_level
op
let idd_margin = -i(vsup)
let idd_normal = op1.idd_normal
print idd_normal idd_margin > negres_op.txt

foreach tm 0 1
  let level = $tm * $vdd_level
  alter vtm dc = level
  foreach t2 0 1
    foreach t1 0 1
      foreach t0 0 1
        let level = $t2 * $vdd_level
        alter vtrim2 dc = level
        let level = $t1 * $vdd_level
        alter vtrim1 dc = level
        let level = $t0 * $vdd_level
        alter vtrim0 dc = level
        ac lin 200 9.996e6 10.004e6
        let zr = real(v(xin) - v(xout))
        let zi = imag(v(xin) - v(xout))
        wrdata negres_tm{$tm}_{$t2}{$t1}{$t0}.dat zr zi
      end
    end
  end
end
.endc
.end
