.subckt pierce_core vdd vss en tm_margin xin xout icore

* mode logic
xinv_en_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate, minimum size
xinv_en_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xinv_tm_p tmb tm_margin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_tm_n tmb tm_margin vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xnand_pa full_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_pb full_b tmb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_na full_b en nand_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_nb nand_mid tmb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_full_p full full_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_full_n full full_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* pmos mirror, diode and three output units
* each switch is scaled with its unit so the mirror ratio keeps equal switch drops
xsw_diode sdiode enb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=6.6 ps=13.2 $ 1/4 of an output switch
xsw_out1 sout1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.5 pd=26.3 ps=29.5 $ about 3 mV drop at 40 uA
xsw_out2 sout2 full_b vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.5 pd=26.3 ps=29.5
xsw_out3 sout3 full_b vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.5 pd=26.3 ps=29.5
xmirror_diode icore icore sdiode vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=3.6 pd=13.2 ps=16.8 $ wide so vsg stays near 1.15 V at ss, -40 C
xmirror_out1 xout icore sout1 vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=12.3 pd=50.3 ps=53.5 $ 4x diode, 40 uA a unit
xmirror_out2 xout icore sout2 vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=12.3 pd=50.3 ps=53.5
xmirror_out3 xout icore sout3 vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=12.3 pd=50.3 ps=53.5
xmirror_off icore en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ parks the mirror gate at vdd when disabled

* gain stage, three equal units
xm1_1 xout xin src1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=3.6 pd=13.2 ps=16.8 $ gm/id about 17, 0.67 mS a unit at 40 uA
xm1_2 xout xin src2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=3.6 pd=13.2 ps=16.8
xm1_3 xout xin src3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=3.6 pd=13.2 ps=16.8
xsw_m1_1 src1 en vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.5 pd=26.3 ps=29.5 $ about 25 ohm, 2% degeneration
xsw_m1_2 src2 full vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.5 pd=26.3 ps=29.5
xsw_m1_3 src3 full vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.5 pd=26.3 ps=29.5

* feedback resistor, four segments
* 1.5 Mohm costs about 2 ohm of negative resistance and gives Rf C1 of about 25 us
xrf_1 xin rf_a vss sky130_fd_pr__res_high_po w=0.35 l=400
xrf_2 rf_a rf_b vss sky130_fd_pr__res_high_po w=0.35 l=400
xrf_3 rf_b rf_c vss sky130_fd_pr__res_high_po w=0.35 l=400
xrf_4 rf_c xout vss sky130_fd_pr__res_high_po w=0.35 l=400

.ends pierce_core
