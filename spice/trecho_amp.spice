* trecho_amp: Trecho's two-stage amplifier level: instances and wire-load estimates only.
* sp gates the first-stage device that drains into o1n; o1n gates the second-stage device that
* drives outn (two inversions a side: outn follows sp).
.include trecho_ota1.spice
.include trecho_ota2.spice
.include trecho_cmfb1.spice
.include trecho_cmfb2.spice
.subckt trecho_amp sp sn o1p o1n outp outn vcm vcm1 vbtp vbnl vbcp vbcn vbn vdd vss
XA1 sp sn o1p o1n vbtp vbcp vbcn vbnl vcmc1 vdd vss trecho_ota1
XC1 o1p o1n vcm1 vcmc1 vbtp vbcn vdd vss trecho_cmfb1
XA2 o1p o1n outp outn vbn vcmc2 vdd vss trecho_ota2
XC2 outp outn vcm vcmc2 vbtp vdd vss trecho_cmfb2
CWO1P o1p vss 10f                                           ; wire load estimate
CWO1N o1n vss 10f                                           ; wire load estimate
.ends trecho_amp
