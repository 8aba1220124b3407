* trecho_cmfb1: common-mode feedback of Trecho's first stage, a differential-difference pair.
* Two PMOS pairs, each comparing one first-stage output with vcm1. The o1-gated devices' drains meet
* in an NMOS diode, mirrored 1:1 into a PMOS diode at vcmc1, which gates the steered part of the
* first stage's tail (36 fingers against this diode's 12: 300 uA at balance).
* o1 common mode up -> o1-gated devices carry less -> less current in the diodes -> vcmc1 up ->
* less tail current -> o1 down: negative feedback. The loop only pushes current in, so if o1 rises
* so far that these pairs lose their tail room, the push stops and the fixed loads pull o1 back.
* A differential swing moves the two pairs oppositely; each pair's odd current cancels in the sum.
* The pairs sit directly on o1 (= vdd - Vsg2) in weak inversion: their source is o1 + Vsg3, so the
* tail keeps Vsd = Vsg2 - Vsg3, which follows supply and corner since both are PMOS thresholds.
* Gain from o1 common mode to tail current: 2 gm3 x 3, about 7 mS, so that o1 stays within a few
* mV of vcm1 while the loop makes up the difference between the PMOS and NMOS current mirrors.
.subckt trecho_cmfb1 o1p o1n vcm1 vcmc1 vbtp vdd vss
XMT3A sa vbtp vdd vdd sg13_lv_pmos w=48u l=0.3u ng=12       ; 100 uA tail, 12 of the vbtp fingers
XMT3B sb vbtp vdd vdd sg13_lv_pmos w=48u l=0.3u ng=12
XM3A1 nd o1p sa sa sg13_lv_pmos w=120u l=0.13u ng=24        ; 50 uA at 0.4 uA/um: weak inversion, low Vsg
XM3A2 ndr vcm1 sa sa sg13_lv_pmos w=120u l=0.13u ng=24
XM3B1 nd o1n sb sb sg13_lv_pmos w=120u l=0.13u ng=24
XM3B2 ndr vcm1 sb sb sg13_lv_pmos w=120u l=0.13u ng=24
XMD3 nd nd vss vss sg13_lv_nmos w=8u l=0.5u ng=2            ; 100 uA at balance
XMDR3 ndr ndr vss vss sg13_lv_nmos w=8u l=0.5u ng=2         ; dummy diode: the reference devices see the same Vds as
*                                                            the sensing ones (at L = 0.13 um, 0.5 V of Vds is 20 mV of offset)
XMM3 vcmc1 nd vss vss sg13_lv_nmos w=8u l=0.5u ng=2         ; 1:1 into the PMOS diode
XMP3 vcmc1 vcmc1 vdd vdd sg13_lv_pmos w=48u l=0.3u ng=12    ; 100 uA in twelve vbtp fingers: the tail's steered part is 36
.ends trecho_cmfb1
