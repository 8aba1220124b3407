Trecho power: average supply power of the IP while converting a full-scale tone
* The whole circuit on transistors at the corner's supply, set up as in the sfdr bench. The flash
* load, the clock driver and the bias source run from the bench supply vddl, so i(Vdd) is the IP's
* current alone; the 50 uA of ibias is added, since the IP takes it too.
* p_mw = vdd x (average IP supply current over cycles 3..10 + 50 uA), in mW.
* Simulated time: 100 ns.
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
save v(vdd) i(Vdd)
tran 5p 100n
meas tran idd_avg avg i(Vdd) from=20n to=100n
meas tran vdd_v avg v(vdd) from=20n to=100n
let p_mw = 1e3 * vdd_v * (-idd_avg + 50e-6)
print p_mw
.endc
.end
