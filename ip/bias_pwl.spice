.subckt bias_pwl vdd vss en iref ibias_det islice

* enable
xinv_en_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate, minimum size
xinv_en_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* vgs loop
* the pmos unit (w=16 l=4, 1.7 uA here) is shared by every mirror below so the copies match
xvgs_pdiode vgs_pg vgs_pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ wide unit keeps vsg near 1.2 V at ss, -40 C
xvgs_pload vgs_x vgs_pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
xvgs_pres vgs_y vgs_pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
* the reference is a stack of eight minimum-width short nfets, whose threshold moves about three times
* as far over process as a wide long one's, so ivgs is nearly as high at ss with res high as at ff with res low
xvgs_ref1 vgs_x vgs_y vgs_st1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ vgs about 0.96 V at 1.7 uA, close to its zero-tc point
xvgs_ref2 vgs_st1 vgs_y vgs_st2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xvgs_ref3 vgs_st2 vgs_y vgs_st3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xvgs_ref4 vgs_st3 vgs_y vgs_st4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xvgs_ref5 vgs_st4 vgs_y vgs_st5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xvgs_ref6 vgs_st5 vgs_y vgs_st6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xvgs_ref7 vgs_st6 vgs_y vgs_st7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xvgs_ref8 vgs_st7 vgs_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xvgs_drive vgs_pg vgs_x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ low gm sets the loop bandwidth; at l=8 the short reference overshot 80% after en
* about 560 kohm in eleven bars of 50 um, vgs/r of 1.7 uA
xvgs_r1 vgs_y vgs_r1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xvgs_r2 vgs_r1 vgs_r2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xvgs_r3 vgs_r2 vgs_r3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xvgs_r4 vgs_r3 vgs_r4 vss sky130_fd_pr__res_high_po w=0.35 l=50
xvgs_r5 vgs_r4 vgs_r5 vss sky130_fd_pr__res_high_po w=0.35 l=50
xvgs_r6 vgs_r5 vgs_r6 vss sky130_fd_pr__res_high_po w=0.35 l=50
xvgs_r7 vgs_r6 vgs_r7 vss sky130_fd_pr__res_high_po w=0.35 l=50
xvgs_r8 vgs_r7 vgs_r8 vss sky130_fd_pr__res_high_po w=0.35 l=50
xvgs_r9 vgs_r8 vgs_r9 vss sky130_fd_pr__res_high_po w=0.35 l=50
xvgs_r10 vgs_r9 vgs_r10 vss sky130_fd_pr__res_high_po w=0.35 l=50
xvgs_r11 vgs_r10 vss vss sky130_fd_pr__res_high_po w=0.35 l=50
* miller cap across the reference device; without it the loop rings because the mirror gate carries about 4 pF
xvgs_cc vgs_x vgs_y sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF

* ptat loop
xptat_pdiode ptat_pg ptat_pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
xptat_pout ptat_g ptat_pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16

* ratio pair 1:8, one row with the unit's two fingers in the middle
* the dummies close the row's ends and part the unit from the ratio devices, whose sources differ
xptat_dummy1 ptat_s vss vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=3.48 pd=16.58 ps=24.87
xptat_dummy2 ptat_s vss vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=3.48 pd=16.58 ps=24.87
xptat_ratio1 ptat_pg ptat_g ptat_s vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion at 1 uA, large area for matching
xptat_ratio2 ptat_pg ptat_g ptat_s vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xptat_ratio3 ptat_pg ptat_g ptat_s vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xptat_ratio4 ptat_pg ptat_g ptat_s vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xptat_unit ptat_g ptat_g vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xptat_ratio5 ptat_pg ptat_g ptat_s vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xptat_ratio6 ptat_pg ptat_g ptat_s vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xptat_ratio7 ptat_pg ptat_g ptat_s vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xptat_ratio8 ptat_pg ptat_g ptat_s vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* about 70 kohm in three bars of 50 um, n vt ln 8 / r of 1 uA at 27 C
xptat_r1 ptat_s ptat_r1 vss sky130_fd_pr__res_high_po w=0.69 l=50
xptat_r2 ptat_r1 ptat_r2 vss sky130_fd_pr__res_high_po w=0.69 l=50
xptat_r3 ptat_r2 vss vss sky130_fd_pr__res_high_po w=0.69 l=50

* ptat copy to an nmos sink
* two rows, each the other turned, so the diode's fingers share the sinks' centroid
xcopy_pout copy_g ptat_pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
xcopy_dummy1 pwl_g vss vss vss sky130_fd_pr__nfet_01v8 w=6.2 l=12 nf=2 ad=0.9 as=1.8 pd=6.78 ps=13.56 $ row ends, off
xcopy_nsink1 pwl_g copy_g vss vss sky130_fd_pr__nfet_01v8 w=6.2 l=12 nf=2 ad=0.9 as=0.9 pd=6.78 ps=6.78 $ strong inversion and large area, these units set the breakpoint; 3.1 um against the diode's 3 puts it near -10 C at ss
xcopy_nsink2 pwl_g copy_g vss vss sky130_fd_pr__nfet_01v8 w=6.2 l=12 nf=2 ad=0.9 as=0.9 pd=6.78 ps=6.78
xcopy_ndiode copy_g copy_g vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcopy_nsink3 pwl_g copy_g vss vss sky130_fd_pr__nfet_01v8 w=6.2 l=12 nf=2 ad=0.9 as=0.9 pd=6.78 ps=6.78
xcopy_dummy2 copy_g vss vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ row ends, off

* subtraction
* pwl_g takes 3.1 iptat out and ic = ivgs + iptat in, so the diode only conducts above the breakpoint
xconst_pvgs pwl_g vgs_pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
xconst_pptat pwl_g ptat_pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
xpwl_pdiode pwl_g pwl_g vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
xpwl_hold pwl_g release vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch only
xpunit_dummy1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ ends of the unit rows
xpunit_dummy2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=14.57 l=4 nf=4 ad=3.17 as=3.17 pd=23.6 ps=23.6 $ ends of the first output rows
xpunit_dummy3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ ends of the second output rows

* release
* pwl_g is held at vdd until ivgs/4 exceeds iptat/8, because a ptat loop that wins the start-up race would
* otherwise see ic still rising and push iref far above its final value
xrel_p release vgs_pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 $ half a unit
xrel_n release copy_g vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ quarter of a copy unit
xrel_off release enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* outputs
xout_vgs iref vgs_pg vdd vdd sky130_fd_pr__pfet_01v8 w=38.25 l=4 nf=10 ad=5.55 as=6.66 pd=42.0 ps=50.4 $ 2.39 units; ff, 85 C, 1.98 V reads about 735 ohm extracted
xout_ptat iref ptat_pg vdd vdd sky130_fd_pr__pfet_01v8 w=43.71 l=4 nf=12 ad=6.34 as=7.4 pd=47.9 ps=55.9 $ 2.73 units
xout_pwl iref pwl_g vdd vdd sky130_fd_pr__pfet_01v8 w=87.42 l=4 nf=24 ad=12.68 as=13.2 pd=94.5 ps=98.6 $ 5.46 units, steep above the breakpoint, so the cap below holds the hot current at ff
xdet_vgs ibias_det vgs_pg vdd vdd sky130_fd_pr__pfet_01v8 w=11.52 l=4 nf=3 ad=2.23 as=2.23 pd=16.5 ps=16.5 $ 0.72 units, 2 uA flat
xdet_ptat ibias_det ptat_pg vdd vdd sky130_fd_pr__pfet_01v8 w=11.52 l=4 nf=3 ad=2.23 as=2.23 pd=16.5 ps=16.5
xslice_vgs islice vgs_pg vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=4 nf=16 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ 4 units of ivgs, 6.4 to 7.2 uA at ss and 6.8 to 7.8 uA at ff

* cap on the total
* cap takes a third of the ptat and pwl shares in and 0.84 ivgs plus 0.7 iptat out, and 2.74 times
* its excess leaves iref, so iref is at most about 5.2 ivgs plus 1.9 iptat. ivgs comes from the short
* reference and is nearly the same at ss and ff, while the ptat and pwl shares follow 1/r, so the cap
* holds the hot current at ff and stays above it at ss.
xcap_pptat cap ptat_pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
xcap_ppwl1 cap pwl_g vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
xcap_ppwl2 cap pwl_g vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
xcap_dummy1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1.02 l=4 ad=0.148 as=0.296 pd=1.31 ps=2.62 $ row ends, off
xcap_dummy2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1.02 l=4 ad=0.148 as=0.296 pd=1.31 ps=2.62
xcap_dummy3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1.121 l=4 ad=0.163 as=0.325 pd=1.41 ps=2.82
xcap_dummy4 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1.121 l=4 ad=0.163 as=0.325 pd=1.41 ps=2.82
xcap_nsink cap vgs_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.84 of xvgs_drive, which carries ivgs
xcap_nptat cap copy_g vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=12 nf=2 ad=0.609 as=0.609 pd=5.18 ps=5.18 $ 0.7 of a copy unit, so the cap rises with temperature and ff peaks less at 27 C
xcap_ndiode cap cap vss vss sky130_fd_pr__nfet_01v8 w=2.242 l=4 nf=2 ad=0.325 as=0.325 pd=2.82 ps=2.82 $ the sinks are 2.73 times this
xcap_sink1 iref cap vss vss sky130_fd_pr__nfet_01v8 w=2.04 l=4 nf=2 ad=0.296 as=0.296 pd=2.62 ps=2.62 $ short, so the cap node follows the breakpoint current as it is released
xcap_sink2 iref cap vss vss sky130_fd_pr__nfet_01v8 w=2.04 l=4 nf=2 ad=0.296 as=0.296 pd=2.62 ps=2.62
xcap_sink3 iref cap vss vss sky130_fd_pr__nfet_01v8 w=2.04 l=4 nf=2 ad=0.296 as=0.296 pd=2.62 ps=2.62

* vgs start-up
xvgs_su_pull1 vgs_su_mid1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.0725 as=0.145 pd=0.79 ps=1.58 $ three in series, 0.2 uA bleed
xvgs_su_pull2 vgs_su_mid2 enb vgs_su_mid1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
xvgs_su_pull3 vgs_su enb vgs_su_mid2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.0725 pd=1.58 ps=0.79
xvgs_su_sense vgs_su vgs_y vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ outruns the bleed well before vgs_y settles
xvgs_su_kick vgs_pg vgs_su vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.0725 pd=1.58 ps=0.79 $ long, so the kick stays near the loop current
xvgs_su_off vgs_su enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.0725 pd=1.58 ps=0.79

* ptat start-up
* pulled up by a copy of the vgs loop, so the ptat loop starts only after it
xptat_su_pull ptat_su vgs_pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.1 uA
xptat_su_sense ptat_su ptat_g vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptat_su_kick ptat_pg ptat_su ptat_su_lim vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.0725 pd=1.58 ps=0.79 $ switch only
* kick limited to about 0.3 uA, below the ptat current at ss, -40 C, to avoid an overshoot of iref
xptat_su_limit1 ptat_su_lim vgs_x ptat_su_lim2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.0725 as=0.0725 pd=0.79 ps=0.79 $ four in series, 1/5 of the drive device
xptat_su_limit2 ptat_su_lim2 vgs_x ptat_su_lim3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
xptat_su_limit3 ptat_su_lim3 vgs_x ptat_su_lim4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
xptat_su_limit4 ptat_su_lim4 vgs_x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.0725 as=0.145 pd=0.79 ps=1.58
xptat_su_off ptat_su enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* disable clamps
xvgs_off_p vgs_pg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.0725 pd=1.58 ps=0.79 $ switches only
xvgs_off_x vgs_x enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.0725 pd=1.58 ps=0.79
xvgs_off_y vgs_y enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.0725 pd=1.58 ps=0.79
xptat_off_p ptat_pg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.0725 pd=1.58 ps=0.79
xptat_off_n ptat_g enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.0725 pd=1.58 ps=0.79
xcopy_off copy_g enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.0725 pd=1.58 ps=0.79

.ends bias_pwl
