* trecho_core: Trecho's drawn block
.include trecho_bootsw.spice
.include trecho_o1reset.spice
.include trecho_sampnet.spice
.include trecho_ota1.spice
.include trecho_shift.spice
.include trecho_ota2.spice
.include trecho_cmfb1.spice
.include trecho_cmfb2.spice
.subckt trecho_core inp inn outp outn yp yn o1p o1n x1p x1n sump sumn vcm vcmi vcm1 vbias2
+ vbtp vbcp vbcn p1 p1b p1e p2 p2b awake sleep vdd vss
* input switches P1c, boosted gates gcp and gcn
XP1CP inp bp gcp p1 p1b vdd vss trecho_bootsw
XP1CN inn bn gcn p1 p1b vdd vss trecho_bootsw
* flip-around switches P2: the inp side's Cs (bp) onto outp
XP2P outp bp g2p p2 p2b vdd vss trecho_bootsw
XP2N outn bn g2n p2 p2b vdd vss trecho_bootsw
* output reset, bootstrapped (0.6 V is dead for a plain switch at slow_cold); first-stage reset, plain
XRSO outp outn gro p1 p1b vdd vss trecho_bootsw
XRS1 o1p o1n p1 p1b vdd vss trecho_o1reset
* sampling capacitors and P1s
XS bp bn sump sumn vcmi p1e vss trecho_sampnet
* first stage: sump gates the device that drains into x1n
XA1 sump sumn x1p x1n vbtp vbcp vbcn vcmc1 vdd vss trecho_ota1
XC1 o1p o1n vcm1 vcmc1 vbtp vbcn vdd vss trecho_cmfb1
* second stage: o1n drives yn through the level shift, so outn follows sump; M2's gates gate2p and
* gate2n are named nets of the core
XLS o1p o1n gate2p gate2n vbias2 p1 awake vdd vss trecho_shift
XA2 gate2p gate2n o1p o1n yp yn vcmc2 sleep vdd vss trecho_ota2
XC2 outp outn vcm vcmc2 vbtp sleep vdd vss trecho_cmfb2
.ends trecho_core
