* trecho_shift: level shift between the stages
.subckt trecho_shift o1p o1n gate2p gate2n vbias2 p1 vss
* A switched-capacitor battery a side: while p1 resets o1, each M2 gate is set to vbias2, so the
* battery takes vbias2 - vcm1; in hold it floats and passes o1's moves. M2's gate loads it with
* Cgs2 + Cgd2 (1 + A2), about 0.5 pF at typical: 4.4 pF passes 0.90 to 0.92 over the corners
* (loop bench), where 3.4 pF gave 0.2 dB less loop gain at slow_hot.
XCBP gate2p o1p cap_cmim w=54.2u l=54.2u                    ; 4.4 pF, bottom plate on the driven o1
XCBN gate2n o1n cap_cmim w=54.2u l=54.2u
* Refresh switches, NMOS alone: vbias2 sits Vsg2 (0.5 to 0.7 V) under vdd at every corner, so
* the NMOS has 0.15 V of overdrive everywhere. A PMOS beside it added its gate leakage to M2's on
* the floating gate in hold (2.4 mV against 1.9 mV through the loop bench's 10 Mohm at fast_hot).
XMNP gate2p p1 vbias2 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; about 400 ohm: 2 ns against the 4.5 ns of p1
XMNN gate2n p1 vbias2 vss sg13_lv_nmos w=8u l=0.13u ng=2
.ends trecho_shift
