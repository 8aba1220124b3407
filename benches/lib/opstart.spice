* opstart: the t = 0 operating point of the transient benches that run the whole circuit from a
* clock starting low (function, sfdr, settle, ramp, offset, power). Bench-only, not part of the IP;
* included at the top level after XDUT (the trecho instance). Not used by startup, which ramps the
* supply from 0 V.
* Bench-only DC path for the summing nodes (noiseless, as in the hold benches): the run's
* operating point is taken in hold, where the summing nodes touch only capacitors, off switches and
* gates, and without it they come out near 0.9 V with the input pair cut off. 10 Mohm against the
* 1.1 pF on each summing node is an 11 us time constant, against 5 ns holds.
RDP xdut.sump xdut.vcmi 10meg noisy=0
RDN xdut.sumn xdut.vcmi 10meg noisy=0
* A first guess for the hold operating point (a guess only: ngspice solves from it and keeps
* nothing of it). Without it, at slow_cold gmin and source stepping fail and the transient
* fallback leaves the summing nodes unsettled, or fails.
.nodeset v(xdut.p1)=0 v(xdut.p1e)=0 v(xdut.p1b)={vdd} v(xdut.p2)={vdd} v(xdut.p2b)=0
+ v(outp)=0.6 v(outn)=0.6 v(xdut.o1p)={vdd-0.75} v(xdut.o1n)={vdd-0.75}
