* trecho: Trecho sample-and-hold, top level
.include trecho_clkgen.spice
.include trecho_bias.spice
.include trecho_wake.spice
.include trecho_core.spice
.subckt trecho vdd vss inp inn outp outn clk ibias vcm pd
XWAKE ibias pd awake sleep vdd vss trecho_wake
XCLK clk awake sleep p1 p1b p1e p2 p2b vdd vss trecho_clkgen
XBIAS ibias vcm vbtp vbcp vbcn vcmi vcm1 vbias2 awake sleep vdd vss trecho_bias
* loop-break pins joined: yp to outp, x1p to o1p
XCORE inp inn outp outn outp outn o1p o1n o1p o1n sump sumn vcm vcmi vcm1 vbias2 vbtp vbcp vbcn
+ p1 p1b p1e p2 p2b awake sleep vdd vss trecho_core
* clock wires from the generator to the core
CWP1 p1 vss 20f                                             ; wire load estimate
CWP1B p1b vss 20f                                           ; wire load estimate
CWP1E p1e vss 20f                                           ; wire load estimate
CWP2 p2 vss 20f                                             ; wire load estimate
CWP2B p2b vss 20f                                           ; wire load estimate
.ends trecho
