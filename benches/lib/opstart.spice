* opstart: operating-point aids of the transient benches
* Included after XDUT by function, sfdr, settle, ramp, offset and power; bench-only, not part of
* the IP. The clock starts low, so the operating point is taken in hold.
* Bench-only DC path for the summing nodes (noiseless, as in the hold benches): the run's
* operating point is taken in hold, where the summing nodes touch only capacitors, off switches and
* gates, and without it they come out near 0.9 V with the input pair cut off. 10 Mohm against the
* 1.1 pF on each summing node is an 11 us time constant, against 5 ns holds.
RDP xdut.sump xdut.vcmi 10meg noisy=0
RDN xdut.sumn xdut.vcmi 10meg noisy=0
* The same for M2's gates, which float in hold behind the level shift's batteries (about 4 pF, a
* 40 us time constant)
RG2P xdut.xcore.gate2p xdut.vbias2 10meg noisy=0
RG2N xdut.xcore.gate2n xdut.vbias2 10meg noisy=0
* A first guess for the hold operating point (a guess only: ngspice solves from it and keeps
* nothing of it). Without it, at slow_cold gmin and source stepping fail and the transient
* fallback leaves the summing nodes unsettled, or fails.
.nodeset v(xdut.p1)=0 v(xdut.p1e)=0 v(xdut.p1b)={vdd} v(xdut.p2)={vdd} v(xdut.p2b)=0
+ v(outp)=0.6 v(outn)=0.6 v(xdut.o1p)={vdd-0.75} v(xdut.o1n)={vdd-0.75}
* Outputs held at their common mode while the operating point is found (released at t = 0): in hold
* the amplifier has no DC feedback, and with a mismatch sample its offset rails the outputs, from
* which the common-mode loops take several cycles to recover.
.ic v(outp)=0.6 v(outn)=0.6
