.subckt amp_reg vdd vss en xin iref ibias_det icore

* enable
xinv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate, minimum size
xinv_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xoff_ref iref enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ parks the tail gate at vss
xoff_det ibias_det enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xoff_pull pull en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* the hold node is parked at vdd while disabled, which reads as zero amplitude,
* so a restart begins with the full core current instead of a stale reading
xpreset hold en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* iref input and tail
* the drop resistor lowers the input drain to about the tail drain voltage, which
* removes a 4% copy error from output conductance
xref_drop iref ref_drain vss sky130_fd_pr__res_high_po w=0.35 l=38 $ about 0.35 V at 10 uA
xref_in ref_drain iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ moderate inversion, vdsat near 0.1 V
xtail tail iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ matched to the input

* steering pair
xpair_core icore level tail vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=321.16 ps=321.16 $ weak inversion for the steepest split
xpair_dump vdd shift tail vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=321.16 ps=321.16

* detector bias
xdet_in ibias_det ibias_det vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 2 uA input
xdet_copy pull ibias_det vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ about 0.45 uA
xpull_diode pull pull vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=11.16 ps=11.16
xpull_det_a hold pull vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ about 0.09 uA a unit
xpull_det_b hold pull vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=3.16 ps=3.16
xpull_det_c hold pull vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=3.16 ps=3.16
xpull_det_d hold pull vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=3.16 ps=3.16
xpull_rep_a replica pull vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=3.16 ps=3.16
xpull_rep_b replica pull vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=3.16 ps=3.16
xpull_rep_c replica pull vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=3.16 ps=3.16
xpull_rep_d replica pull vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=3.16 ps=3.16
xsink_det_a level ibias_det vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ about 0.11 uA a unit
xsink_det_b level ibias_det vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=3.16 ps=3.16
xsink_rep_a shift ibias_det vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=3.16 ps=3.16
xsink_rep_b shift ibias_det vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=3.16 ps=3.16

* ac coupling
* both follower gates sit at vss in dc, so the reading does not depend on the dc of xin
xcouple gate xin sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ 1.5 pF, ten times the follower gate; bottom plate on the driven pin
xgate_bias gate vss vss sky130_fd_pr__res_high_po w=0.35 l=500 $ 0.5 Mohm, 0.75 us high-pass, 2 uS on xin

* detector and replica followers, each in its own n-well
xfollow follow_drain gate hold hold sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ weak inversion at 0.14 uA
xfollow_sw follow_drain en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xrep rep_drain vss replica replica sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ matched to the follower
xrep_sw rep_drain en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xhold hold vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 3.9 pF, decay of about 2 us

* level shift and offset
* both sides drop by 0.16 V so the tail keeps headroom under icore at ss, -40 C,
* and the longer replica resistor sets the 0.17 V offset that keeps the split near zero at rest
xdrop_det hold level vss sky130_fd_pr__res_high_po w=0.35 l=700 $ 0.7 Mohm
xdrop_rep replica shift vss sky130_fd_pr__res_high_po w=0.35 l=1460 $ 1.46 Mohm

.ends amp_reg
