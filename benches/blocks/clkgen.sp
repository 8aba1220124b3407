Trecho block bench: clock generator phases into the switches they drive
* Sign-off supplies the models, the temperature and the parameter vdd; the default below is
* only for a run by hand. clk comes from a 100 MHz pulse with 50 ps edges through the bench's
* clock driver; every phase carries the switches trecho_core puts on it and its 20 fF of wire.
* Figures printed (name = number), all at vdd/2 crossings in the second cycle (clk falls at
* 16 ns):
*   early_ps          p1e falling to p1b rising (P1s opens before P1c's pull-down starts)
*   p1_lag_ps         p1b rising to p1 falling
*   nonoverlap_ps     p1 falling to p2 rising
*   nonoverlap2_ps    p2b rising (P2 starts to open) to p1e rising (P1s closes)
*   p2_window_ns      p2 high time
*   clk_to_p2_ps      clk falling to p2 rising: taken from the hold time
* The gaps at the switches themselves (gate against the corner's threshold) are function-bench
* figures; this bench is for the generator alone.
* Simulated time: 30 ns.
.param vdd=1.2
.include ../../spice/trecho_clkgen.spice
.include ../../spice/trecho_bootsw.spice
.include ../../spice/trecho_sampnet.spice
.include ../lib/clkdrv.spice

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vhalf half 0 {vdd/2}
Vck ck0 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
XCK ck0 clk vddl 0 clkdrv
XDUT clk vdd 0 p1 p1b p1e p2 p2b vdd 0 trecho_clkgen
* loads as in trecho_core: four switches on p1/p1b, two on p2/p2b, the sampling network on p1e
Va a 0 0.6
XL1 a b1 g1 p1 p1b vdd 0 trecho_bootsw
XL2 a b2 g2 p1 p1b vdd 0 trecho_bootsw
XL3 a b3 g3 p1 p1b vdd 0 trecho_bootsw
XL4 a b4 g4 p1 p1b vdd 0 trecho_bootsw
XL5 a b5 g5 p2 p2b vdd 0 trecho_bootsw
XL6 a b6 g6 p2 p2b vdd 0 trecho_bootsw
CB1 b1 0 0.8p
CB2 b2 0 0.8p
CB3 b3 0 0.8p
CB4 b4 0 0.8p
CB5 b5 0 0.8p
CB6 b6 0 0.8p
* DC paths for the loads' far sides, which touch only capacitors and off switches in hold
RB1 b1 a 10meg
RB2 b2 a 10meg
RB3 b3 a 10meg
RB4 b4 a 10meg
RB5 b5 a 10meg
RB6 b6 a 10meg
Vcmi vcmi 0 0.45
XS b1 b2 sp sn vcmi p1e 0 trecho_sampnet
CW1 p1 0 20f
CW2 p1b 0 20f
CW3 p1e 0 20f
CW4 p2 0 20f
CW5 p2b 0 20f
* DC paths for the summing nodes, which touch only capacitors and the off P1s in hold, and a first
* guess for the operating point in hold, where clk starts (a guess only). Without both, at
* slow_cold gmin and source stepping and the transient fallback fail: the off switches leak too
* little to set the summing nodes.
RSP sp vcmi 10meg
RSN sn vcmi 10meg
.nodeset v(xdut.ckb)={vdd} v(xdut.ck)=0 v(xdut.n1)=0 v(xdut.a1)={vdd} v(p1e)=0
+ v(xdut.a4)=0 v(p1b)={vdd} v(xdut.a5)={vdd} v(p1)=0
+ v(xdut.n2)={vdd} v(p2b)=0 v(xdut.b1)=0 v(p2)={vdd}

.tran 2p 30n
.meas tran tck_f  when v(clk)=v(half) fall=2
.meas tran tpe_f  when v(p1e)=v(half) fall=2
.meas tran tpb_r  when v(p1b)=v(half) rise=2
.meas tran tp1_f  when v(p1)=v(half) fall=2
.meas tran tp2_r  when v(p2)=v(half) rise=2
.meas tran tp2_f  when v(p2)=v(half) fall=3
.meas tran tp2b_r when v(p2b)=v(half) rise=3
.meas tran tpe_r  when v(p1e)=v(half) rise=3
.meas tran early_ps       param='(tpb_r-tpe_f)*1e12'
.meas tran p1_lag_ps      param='(tp1_f-tpb_r)*1e12'
.meas tran nonoverlap_ps  param='(tp2_r-tp1_f)*1e12'
.meas tran nonoverlap2_ps param='(tpe_r-tp2b_r)*1e12'
.meas tran p2_window_ns   param='(tp2_f-tp2_r)*1e9'
.meas tran clk_to_p2_ps   param='(tp2_r-tck_f)*1e12'
.end
