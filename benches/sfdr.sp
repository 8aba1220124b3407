Trecho sfdr: 0.6 Vpp differential coherent tone at 63/128 of the clock, 128 held samples
* The whole circuit on transistors at the corner's supply, set up as in the function bench.
* Tone: 49.21875 MHz (63/128 x 100 MHz), 0.15 V peak a side (0.6 Vpp differential) at 0.6 V common
* mode, from 50 ohm a side. 8 settling cycles, then 128 holds; the post takes the held values 4 ns
* after each clk falling edge and computes the spectrum with no window.
* Simulated time: 1.37 us.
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
Vip sp 0 sin(0.6 0.15 49.21875e6 0 0 30)
Vin sn 0 sin(0.6 -0.15 49.21875e6 0 0 30)
Rsp sp inp 50
Rsn sn inn 50

.control
save v(clk) v(inp) v(inn) v(outp) v(outn)
tran 5p 1370n
let clk = v(clk)
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata tran.txt clk vid vod
.endc
.end
