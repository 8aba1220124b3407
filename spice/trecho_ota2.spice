* trecho_ota2: second stage with Miller compensation
.subckt trecho_ota2 o1p o1n outp outn vcmc2 vdd vss
* M2 at 15 uA/um sets o1 = vdd - Vsg2 (the vcm1 replica): near 0.56 V at typical, which splits
* the first stage's stack between its PMOS and NMOS halves (headroom bench)
XMP2A outp o1p vdd vdd sg13_lv_pmos w=100u l=0.13u ng=40     ; 1.5 mA: 40 fingers of 2.5 um, the vcm1 replica is four at 150 uA
XMP2B outn o1n vdd vdd sg13_lv_pmos w=100u l=0.13u ng=40
* Fixed sinks from a replica of M2 whose gates sit on o1 itself: an error in o1's common mode moves
* M2 and these sinks alike, so it does not reach the outputs' common mode, and cmfb2 only takes back
* what the steered half must. A differential swing moves the replica's halves oppositely and cancels.
XMP2RA nr2 o1p vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4        ; four of M2's 2.5 um fingers on each side:
XMP2RB nr2 o1n vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4        ; 300 uA, a tenth of both M2, for a fast nr2
XMN2R nr2 nr2 vss vss sg13_lv_nmos w=24u l=0.5u ng=6          ; six of the sinks' 4 um fingers
XMN2A outp nr2 vss vss sg13_lv_nmos w=80u l=0.5u ng=20        ; 1.0 mA: twenty 4 um fingers, two thirds of M2
XMN2B outn nr2 vss vss sg13_lv_nmos w=80u l=0.5u ng=20
XMN3A outp vcmc2 vss vss sg13_lv_nmos w=40u l=0.5u ng=10     ; 0.5 mA at balance, gate from cmfb2's high-impedance output
XMN3B outn vcmc2 vss vss sg13_lv_nmos w=40u l=0.5u ng=10
* Miller compensation, top plate (PLUS) on the resistor side
XRZA o1p za vss rppd w=2u l=0.9u                          ; 150 ohm: 257 ohm/sq x 0.45 + 35 ohm heads
XCCA za outp cap_cmim w=31.6u l=31.6u                       ; 1.5 pF
XRZB o1n zb vss rppd w=2u l=0.9u
XCCB zb outn cap_cmim w=31.6u l=31.6u
.ends trecho_ota2
