.subckt load_caps vss xin xout trim0 trim1 trim2

* fixed load on xin, 1 pF units
* 2 pF less on each pin than the load needs, because the board adds about that much
xc1_fixed_1 xin vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit, kept under 30 um a side
xc1_fixed_2 xin vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1_fixed_3 xin vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1_fixed_4 xin vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1_fixed_5 xin vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1_fixed_6 xin vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1_fixed_7 xin vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1_fixed_8 xin vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1_fixed_9 xin vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1_fixed_10 xin vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1_fixed_11 xin vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1_fixed_quarter xin vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18 $ 0.25 pf, centres code 100 at tt

* fixed load on xout, larger so the xout trough keeps M1 saturated
xc2_fixed_1 xout vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2_fixed_2 xout vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2_fixed_3 xout vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2_fixed_4 xout vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2_fixed_5 xout vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2_fixed_6 xout vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2_fixed_7 xout vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2_fixed_8 xout vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2_fixed_9 xout vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2_fixed_10 xout vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2_fixed_11 xout vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2_fixed_12 xout vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2_fixed_13 xout vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2_fixed_14 xout vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2_fixed_15 xout vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2_fixed_16 xout vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2_fixed_17 xout vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2_fixed_18 xout vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2_fixed_19 xout vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2_fixed_20 xout vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2_fixed_21 xout vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2_fixed_quarter xout vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18

* trim bit 0, 1 pF on each pin
xc_xin_trim0_1 xin xin_trim0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xsw_xin_trim0 xin_trim0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ about 80 ohm, 0.3 uS of loss at 10 MHz
xc_xout_trim0_1 xout xout_trim0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xsw_xout_trim0 xout_trim0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* trim bit 1, 2 pF on each pin
xc_xin_trim1_1 xin xin_trim1 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc_xin_trim1_2 xin xin_trim1 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xsw_xin_trim1 xin_trim1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ switch scaled with its capacitor
xc_xout_trim1_1 xout xout_trim1 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc_xout_trim1_2 xout xout_trim1 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xsw_xout_trim1 xout_trim1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* trim bit 2, 4 pF on each pin
xc_xin_trim2_1 xin xin_trim2 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc_xin_trim2_2 xin xin_trim2 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc_xin_trim2_3 xin xin_trim2 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc_xin_trim2_4 xin xin_trim2 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xsw_xin_trim2 xin_trim2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xc_xout_trim2_1 xout xout_trim2 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc_xout_trim2_2 xout xout_trim2 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc_xout_trim2_3 xout xout_trim2 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc_xout_trim2_4 xout xout_trim2 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xsw_xout_trim2 xout_trim2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* the dummy plates around and inside the array have both plates on vss, so they are left out

.ends load_caps
