* trecho: top level of Trecho, the fully differential flip-around bottom-plate sample-and-hold.
* Instances only. Ports as in the architecture: one supply; inp/inn at 0.6 V common mode, 0.6 Vpp
* differential full scale; outp/outn held from 4 ns after clk falls to the end of hold; clk samples
* while high; ibias takes 50 uA into a diode; vcm is the 0.6 V reference (attenuator load only).
.include trecho_clkgen.spice
.include trecho_bias.spice
.include trecho_core.spice
.subckt trecho vdd vss inp inn outp outn clk ibias vcm
XCLK clk p1 p1b p1e p1eb p2 p2b vdd vss trecho_clkgen
XBIAS ibias vbtp vbnl vbcp vbcn vcmi vcm1 vdd vss trecho_bias
XCORE inp inn outp outn vcm vcmi vcm1 vbtp vbnl vbcp vbcn ibias p1 p1b p1e p2 p2b vdd vss trecho_core
.ends trecho
