.subckt pierce_core vdd vss en tm_margin xin xout icore

* mode logic
xinv_en_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate, minimum size
xinv_en_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_tm_p tmb tm_margin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_tm_n tmb tm_margin vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand_pa full_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_pb full_b tmb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_na full_b en nand_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_nb nand_mid tmb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_full_p full full_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_full_n full full_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pmos mirror, diode and three output units
* each switch is scaled with its unit so the mirror ratio keeps equal switch drops
xsw_diode sdiode enb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 1/4 of an output switch
xsw_out1 sout1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ about 3 mV drop at 40 uA
xsw_out2 sout2 full_b vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xsw_out3 sout3 full_b vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* the diode's third finger stands in one row beside an off finger, because a finger under 5 um falls in another model bin
xmirror_diode icore icore sdiode vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 nf=3 ad=2.175 as=2.175 pd=15.87 ps=15.87 $ 16:3 to each output, so iref stays near 10 uA, where amp_reg's input copies it exactly
xmirror_out1 xout icore sout1 vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ 4x diode, 40 uA a unit
xmirror_out2 xout icore sout2 vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=11.6 pd=84.64 ps=84.64
xmirror_out3 xout icore sout3 vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=11.6 pd=84.64 ps=84.64
xmirror_dummy_xout xout vdd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=8.7 pd=42.32 ps=63.48 $ row ends and beside the diode, held off
xmirror_dummy_icore icore vdd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmirror_dummy_diode icore vdd sdiode vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmirror_off icore en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parks the mirror gate at vdd when disabled

* gain stage, three equal units interdigitated with a dummy finger at each end
xm1_1 xout xin src1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ gm/id about 17, 0.67 mS a unit at 40 uA
xm1_2 xout xin src2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm1_3 xout xin src3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm1_dummy xout vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ row ends, held off
xsw_m1_1 src1 en vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ about 25 ohm, 2% degeneration
xsw_m1_2 src2 full vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xsw_m1_3 src3 full vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* feedback resistor, 25 bars of 64 um
* 1.5 Mohm costs about 2 ohm of negative resistance and gives Rf C1 of about 25 us
xrf_1 xin rf_1 vss sky130_fd_pr__res_high_po w=0.35 l=64
xrf_2 rf_1 rf_2 vss sky130_fd_pr__res_high_po w=0.35 l=64
xrf_3 rf_2 rf_3 vss sky130_fd_pr__res_high_po w=0.35 l=64
xrf_4 rf_3 rf_4 vss sky130_fd_pr__res_high_po w=0.35 l=64
xrf_5 rf_4 rf_5 vss sky130_fd_pr__res_high_po w=0.35 l=64
xrf_6 rf_5 rf_6 vss sky130_fd_pr__res_high_po w=0.35 l=64
xrf_7 rf_6 rf_7 vss sky130_fd_pr__res_high_po w=0.35 l=64
xrf_8 rf_7 rf_8 vss sky130_fd_pr__res_high_po w=0.35 l=64
xrf_9 rf_8 rf_9 vss sky130_fd_pr__res_high_po w=0.35 l=64
xrf_10 rf_9 rf_10 vss sky130_fd_pr__res_high_po w=0.35 l=64
xrf_11 rf_10 rf_11 vss sky130_fd_pr__res_high_po w=0.35 l=64
xrf_12 rf_11 rf_12 vss sky130_fd_pr__res_high_po w=0.35 l=64
xrf_13 rf_12 rf_13 vss sky130_fd_pr__res_high_po w=0.35 l=64
xrf_14 rf_13 rf_14 vss sky130_fd_pr__res_high_po w=0.35 l=64
xrf_15 rf_14 rf_15 vss sky130_fd_pr__res_high_po w=0.35 l=64
xrf_16 rf_15 rf_16 vss sky130_fd_pr__res_high_po w=0.35 l=64
xrf_17 rf_16 rf_17 vss sky130_fd_pr__res_high_po w=0.35 l=64
xrf_18 rf_17 rf_18 vss sky130_fd_pr__res_high_po w=0.35 l=64
xrf_19 rf_18 rf_19 vss sky130_fd_pr__res_high_po w=0.35 l=64
xrf_20 rf_19 rf_20 vss sky130_fd_pr__res_high_po w=0.35 l=64
xrf_21 rf_20 rf_21 vss sky130_fd_pr__res_high_po w=0.35 l=64
xrf_22 rf_21 rf_22 vss sky130_fd_pr__res_high_po w=0.35 l=64
xrf_23 rf_22 rf_23 vss sky130_fd_pr__res_high_po w=0.35 l=64
xrf_24 rf_23 rf_24 vss sky130_fd_pr__res_high_po w=0.35 l=64
xrf_25 rf_24 xout vss sky130_fd_pr__res_high_po w=0.35 l=64

.ends pierce_core
