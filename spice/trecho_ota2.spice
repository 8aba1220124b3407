* trecho_ota2: second stage of Trecho, a PMOS common source a side with Miller compensation.
* o1p gates the device that drives outp (inverting). Stage current 1.5 mA a side: the gate level
* o1 is held at vcm1 by cmfb1, and vcm1 comes from a one-finger replica of this device at 50 uA.
* gm2 about 9 mS a side (gm/Id about 6: Vov raised so that o1 = vdd - Vsg2 leaves the first
* stage's PMOS stack its room, and the weak-inversion CMFB1 pairs their tail room).
* Loads: fixed NMOS sources from vbn (1.0 mA) plus a part steered by cmfb2 (0.5 mA at balance): the
* steered part covers the spread between the PMOS replica and the NMOS mirror over the corners.
* Compensation: Cc = 1.5 pF (cap_cmim) through Rz = 150 ohm (rppd), about 1.4/gm2: Rz gm2 >= 1.1
* keeps the zero in the left half-plane. A larger Rz (420 ohm was tried) put the zero below the
* loop's crossing and left a slow pole-zero doublet in the hold's settling.
.subckt trecho_ota2 o1p o1n outp outn vbn vcmc2 vdd vss
* M2 at 20 uA/um: o1 sits near 0.54 V at typical (headroom bench), which leaves the first stage's
* PMOS tail, pair and cascode about 0.66 V and its NMOS cascode and load about 0.54 V
XMP2A outp o1p vdd vdd sg13_lv_pmos w=100u l=0.13u ng=40     ; 1.5 mA: 30 fingers of 2.5 um, the vcm1 replica is one
XMP2B outn o1n vdd vdd sg13_lv_pmos w=100u l=0.13u ng=40
XMN2A outp vbn vss vss sg13_lv_nmos w=80u l=0.5u ng=20      ; 1.0 mA: 20 of the bias's 4 um fingers
XMN2B outn vbn vss vss sg13_lv_nmos w=80u l=0.5u ng=20
XMN3A outp vcmc2 vss vss sg13_lv_nmos w=40u l=0.5u ng=10     ; 0.5 mA at balance, gate from cmfb2's high-impedance output
XMN3B outn vcmc2 vss vss sg13_lv_nmos w=40u l=0.5u ng=10
* Miller compensation, top plate (PLUS) on the resistor side
XRZA o1p za vss rppd w=2u l=0.9u                          ; 150 ohm: 257 ohm/sq x 0.45 + 35 ohm heads
XCCA za outp cap_cmim w=31.6u l=31.6u                       ; 1.5 pF
XRZB o1n zb vss rppd w=2u l=0.9u
XCCB zb outn cap_cmim w=31.6u l=31.6u
.ends trecho_ota2
