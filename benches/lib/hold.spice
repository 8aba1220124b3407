* hold: Trecho's leaf cells wired as in the hold phase, for the loop, noise and headroom benches.
* Bench-only arrangement of the IP's own cells, wired as trecho, trecho_core and trecho_amp are
* (keep the three in step), with the same wire-load estimates, the flash load, vcm and ibias of
* lib/rig.spice, and the clocks static in hold: p2 high, p1 and p1e low (bench DC sources).
* Break points for loop-gain probes, each a pair of ports that a bench joins or probes:
*   yp/outp, yn/outn: the second stage's drains (forward side) and everything else on the outputs
*     (flash load, cmfb2's attenuators, the output reset and P2 towards the feedback capacitors);
*   x1p/o1p, x1n/o1n: the first stage's drains (forward side) and everything else on o1 (the
*     second stage's gates and Miller branch, cmfb1's pairs, the first-stage reset, wire).
* The hold circuit has no DC path to the summing nodes or to P2's boosted gates; the benches add
* them (bench-only resistors of 10 Mohm or less, noiseless).
.include ../../spice/trecho_bias.spice
.include ../../spice/trecho_bootsw.spice
.include ../../spice/trecho_sampnet.spice
.include ../../spice/trecho_ota1.spice
.include ../../spice/trecho_ota2.spice
.include ../../spice/trecho_cmfb1.spice
.include ../../spice/trecho_cmfb2.spice
.include rig.spice
.subckt hold vdd vddl yp yn outp outn x1p x1n o1p o1n sump sumn vcmi
XBIAS ibias vbtp vbnl vbcp vbcn vcmi vcm1 vdd 0 trecho_bias
XRIG outp outn vcm ibias vddl rig
* static clocks, hold phase (bench-only)
VP1 p1 0 0
VP1B p1b 0 {vdd}
VP1E p1e 0 0
VP2 p2 0 {vdd}
VP2B p2b 0 0
* inputs at common mode through 50 ohm a side (P1c is off)
VIN vin 0 0.6
RSP vin inp 50
RSN vin inn 50
* switches, as in trecho_core
XP1CP inp bp p1 p1b vdd 0 trecho_bootsw
XP1CN inn bn p1 p1b vdd 0 trecho_bootsw
XP2P outp bp p2 p2b vdd 0 trecho_bootsw
XP2N outn bn p2 p2b vdd 0 trecho_bootsw
XRSO outp outn p1 p1b vdd 0 trecho_bootsw
XRS1 o1p o1n p1 p1b vdd 0 trecho_bootsw
XS bp bn sump sumn vcmi p1e 0 trecho_sampnet
* amplifier, as in trecho_amp, with the stage outputs brought out
XA1 sump sumn x1p x1n vbtp vbcp vbcn vbnl vcmc1 vdd 0 trecho_ota1
XC1 o1p o1n vcm1 vcmc1 vbtp vbcn vdd 0 trecho_cmfb1
XA2 o1p o1n yp yn ibias vcmc2 vdd 0 trecho_ota2
XC2 outp outn vcm vcmc2 vbtp vdd 0 trecho_cmfb2
* wire-load estimates, as in trecho_amp and trecho_core
CWO1P o1p 0 10f
CWO1N o1n 0 10f
CWSP sump 0 10f
CWSN sumn 0 10f
CWOP outp 0 30f
CWON outn 0 30f
.ends hold
