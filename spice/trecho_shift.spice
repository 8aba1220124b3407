* trecho_shift: level shift between the stages
.subckt trecho_shift o1p o1n gate2p gate2n vbias2 p1 awake vdd vss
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
* Off state: o1 and both M2 gates to vdd, so that the second stage is off. A pull on o1 alone
* would not reach M2 through the batteries, and o1 rising would lift M2's gates over vdd by the
* battery's vbias2 - vcm1: each gate's pull takes the battery's current while o1 rises, so it is
* several times as strong as o1's. The gates' pulls go to vbias2, which trecho_bias pulls to vdd
* in the off state, and their n-well sits on vbias2 too: in operation the floating gate then sees
* neither a Vds nor a reverse-biased junction. To vdd, a 4 um PMOS leaked 2.4 nA onto the gate,
* 24 mV through the loop bench's 10 Mohm at fast_hot; to vbias2 with its well on vdd, 57 pA.
XMOP o1p awake vdd vdd sg13_lv_pmos w=0.5u l=2u            ; about 8 uA into o1's 6 pF: o1 rises in about 0.5 us
XMON o1n awake vdd vdd sg13_lv_pmos w=0.5u l=2u
XMGP gate2p awake vbias2 vbias2 sg13_lv_pmos w=2u l=0.13u
XMGN gate2n awake vbias2 vbias2 sg13_lv_pmos w=2u l=0.13u
.ends trecho_shift
