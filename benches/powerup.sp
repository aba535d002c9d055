powerup: supply ramp with en high, then a second enable on a steady supply
.include ip/sasxo.spice

* en follows the supply, drops 240 us after the ramp and rises again 20 us later
.param ramp=10u
.param cstray=2p
.csparam ramp={ramp}
vsup vdd 0 pwl(0 0 {ramp} {vdd})
vlevel level 0 {vdd}
rlevel level 0 1meg
ven en_drive 0 pwl(0 0 {ramp} {vdd})
ren en_drive en 1k
vtm tm_margin 0 0
vbypass tm_bypass 0 0
vext ext_clk 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 pwl(0 0 {ramp} {vdd})

* the blocks of sasxo, with ammeters on the currents that pass between them
xbias vdd 0 en iref_out ibias_det islice bias_pwl
vmeter_iref iref_out iref 0
xreg vdd 0 en xin iref ibias_det icore_reg amp_ok amp_reg
vmeter_icore icore icore_reg 0
xcore vdd 0 en tm_margin xin xout icore pierce_core
xslicer vdd 0 en tm_margin tm_bypass ext_clk xin amp_ok islice clk_out clk_ready slicer
xloads 0 xin xout trim0 trim1 trim2 load_caps
xbuf clk_out 0 0 vdd vdd clk_buf sky130_fd_sc_hd__buf_2
cnext clk_buf 0 10f
xbuf_ready clk_ready 0 0 vdd vdd ready_buf sky130_fd_sc_hd__buf_2

xwires 0 xin xout iref ibias_det icore islice amp_ok clk_out clk_ready sasxo_wires

* crystal shunt capacitance; the motional branch carries no DC and is left out,
* because over 500 us the oscillation it allows would start and move the very
* currents that this bench compares with the operating point
c0 xin xout 3p

* the board: pad, esd, package lead and trace from each crystal pin to ground
cstray_xin xin 0 {cstray}
cstray_xout xout 0 {cstray}

* with no crystal, gear integration can be used, whose ammeter currents do not
* ring from step to step as trapezoidal ones do (1.5% at ss_cold)
.options method=gear

* monitors: copies of the start-up kicks and the loop diodes, driven from the
* bias generator's own nodes, because an extraction renumbers its devices; their
* currents are read from the copies, since the current of a source that drives
* a capacitive node rings step to step under trapezoidal integration
xmon_kick_vgs kick_vgs_d kick_vgs_g 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=2.16 ps=2.16
ekick_vgs_g kick_vgs_g 0 xbias.vgs_su 0 1
ekick_vgs_d kick_vgs_d 0 xbias.vgs_pg 0 1
xmon_kick_ptat kick_ptat_d kick_ptat_g kick_ptat_s 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=2.16 ps=2.16
ekick_ptat_g kick_ptat_g 0 xbias.ptat_su 0 1
ekick_ptat_s kick_ptat_s 0 xbias.ptat_su_lim 0 1
ekick_ptat_d kick_ptat_d 0 xbias.ptat_pg 0 1
xmon_loop_vgs loop_vgs_d loop_vgs_d vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
eloop_vgs loop_vgs_d 0 xbias.vgs_pg 0 1
xmon_loop_ptat loop_ptat_d loop_ptat_d vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
eloop_ptat loop_ptat_d 0 xbias.ptat_pg 0 1

.control
let t_ramp = ramp
let t_off = t_ramp + 240u
let t_on = t_off + 20u
let t_end = t_on + 250u
let t_off_edge = t_off + 10n
let t_on_edge = t_on + 10n

* operating point on the final supply, for the comparison
op
let vfinal = v(level)
set vdd_level = $&vfinal
alter @vsup[pwl] = [ 0 $vdd_level 1 $vdd_level ]
alter @ven[pwl] = [ 0 $vdd_level 1 $vdd_level ]
alter @vtrim2[pwl] = [ 0 $vdd_level 1 $vdd_level ]
op
let core = i(vmeter_icore)
let iref = i(vmeter_iref)
let xin = v(xin)
let cin = v(xslicer.cin)
let off_at = t_off
let on_at = t_on
let end_at = t_end
print core iref xin cin off_at on_at end_at > powerup_op.txt

* the start
alter @vsup[pwl] = [ 0 0 $&t_ramp $vdd_level ]
alter @ven[pwl] = [ 0 0 $&t_ramp $vdd_level $&t_off $vdd_level $&t_off_edge 0 $&t_on 0 $&t_on_edge $vdd_level ]
alter @vtrim2[pwl] = [ 0 0 $&t_ramp $vdd_level ]
save v(xin) v(xslicer.cin) i(vmeter_icore) i(vmeter_iref)
save @m.xmon_loop_vgs.msky130_fd_pr__pfet_01v8[id] @m.xmon_loop_ptat.msky130_fd_pr__pfet_01v8[id] @m.xmon_kick_vgs.msky130_fd_pr__nfet_01v8[id] @m.xmon_kick_ptat.msky130_fd_pr__nfet_01v8[id]
tran 10n $&t_end 0 50n uic
wrdata powerup.dat i(vmeter_icore) i(vmeter_iref) v(xin) v(xslicer.cin) @m.xmon_loop_vgs.msky130_fd_pr__pfet_01v8[id] @m.xmon_loop_ptat.msky130_fd_pr__pfet_01v8[id] @m.xmon_kick_vgs.msky130_fd_pr__nfet_01v8[id] @m.xmon_kick_ptat.msky130_fd_pr__nfet_01v8[id]
.endc
.end
