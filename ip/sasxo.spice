.include bias_pwl.spice
.include amp_reg.spice
.include pierce_core.spice
.include slicer.spice
.include load_caps.spice

.subckt sasxo vdd vss xin xout en tm_margin tm_bypass ext_clk trim0 trim1 trim2 clk_out
xbias vdd vss en iref ibias_det bias_pwl
xreg vdd vss en xin iref ibias_det icore amp_reg
xcore vdd vss en tm_margin xin xout icore pierce_core
xslicer vdd vss en tm_bypass ext_clk xin clk_out slicer
xloads vss xin xout trim0 trim1 trim2 load_caps

* estimated wire loads until the blocks are drawn
cwire_xin xin vss 60f
cwire_xout xout vss 60f
cwire_iref iref vss 10f
cwire_ibias_det ibias_det vss 10f
cwire_icore icore vss 15f
cwire_clk_out clk_out vss 20f
.ends sasxo
