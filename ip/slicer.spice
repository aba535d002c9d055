.subckt slicer vdd vss en tm_margin tm_bypass ext_clk xin amp_ok islice clk_out clk_ready

* enable
xen_inv_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xen_inv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_buf_n enbuf enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xen_buf_p enbuf enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias
xslice_diode islice islice vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ w/l 2 keeps every unit in saturation down to rep's 0.34 V at ss_cold
xslice_off islice enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch only, keeps the mirror off while the bias generator is off

* coupling and bias
* bottom plate on xin, where the 18 pF load swamps its parasitic
xcouple cin xin sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF, about 95% of the swing reaches cin
* 200 kohm keeps the signal current into rep near 2 uA at 0.8 Vpp, because a larger one is rectified
* by the replica diode and moves cin's level against the trip point by up to 20 mV
xbias1 rep_pass bias_r1 vss sky130_fd_pr__res_high_po w=0.35 l=53.85 $ four bars, about 200 kohm in all
xbias2 bias_r1 bias_r2 vss sky130_fd_pr__res_high_po w=0.35 l=53.85
xbias3 bias_r2 bias_r3 vss sky130_fd_pr__res_high_po w=0.35 l=53.85
xbias4 bias_r3 cin vss sky130_fd_pr__res_high_po w=0.35 l=53.85
xbias_pass rep_pass en rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so its own nonlinear resistance stays small beside the 200 kohm

* comparator
* pmos input over one mirror unit, tripping where cin equals rep
xcomp_p cout cin vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ small, so cout stays light and both edges fast at 0.27 Vpp; about 4 mV of offset sigma with xrep_p
xcomp_tail cout islice vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one mirror unit
xcomp_hold cout en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, leakage only when enabled

* replica
xrep_p rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xcomp_p
xrep_tail rep islice vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xcomp_tail

* gain stages
* the first is current-defined like the comparator, so its trip follows cout's level at the trip over the corners
xgain1_p g1 cout vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ half of xcomp_p's w/l at half its current, so the trip sits at rep; l=0.5 keeps its gate light on cout
xgain1_tail g1 islice vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a mirror unit
xgain1_off g1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch only
xgain2_n g2 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgain2_p g2 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3x nfet for a trip near mid-rail
xgain3_n sliced g2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgain3_p sliced g2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3x nfet for a trip near mid-rail

* release clock
xck_inv_n ckb sliced vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xck_inv_p ckb sliced vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck_buf_n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xck_buf_p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias ready
* islice discharges a capacitor precharged while en is low. The release waits for it, because while
* islice settles the replica moves faster than cin can follow through 200 kohm, and the duty drifts by up to 15%
xready_pre timer en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
xready_sink timer islice vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a sixteenth of a mirror unit, about 0.4 uA
xready_cap timer vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39 $ 3 pF, so bias_ready rises 9 to 13 us after en
xready_inv1_n ready_1 timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, so the slow ramp at timer draws little crowbar current
xready_inv1_p ready_1 timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xready_inv1_n
xready_inv2_n ready_2 ready_1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xready_inv2_p ready_2 ready_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xready_inv3_n bias_ready ready_2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xready_inv3_p bias_ready ready_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* count clear, low while en and either amp_ok or tm_margin are high
xcnt_clr_pa cnt_clr en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcnt_clr_pb cnt_clr_mid amp_ok vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x for a stack of two
xcnt_clr_pc cnt_clr tm_margin cnt_clr_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xcnt_clr_pb
xcnt_clr_na cnt_clr en cnt_clr_low vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcnt_clr_nb cnt_clr_low amp_ok vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcnt_clr_nc cnt_clr_low tm_margin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcnt_run_n cnt_run cnt_clr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcnt_run_p cnt_run cnt_clr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* count flop, falling edge of sliced, d from bias_ready
* with the release flop it also resolves amp_ok, which is asynchronous to sliced
xcnt_min_n cnt_m1 ck bias_ready vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcnt_min_p cnt_m1 ckb bias_ready vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcnt_mnand_pa cnt_m2 cnt_m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcnt_mnand_pb cnt_m2 cnt_run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcnt_mnand_na cnt_m2 cnt_m1 cnt_mmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcnt_mnand_nb cnt_mmid cnt_run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcnt_minv_n cnt_m3 cnt_m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ feedback, weaker than the pass gates that overwrite it
xcnt_minv_p cnt_m3 cnt_m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcnt_mfb_n cnt_m1 ckb cnt_m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcnt_mfb_p cnt_m1 ck cnt_m3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcnt_sin_n cnt_s1 ckb cnt_m2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcnt_sin_p cnt_s1 ck cnt_m2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcnt_snor_pa cnt_smid cnt_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4x nfet for a stack of two
xcnt_snor_pb cnt_q cnt_clr cnt_smid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xcnt_snor_pa
xcnt_snor_na cnt_q cnt_s1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcnt_snor_nb cnt_q cnt_clr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcnt_sinv_n cnt_s3 cnt_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xcnt_minv_n
xcnt_sinv_p cnt_s3 cnt_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcnt_sfb_n cnt_s1 ck cnt_s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcnt_sfb_p cnt_s1 ckb cnt_s3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* release flop, falling edge of sliced, cleared while en is low
* open changes just after sliced falls, so the gate below passes whole pulses only
xrel_min_n rel_m1 ck cnt_q vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrel_min_p rel_m1 ckb cnt_q vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrel_mnand_pa rel_m2 rel_m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrel_mnand_pb rel_m2 enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrel_mnand_na rel_m2 rel_m1 rel_mmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrel_mnand_nb rel_mmid enbuf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrel_minv_n rel_m3 rel_m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ feedback, weaker than the pass gates that overwrite it
xrel_minv_p rel_m3 rel_m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrel_mfb_n rel_m1 ckb rel_m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrel_mfb_p rel_m1 ck rel_m3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrel_sin_n rel_s1 ckb rel_m2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrel_sin_p rel_s1 ck rel_m2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrel_snor_pa rel_smid rel_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4x nfet for a stack of two
xrel_snor_pb open enb rel_smid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xrel_snor_pa
xrel_snor_na open rel_s1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrel_snor_nb open enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrel_sinv_n rel_s3 open vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xcnt_minv_n
xrel_sinv_p rel_s3 open vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrel_sfb_n rel_s1 ck rel_s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrel_sfb_p rel_s1 ckb rel_s3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* clk_ready
* amp_ok acts directly, because a stopped crystal can leave sliced high and open can then not change
xrdy_nand_pa rdy_b amp_ok vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdy_nand_pb rdy_b open vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdy_nand_na rdy_b amp_ok rdy_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdy_nand_nb rdy_mid open vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdy_drv_n clk_ready rdy_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdy_drv_p clk_ready rdy_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x nfet; drives the pin's 20 fF and a buffer

* bypass select
xbyp_inv_n bypass_b tm_bypass vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbyp_inv_p bypass_b tm_bypass vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate, nand of sliced, open and bypass_b
xsel_pa osc_b sliced vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel_pb osc_b open vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel_pc osc_b bypass_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel_na osc_b sliced sel_mid1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3x for a stack of three
xsel_nb sel_mid1 open sel_mid2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xsel_na
xsel_nc sel_mid2 bypass_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xsel_na

* nand of ext_clk and tm_bypass
xext_pa ext_b ext_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xext_pb ext_b tm_bypass vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xext_na ext_b ext_clk ext_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x for a stack of two
xext_nb ext_mid tm_bypass vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xext_na

* merge
xmux_pa mux osc_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmux_pb mux ext_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmux_na mux osc_b mux_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x for a stack of two
xmux_nb mux_mid ext_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmux_na

* output driver
xdrv1_n mux_b mux vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdrv1_p mux_b mux vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv2_n clk_out mux_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 100 ps into a buf_2 and 50 fF of wire
xdrv2_p clk_out mux_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x nfet

.ends slicer
