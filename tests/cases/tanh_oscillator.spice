* stand-in for the steady bench: an ideal saturating transconductor with fixed loads
* c1 and c2 leave out the 2 pF of board stray that the bench puts on each pin
.param drive_current=50u drive_scale=25m
.subckt sasxo vdd vss xin xout en tm_margin tm_bypass ext_clk trim0 trim1 trim2 clk_out clk_ready
c1 xin vss 16p
c2 xout vss 25p
rbias_in xin vss 100meg
rbias_out xout vss 100meg
bgm xout vss i = drive_current * tanh(v(xin) / drive_scale)
bclock clk_out vss v = 0.9 + 0.9 * tanh(200 * v(xin))
rready clk_ready vss 1meg
.ends sasxo
