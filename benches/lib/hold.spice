* hold: Trecho's core and bias in the hold phase, for the loop, noise and headroom benches
* Bench-only: trecho_core, trecho_bias and trecho_wake as trecho joins them, pd low, with the
* clocks static in hold (p2 high, p1 and p1e low), the flash load, vcm and ibias of lib/rig.spice,
* and the inputs at common mode through 50 ohm a side. The core's loop-break pins are the
* subcircuit's ports, for a bench to join or probe: yp/outp and yn/outn (the second stage's drains
* and everything else on the outputs), x1p/o1p and x1n/o1n (the first stage's drains and everything
* else on o1).
* The hold circuit has no DC path to the summing nodes or to P2's boosted gates (xcore.g2p and
* xcore.g2n); the benches add them (bench-only resistors of 10 Mohm or less, noiseless). M2's gates
* (xcore.gate2p and xcore.gate2n) float in hold behind the level shift's batteries: each gets a
* bench-only, noiseless 10 Mohm to vbias2 here, against about 4 pF a 40 us time constant.
.include ../../spice/trecho_bias.spice
.include ../../spice/trecho_wake.spice
.include ../../spice/trecho_core.spice
.include rig.spice
.subckt hold vdd vddl yp yn outp outn x1p x1n o1p o1n sump sumn vcmi
XWAKE ibias 0 awake sleep vdd 0 trecho_wake
XBIAS ibias vcm vbtp vbcp vbcn vcmi vcm1 vbias2 awake sleep vdd 0 trecho_bias
XRIG outp outn vcm ibias vddl rig
* static clocks, hold phase
VP1 p1 0 0
VP1B p1b 0 {vdd}
VP1E p1e 0 0
VP2 p2 0 {vdd}
VP2B p2b 0 0
* inputs at common mode, P1c off
VIN vin 0 0.6
RSP vin inp 50
RSN vin inn 50
XCORE inp inn outp outn yp yn o1p o1n x1p x1n sump sumn vcm vcmi vcm1 vbias2 vbtp vbcp vbcn
+ p1 p1b p1e p2 p2b awake sleep vdd 0 trecho_core
RG2P xcore.gate2p vbias2 10meg noisy=0
RG2N xcore.gate2n vbias2 10meg noisy=0
.ends hold
