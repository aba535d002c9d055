.subckt bias_pwl vdd vss en iref ibias_det

* enable
xinv_en_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ static gate, minimum size
xinv_en_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16

* vgs loop
* the pmos unit (w=16 l=4, 1.7 uA here) is shared by every mirror below so the copies match
xvgs_pdiode vgs_pg vgs_pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ wide unit keeps vsg near 1.2 V at ss, -40 C
xvgs_pload vgs_x vgs_pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
xvgs_pres vgs_y vgs_pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
xvgs_ref vgs_x vgs_y vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ near its zero-tc point, vgs about 0.67 V
xvgs_drive vgs_pg vgs_x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=2.16 ps=2.16 $ low gm sets the loop bandwidth
xvgs_r vgs_y vss vss sky130_fd_pr__res_high_po w=0.35 l=398 $ about 400 kohm, vgs/r of 1.7 uA
* miller cap across the reference device; without it the loop rings because the mirror gate carries about 4 pF
xvgs_cc vgs_x vgs_y sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF

* ptat loop
xptat_pdiode ptat_pg ptat_pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
xptat_pout ptat_g ptat_pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=33.16 ps=33.16

* ratio pair 1:8, one row with the unit in the middle
xptat_dummy1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
xptat_ratio1 ptat_pg ptat_g ptat_s vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ weak inversion at 1 uA, large area for matching
xptat_ratio2 ptat_pg ptat_g ptat_s vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
xptat_ratio3 ptat_pg ptat_g ptat_s vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
xptat_ratio4 ptat_pg ptat_g ptat_s vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
xptat_unit ptat_g ptat_g vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
xptat_ratio5 ptat_pg ptat_g ptat_s vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
xptat_ratio6 ptat_pg ptat_g ptat_s vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
xptat_ratio7 ptat_pg ptat_g ptat_s vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
xptat_ratio8 ptat_pg ptat_g ptat_s vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
xptat_dummy2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
xptat_r ptat_s vss vss sky130_fd_pr__res_high_po w=0.69 l=150 $ about 70 kohm, n vt ln 8 / r of 1 uA at 27 C

* ptat copy to an nmos sink
xcopy_pout copy_g ptat_pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
xcopy_dummy1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=13.16 ps=13.16
xcopy_nsink1 pwl_g copy_g vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ strong inversion and large area, these units set the breakpoint
xcopy_nsink2 pwl_g copy_g vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=13.16 ps=13.16
xcopy_ndiode copy_g copy_g vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=13.16 ps=13.16
xcopy_nsink3 pwl_g copy_g vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=13.16 ps=13.16
xcopy_dummy2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=13.16 ps=13.16

* subtraction
* pwl_g takes 3 iptat out and ic = ivgs + iptat in, so the diode only conducts above the breakpoint
xconst_pvgs pwl_g vgs_pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
xconst_pptat pwl_g ptat_pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
xpwl_pdiode pwl_g pwl_g vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
xpwl_hold pwl_g release vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=2.16 ps=2.16 $ switch only
xpunit_dummy1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
xpunit_dummy2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=33.16 ps=33.16

* release
* pwl_g is held at vdd until ivgs/4 exceeds iptat/8, because a ptat loop that wins the start-up race would
* otherwise see ic still rising and push iref far above its final value
xrel_p release vgs_pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ half a unit
xrel_n release copy_g vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=4.16 ps=4.16 $ quarter of a copy unit
xrel_off release enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=2.16 ps=2.16

* outputs
xout_vgs iref vgs_pg vdd vdd sky130_fd_pr__pfet_01v8 w=53.8 l=4 ad=15.602 as=15.602 pd=108.76 ps=108.76 $ 3.36 units, flat part of iref
xout_ptat iref ptat_pg vdd vdd sky130_fd_pr__pfet_01v8 w=53.8 l=4 ad=15.602 as=15.602 pd=108.76 ps=108.76
xout_pwl iref pwl_g vdd vdd sky130_fd_pr__pfet_01v8 w=58.8 l=4 ad=17.052 as=17.052 pd=118.76 ps=118.76 $ 3.68 units, sets the slope above the breakpoint
xdet_vgs ibias_det vgs_pg vdd vdd sky130_fd_pr__pfet_01v8 w=11.54 l=4 ad=3.3466 as=3.3466 pd=24.24 ps=24.24 $ 0.72 units, 2 uA flat
xdet_ptat ibias_det ptat_pg vdd vdd sky130_fd_pr__pfet_01v8 w=11.54 l=4 ad=3.3466 as=3.3466 pd=24.24 ps=24.24

* vgs start-up
xvgs_su_pull1 vgs_su_mid1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=2.16 ps=2.16 $ three in series, 0.2 uA bleed
xvgs_su_pull2 vgs_su_mid2 enb vgs_su_mid1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=2.16 ps=2.16
xvgs_su_pull3 vgs_su enb vgs_su_mid2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=2.16 ps=2.16
xvgs_su_sense vgs_su vgs_y vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ outruns the bleed well before vgs_y settles
xvgs_su_kick vgs_pg vgs_su vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=2.16 ps=2.16 $ long, so the kick stays near the loop current
xvgs_su_off vgs_su enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=2.16 ps=2.16

* ptat start-up
* pulled up by a copy of the vgs loop, so the ptat loop starts only after it
xptat_su_pull ptat_su vgs_pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=2.16 ps=2.16 $ 0.1 uA
xptat_su_sense ptat_su ptat_g vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
xptat_su_kick ptat_pg ptat_su ptat_su_lim vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 $ switch only
* kick limited to about 0.3 uA, below the ptat current at ss, -40 C, to avoid an overshoot of iref
xptat_su_limit1 ptat_su_lim vgs_x ptat_su_lim2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=2.16 ps=2.16 $ 1/5 of the drive device
xptat_su_limit2 ptat_su_lim2 vgs_x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=2.16 ps=2.16
xptat_su_off ptat_su enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=2.16 ps=2.16

* disable clamps
xvgs_off_p vgs_pg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=2.16 ps=2.16 $ switches only
xvgs_off_x vgs_x enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=2.16 ps=2.16
xvgs_off_y vgs_y enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=2.16 ps=2.16
xptat_off_p ptat_pg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=2.16 ps=2.16
xptat_off_n ptat_g enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=2.16 ps=2.16
xcopy_off copy_g enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=2.16 ps=2.16

.ends bias_pwl
