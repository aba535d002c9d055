powerup: supply ramp with en high, then a second enable on a steady supply
.include ip/sasxo.spice

* en follows the supply, drops at 250 us and rises again at 270 us
vsup vdd 0 pwl(0 0 10u {vdd})
vlevel level 0 {vdd}
rlevel level 0 1meg
ven en_drive 0 pwl(0 0 10u {vdd} 250u {vdd} 250.01u 0 270u 0 270.01u {vdd})
ren en_drive en 1k
vtm tm_margin 0 0
vbypass tm_bypass 0 0
vext ext_clk 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 pwl(0 0 10u {vdd})

xdut vdd 0 xin xout en tm_margin tm_bypass ext_clk trim0 trim1 trim2 clk_out sasxo
xbuf clk_out 0 0 vdd vdd clk_buf sky130_fd_sc_hd__buf_2
cnext clk_buf 0 10f

* crystal at rest
rm xout m1 60
lm m1 m2 21.128m
cm m2 xin 12f
c0 xin xout 3p

.control
* operating point on the final supply, for the comparison
op
let vfinal = v(level)
set vdd_level = $&vfinal
alter @vsup[pwl] = [ 0 $vdd_level 1 $vdd_level ]
alter @ven[pwl] = [ 0 $vdd_level 1 $vdd_level ]
alter @vtrim2[pwl] = [ 0 $vdd_level 1 $vdd_level ]
op
let core = @m.xdut.xcore.xmirror_out1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xmirror_out2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xmirror_out3.msky130_fd_pr__pfet_01v8[id]
let iref = @m.xdut.xbias.xout_vgs.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xout_ptat.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xout_pwl.msky130_fd_pr__pfet_01v8[id]
let xin = v(xin)
let cin = v(xdut.xslicer.cin)
print core iref xin cin > powerup_op.txt

* the start
alter @vsup[pwl] = [ 0 0 10u $vdd_level ]
alter @ven[pwl] = [ 0 0 10u $vdd_level 250u $vdd_level 250.01u 0 270u 0 270.01u $vdd_level ]
alter @vtrim2[pwl] = [ 0 0 10u $vdd_level ]
save v(xin) v(xdut.xslicer.cin)
save @m.xdut.xcore.xmirror_out1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xmirror_out2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xmirror_out3.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xout_vgs.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xout_ptat.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xout_pwl.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xvgs_pdiode.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xptat_pdiode.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xvgs_su_kick.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xptat_su_kick.msky130_fd_pr__nfet_01v8[id]
tran 10n 520u 0 50n uic
let core = @m.xdut.xcore.xmirror_out1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xmirror_out2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xmirror_out3.msky130_fd_pr__pfet_01v8[id]
let iref = @m.xdut.xbias.xout_vgs.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xout_ptat.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xout_pwl.msky130_fd_pr__pfet_01v8[id]
let loop_vgs = @m.xdut.xbias.xvgs_pdiode.msky130_fd_pr__pfet_01v8[id]
let loop_ptat = @m.xdut.xbias.xptat_pdiode.msky130_fd_pr__pfet_01v8[id]
let kick_vgs = @m.xdut.xbias.xvgs_su_kick.msky130_fd_pr__nfet_01v8[id]
let kick_ptat = @m.xdut.xbias.xptat_su_kick.msky130_fd_pr__nfet_01v8[id]
wrdata powerup.dat core iref v(xin) v(xdut.xslicer.cin) loop_vgs loop_ptat kick_vgs kick_ptat
.endc
.end
