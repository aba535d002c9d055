.subckt amp_reg vdd vss en xin iref ibias_det icore amp_ok

* enable
xinv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate, minimum size
xinv_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff_ref iref enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parks the tail gate at vss
xoff_det ibias_det enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff_pull pull en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* the hold node is parked at vdd while disabled, which reads as zero amplitude,
* so a restart begins with the full core current instead of a stale reading
xpreset hold en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow, so hold rises no faster than the gate

* iref input and tail
* the drop resistor lowers the input drain to about the tail drain voltage, which
* removes a 4% copy error from output conductance
xref_drop iref ref_drain vss sky130_fd_pr__res_high_po w=0.35 l=38 $ about 0.35 V at 10 uA
xref_in ref_drain iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=7.25 pd=41.16 ps=51.45 $ moderate inversion, vdsat near 0.1 V
xtail tail iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=7.25 pd=41.16 ps=51.45 $ matched to the input

* steering pair
xpair_core icore level tail vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=24.65 pd=164.64 ps=174.93 $ weak inversion for the steepest split
xpair_dump vdd shift tail vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=24.65 pd=164.64 ps=174.93

* detector bias
xdet_in ibias_det ibias_det vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA input
xdet_copy pull ibias_det vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.45 uA
xpull_diode pull pull vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpull_det_a hold pull vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.09 uA a unit
xpull_det_b hold pull vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull_det_c hold pull vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull_det_d hold pull vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull_rep_a replica pull vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull_rep_b replica pull vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull_rep_c replica pull vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull_rep_d replica pull vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_det_a level ibias_det vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.11 uA a unit
xsink_det_b level ibias_det vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_rep_a shift ibias_det vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_rep_b shift ibias_det vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ac coupling
* both follower gates sit at vss in dc, so the reading does not depend on the dc of xin
* the bias resistor returns to gate_ret, which sits at vdd while disabled, so the gate
* rises to vdd beside hold and the follower sees only the swing of xin. A clamp switch
* on the gate is avoided because its own oxide would see vdd plus the ripple of the
* coupled current. After en, gate_ret falls at the pace of a 0.7 uA sink that needs no
* bias, so the gate relaxes over a few us, and the follower's drain, switched to gate_ret,
* falls with it. Once gate_ret is near 0.6 V the skewed inverter turns on a latch that
* holds gate_ret at vss, so hold discharges before the core current arrives and the
* ripple cannot lift the drain again.
xret_up gate_ret en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, only parks gate_ret while disabled
xret_down_1 gate_ret en ret_down_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.0725 pd=1.58 ps=0.79 $ six in series, about 0.7 uA, so the 1.5 pF gate falls over about 4 us
xret_down_2 ret_down_1 en ret_down_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.0725 as=0.0725 pd=0.79 ps=0.79 $ inner diffusions shared, uncontacted
xret_down_3 ret_down_2 en ret_down_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.0725 as=0.145 pd=0.79 ps=1.58
xret_down_4 ret_down_3 en ret_down_4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.0725 pd=1.58 ps=0.79
xret_down_5 ret_down_4 en ret_down_5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
xret_down_6 ret_down_5 en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.0725 as=0.145 pd=0.79 ps=1.58
xret_inv_p ret_b gate_ret vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, so the latch closes only once gate_ret is near 0.6 V
xret_inv_n ret_b gate_ret vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong against the pfet, which lowers the threshold
xret_latch gate_ret ret_b ret_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ minimum length, pins gate_ret well below the threshold
xret_latch_en ret_mid en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58 $ lets go when en falls, so xret_up never fights it
xcouple gate xin sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ 1.5 pF, ten times the follower gate; bottom plate on the driven pin
xgate_bias_1 gate gate_bias_1 vss sky130_fd_pr__res_high_po w=0.35 l=55.555 $ 0.5 Mohm in 9 bars, 0.75 us high-pass, 2 uS on xin
xgate_bias_2 gate_bias_1 gate_bias_2 vss sky130_fd_pr__res_high_po w=0.35 l=55.555
xgate_bias_3 gate_bias_2 gate_bias_3 vss sky130_fd_pr__res_high_po w=0.35 l=55.555
xgate_bias_4 gate_bias_3 gate_bias_4 vss sky130_fd_pr__res_high_po w=0.35 l=55.555
xgate_bias_5 gate_bias_4 gate_bias_5 vss sky130_fd_pr__res_high_po w=0.35 l=55.555
xgate_bias_6 gate_bias_5 gate_bias_6 vss sky130_fd_pr__res_high_po w=0.35 l=55.555
xgate_bias_7 gate_bias_6 gate_bias_7 vss sky130_fd_pr__res_high_po w=0.35 l=55.555
xgate_bias_8 gate_bias_7 gate_bias_8 vss sky130_fd_pr__res_high_po w=0.35 l=55.555
xgate_bias_9 gate_bias_8 gate_ret vss sky130_fd_pr__res_high_po w=0.35 l=55.555

* detector and replica followers, each in its own n-well
xfollow follow_drain gate hold hold sky130_fd_pr__pfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ weak inversion at 0.14 uA
xfollow_sw follow_drain en gate_ret vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep rep_drain vss replica replica sky130_fd_pr__pfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ matched to the follower
xrep_sw rep_drain en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold hold vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 3.9 pF, decay of about 2 us

* level shift and offset
* both sides drop by 0.16 V so the tail keeps headroom under icore at ss, -40 C,
* and the longer replica resistor sets the 0.17 V offset that keeps the split near zero at rest
xdrop_det_1 hold drop_det_1 vss sky130_fd_pr__res_high_po w=0.35 l=63.635 $ 0.7 Mohm in 11 bars
xdrop_det_2 drop_det_1 drop_det_2 vss sky130_fd_pr__res_high_po w=0.35 l=63.635
xdrop_det_3 drop_det_2 drop_det_3 vss sky130_fd_pr__res_high_po w=0.35 l=63.635
xdrop_det_4 drop_det_3 drop_det_4 vss sky130_fd_pr__res_high_po w=0.35 l=63.635
xdrop_det_5 drop_det_4 drop_det_5 vss sky130_fd_pr__res_high_po w=0.35 l=63.635
xdrop_det_6 drop_det_5 drop_det_6 vss sky130_fd_pr__res_high_po w=0.35 l=63.635
xdrop_det_7 drop_det_6 drop_det_7 vss sky130_fd_pr__res_high_po w=0.35 l=63.635
xdrop_det_8 drop_det_7 drop_det_8 vss sky130_fd_pr__res_high_po w=0.35 l=63.635
xdrop_det_9 drop_det_8 drop_det_9 vss sky130_fd_pr__res_high_po w=0.35 l=63.635
xdrop_det_10 drop_det_9 drop_det_10 vss sky130_fd_pr__res_high_po w=0.35 l=63.635
xdrop_det_11 drop_det_10 level vss sky130_fd_pr__res_high_po w=0.35 l=63.635
xdrop_rep_1 replica drop_rep_1 vss sky130_fd_pr__res_high_po w=0.35 l=63.48 $ 1.46 Mohm in 23 bars, interleaved with drop_det
xdrop_rep_2 drop_rep_1 drop_rep_2 vss sky130_fd_pr__res_high_po w=0.35 l=63.48
xdrop_rep_3 drop_rep_2 drop_rep_3 vss sky130_fd_pr__res_high_po w=0.35 l=63.48
xdrop_rep_4 drop_rep_3 drop_rep_4 vss sky130_fd_pr__res_high_po w=0.35 l=63.48
xdrop_rep_5 drop_rep_4 drop_rep_5 vss sky130_fd_pr__res_high_po w=0.35 l=63.48
xdrop_rep_6 drop_rep_5 drop_rep_6 vss sky130_fd_pr__res_high_po w=0.35 l=63.48
xdrop_rep_7 drop_rep_6 drop_rep_7 vss sky130_fd_pr__res_high_po w=0.35 l=63.48
xdrop_rep_8 drop_rep_7 drop_rep_8 vss sky130_fd_pr__res_high_po w=0.35 l=63.48
xdrop_rep_9 drop_rep_8 drop_rep_9 vss sky130_fd_pr__res_high_po w=0.35 l=63.48
xdrop_rep_10 drop_rep_9 drop_rep_10 vss sky130_fd_pr__res_high_po w=0.35 l=63.48
xdrop_rep_11 drop_rep_10 drop_rep_11 vss sky130_fd_pr__res_high_po w=0.35 l=63.48
xdrop_rep_12 drop_rep_11 drop_rep_12 vss sky130_fd_pr__res_high_po w=0.35 l=63.48
xdrop_rep_13 drop_rep_12 drop_rep_13 vss sky130_fd_pr__res_high_po w=0.35 l=63.48
xdrop_rep_14 drop_rep_13 drop_rep_14 vss sky130_fd_pr__res_high_po w=0.35 l=63.48
xdrop_rep_15 drop_rep_14 drop_rep_15 vss sky130_fd_pr__res_high_po w=0.35 l=63.48
xdrop_rep_16 drop_rep_15 drop_rep_16 vss sky130_fd_pr__res_high_po w=0.35 l=63.48
xdrop_rep_17 drop_rep_16 drop_rep_17 vss sky130_fd_pr__res_high_po w=0.35 l=63.48
xdrop_rep_18 drop_rep_17 drop_rep_18 vss sky130_fd_pr__res_high_po w=0.35 l=63.48
xdrop_rep_19 drop_rep_18 drop_rep_19 vss sky130_fd_pr__res_high_po w=0.35 l=63.48
xdrop_rep_20 drop_rep_19 drop_rep_20 vss sky130_fd_pr__res_high_po w=0.35 l=63.48
xdrop_rep_21 drop_rep_20 drop_rep_21 vss sky130_fd_pr__res_high_po w=0.35 l=63.48
xdrop_rep_22 drop_rep_21 drop_rep_22 vss sky130_fd_pr__res_high_po w=0.35 l=63.48
xdrop_rep_23 drop_rep_22 shift vss sky130_fd_pr__res_high_po w=0.35 l=63.48

* amp_ok
* hold is compared with the replica string 11 bars down, so the threshold
* follows the same ibias_det and res_high_po as the regulation offset. The
* reference side has eight units against one, which takes nvt ln 8 off that
* offset and keeps the release flat from ss_cold to ff_hot, because the
* detector reads more per volt of swing when cold.
* hold trails a rising envelope by its own time constant of about 1.5 us, which
* the regulation loop needs, so at the start-up rate (about 28 mvpp/us) amp_ok
* rises some 0.055 vpp above its level on a slow ramp. Eight units rather than
* six set the release near 0.32 vpp at that rate and near 0.27 vpp on a slow ramp.
xok_tail_1 ok_tail ibias_det vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four units, about 1 uA in all
xok_tail_2 ok_tail ibias_det vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xok_tail_3 ok_tail ibias_det vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xok_tail_4 ok_tail ibias_det vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xok_sense ok_mirror hold ok_tail vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak inversion, one unit of the ratio
xok_ref_1 ok_low drop_rep_11 ok_tail vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight units as the sense unit, so the ratio holds over corners
xok_ref_2 ok_low drop_rep_11 ok_tail vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xok_ref_3 ok_low drop_rep_11 ok_tail vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xok_ref_4 ok_low drop_rep_11 ok_tail vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xok_ref_5 ok_low drop_rep_11 ok_tail vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xok_ref_6 ok_low drop_rep_11 ok_tail vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xok_ref_7 ok_low drop_rep_11 ok_tail vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the two ends of the row, in place of its dummies
xok_ref_8 ok_low drop_rep_11 ok_tail vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xok_mirror ok_mirror ok_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, so the 1:1 copy holds at 1 uA
xok_load ok_low ok_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ok_low and the mirror are parked at vdd while disabled, so after en no
* current flows until the tail is biased, and ok_low stays high through the
* start of bias_pwl
xok_park_mirror ok_mirror en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, only parks the node
xok_park_low ok_low en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, only parks the node

* hysteresis: once amp_ok is high a current of about a third of the tail
* pulls ok_low, so hold must come back by about nvt ln 2 before amp_ok falls
xok_hyst ok_hyst ibias_det vss vss sky130_fd_pr__nfet_01v8 w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a little shorter than a tail unit, so amp_ok falls under 0.7 of its rising swing at -40 C
xok_hyst_sw ok_low amp_ok ok_hyst vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, little kick onto ok_low

* nor of ok_low and enb
xok_nor_pa ok_nor_mid ok_low vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, 4x nfet against the stack
xok_nor_pb amp_ok enb ok_nor_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xok_nor_pa
xok_nor_na amp_ok ok_low vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xok_nor_nb amp_ok enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum

.ends amp_reg
