.include bias_pwl.spice
.include amp_reg.spice
.include pierce_core.spice
.include slicer.spice
.include load_caps.spice

.subckt sasxo vdd vss xin xout en tm_margin tm_bypass ext_clk trim0 trim1 trim2 clk_out clk_ready
xbias vdd vss en iref ibias_det islice bias_pwl
xreg vdd vss en xin iref ibias_det icore amp_ok amp_reg
xcore vdd vss en tm_margin xin xout icore pierce_core
xslicer vdd vss en tm_margin tm_bypass ext_clk xin amp_ok islice clk_out clk_ready slicer
xloads vss xin xout trim0 trim1 trim2 load_caps
xwires vss xin xout iref ibias_det icore islice amp_ok clk_out clk_ready sasxo_wires
.ends sasxo

* wires between the blocks until the top is drawn, as met3 at 0.1 fF/um over the
* lengths that layout/draw.py --wires gives for its floorplan
.subckt sasxo_wires vss xin xout iref ibias_det icore islice amp_ok clk_out clk_ready
cwire_xin xin vss 18f $ 182 um from the load array to the core, regulator and slicer
cwire_xout xout vss 1f $ 7 um, the core's strap sits over the array's
cwire_iref iref vss 23f $ 227 um from the bias generator to the regulator
cwire_ibias_det ibias_det vss 23f $ 229 um beside iref
cwire_icore icore vss 6f $ 62 um from the regulator to the core
cwire_islice islice vss 17f $ 169 um from the bias generator to the slicer
cwire_amp_ok amp_ok vss 11f $ 108 um from the regulator to the slicer
cwire_clk_out clk_out vss 20f $ not in the floorplan: the slicer to the macro edge and the first buffer
cwire_clk_ready clk_ready vss 20f $ not in the floorplan: the slicer to the macro edge
.ends sasxo_wires
