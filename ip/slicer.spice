.subckt slicer vdd vss en tm_margin tm_bypass ext_clk xin amp_ok islice clk_out clk_ready

* coupling and bias
* bottom plate on xin, where the 18 pF load swamps its parasitic
xcouple cin xin sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF, about 80% of the swing reaches cin
xbias rep_pass cin vss sky130_fd_pr__res_high_po w=0.35 l=45 $ about 42 kohm, corner near 2.5 mhz, so cin follows the level of xin as the core restarts
* the replica floats up while disabled, so the bias path opens and cin keeps its level for the next enable
xbias_pass rep_pass en rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so its own nonlinear resistance stays small beside the 42 kohm

* comparator
xcomp_n cout cin comp_foot vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 10 um2 for about 0.7 mV trip sigma
xcomp_p cout cin vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=61.16 ps=61.16 $ 3x nfet, trip near 0.68 v at tt
xcomp_en comp_foot en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ under 3 mV drop at ff_hot
* keeps cout high while disabled, so the first gain stage draws nothing
xcomp_hold cout en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2 $ minimum, leakage only when enabled

* replica
* copies the comparator device for device, switch included, so the two trip points match
xrep_n rep rep rep_foot vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ as xcomp_n
xrep_p rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=61.16 ps=61.16 $ as xcomp_p
xrep_en rep_foot en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ as xcomp_en

* gain stages
xgain1_n g1 cout vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ comparator's l and ratio, trip tracks over corners
xgain1_p g1 cout vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ 3x nfet as in the comparator
xgain2_n g2 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=2.16 ps=2.16 $ minimum
xgain2_p g2 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=4.16 ps=4.16 $ 3x for a trip near mid-rail
xgain3_n sliced g2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=2.16 ps=2.16 $ minimum
xgain3_p sliced g2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=4.16 ps=4.16 $ 3x for a trip near mid-rail

* bypass select
xbyp_inv_n bypass_b tm_bypass vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=2.16 ps=2.16 $ minimum
xbyp_inv_p bypass_b tm_bypass vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ 2x nfet

* nand of sliced, en and bypass_b
xsel_pa osc_b sliced vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ parallel pull-up, one device wide
xsel_pb osc_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ as xsel_pa
xsel_pc osc_b bypass_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ as xsel_pa
xsel_na osc_b sliced sel_mid1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=4.16 ps=4.16 $ 3x for a stack of three
xsel_nb sel_mid1 en sel_mid2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=4.16 ps=4.16 $ as xsel_na
xsel_nc sel_mid2 bypass_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=4.16 ps=4.16 $ as xsel_na

* nand of ext_clk and tm_bypass
xext_pa ext_b ext_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ parallel pull-up, one device wide
xext_pb ext_b tm_bypass vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ as xext_pa
xext_na ext_b ext_clk ext_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ 2x for a stack of two
xext_nb ext_mid tm_bypass vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ as xext_na

* merge
xmux_pa mux osc_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ parallel pull-up, one device wide
xmux_pb mux ext_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ as xmux_pa
xmux_na mux osc_b mux_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ 2x for a stack of two
xmux_nb mux_mid ext_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ as xmux_na

* output driver
xdrv1_n mux_b mux vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=2.16 ps=2.16 $ minimum
xdrv1_p mux_b mux vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ 2x nfet
xdrv2_n clk_out mux_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ about 100 ps into a buf_2 and 50 fF of wire
xdrv2_p clk_out mux_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 2x nfet

* interim islice load and clk_ready
xslice_diode islice islice vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xready_inv_p ready_b amp_ok vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xready_inv_n ready_b amp_ok vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=2.16 ps=2.16
xready_p clk_ready ready_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xready_n clk_ready ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=2.16 ps=2.16

.ends slicer
