Trecho ramp: slow full-scale ramp over 128 holds, held values against their best-fit line
* The whole circuit on transistors at the corner's supply, set up as in the function bench.
* vid ramps from -0.3 V at the third sampling instant to +0.3 V at the 130th (0.6 V over 1270 ns),
* common mode 0.6 V, from 50 ohm a side. 2 settling holds, then 128 held values; the post fits
* held = a + b x sampled input and prints the largest residual.
* Simulated time: 1.30 us.
.include ../spice/trecho.spice
.include lib/rig.spice
.include lib/clkdrv.spice

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
XDUT vdd 0 inp inn outp outn clk ibias vcm trecho
XRIG outp outn vcm ibias vddl rig
* Bench-only DC path for the summing nodes (noiseless, as in the hold benches): the run's
* operating point is taken in hold, where the summing nodes touch only capacitors, off switches and
* gates, and without it they come out near 0.9 V with the input pair cut off. 10 Mohm against the
* 1.1 pF on each summing node is an 11 us time constant, against 5 ns holds.
RDP xdut.xcore.sump xdut.vcmi 10meg noisy=0
RDN xdut.xcore.sumn xdut.vcmi 10meg noisy=0
* A first guess for the hold operating point (a guess only: ngspice solves from it and keeps
* nothing of it). Without it, at slow_cold gmin and source stepping fail and the transient
* fallback leaves the summing nodes unsettled, or fails.
.nodeset v(xdut.p1)=0 v(xdut.p1e)=0 v(xdut.p1b)={vdd} v(xdut.p2)={vdd} v(xdut.p2b)=0
+ v(outp)=0.6 v(outn)=0.6 v(xdut.xcore.o1p)={vdd-0.75} v(xdut.xcore.o1n)={vdd-0.75}
Vck ck0 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
XCK ck0 clk vddl 0 clkdrv
* the sampling instants are near 10 k + 5.1 ns; the ramp runs from 25.1 ns to 1295.1 ns
Vip sp 0 pwl(0 0.45 25.1n 0.45 1295.1n 0.75 1300n 0.75)
Vin sn 0 pwl(0 0.75 25.1n 0.75 1295.1n 0.45 1300n 0.45)
Rsp sp inp 50
Rsn sn inn 50

.control
save v(clk) v(inp) v(inn) v(outp) v(outn)
tran 5p 1300n
let clk = v(clk)
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata tran.txt clk vid vod
.endc
.end
