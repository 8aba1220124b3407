* trecho_core: the drawn block of Trecho: sampling network, switches, amplifier and both CMFB loops.
* Instances and wire-load estimates only.
* Sampling (p1, p1e high): P1c tracks inp/inn onto the bottom plates bp/bn; P1s holds the summing
* nodes at vcmi; the resets short outp-outn and o1p-o1n. p1e falls first (P1s opens, bottom-plate
* sampling), then p1 (P1c opens), then p2 rises: P2 flips the inp side's Cs (bp) onto outp.
.include trecho_bootsw.spice
.include trecho_sampnet.spice
.include trecho_amp.spice
.subckt trecho_core inp inn outp outn vcm vcmi vcm1 vbtp vbnl vbcp vbcn vbn p1 p1b p1e p2 p2b vdd vss
XP1CP inp bp p1 p1b vdd vss trecho_bootsw                   ; P1c, input side
XP1CN inn bn p1 p1b vdd vss trecho_bootsw
XP2P outp bp p2 p2b vdd vss trecho_bootsw                   ; P2: Cs of the inp side to outp
XP2N outn bn p2 p2b vdd vss trecho_bootsw
XRSO outp outn p1 p1b vdd vss trecho_bootsw                 ; output reset
XRS1 o1p o1n p1 p1b vdd vss trecho_bootsw                   ; first-stage reset
XS bp bn sump sumn vcmi p1e vss trecho_sampnet
XA sump sumn o1p o1n outp outn vcm vcm1 vbtp vbnl vbcp vbcn vbn vdd vss trecho_amp
CWSP sump vss 10f                                           ; wire load estimate
CWSN sumn vss 10f                                           ; wire load estimate
CWOP outp vss 30f                                           ; wire load estimate
CWON outn vss 30f                                           ; wire load estimate
CWP1 p1 vss 20f                                             ; wire load estimate
CWP1B p1b vss 20f                                           ; wire load estimate
CWP1E p1e vss 20f                                           ; wire load estimate
CWP2 p2 vss 20f                                             ; wire load estimate
CWP2B p2b vss 20f                                           ; wire load estimate
.ends trecho_core
