* trecho_ota2: second stage with Miller compensation
.subckt trecho_ota2 gate2p gate2n o1p o1n outp outn vcmc2 sleep vdd vss
* M2, gated from o1 through the level shift (trecho_shift); its gate level vbias2 comes from a
* replica of M2 in trecho_bias whose drain sits at the outputs' level
XMP2A outp gate2p vdd vdd sg13_lv_pmos w=100u l=0.13u ng=40  ; 1.5 mA: 40 fingers of 2.5 um, the vbias2 replica is four at 150 uA
XMP2B outn gate2n vdd vdd sg13_lv_pmos w=100u l=0.13u ng=40
* Fixed sinks from a replica of M2 whose gates sit on M2's gates: an error in their common mode moves
* M2 and these sinks alike, so it does not reach the outputs' common mode, and cmfb2 only takes back
* what the steered half must. A differential swing moves the replica's halves oppositely and cancels.
XMP2RA nr2 gate2p vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4     ; four of M2's 2.5 um fingers on each side:
XMP2RB nr2 gate2n vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4     ; 300 uA, a tenth of both M2, for a fast nr2
XMN2R nr2 nr2 vss vss sg13_lv_nmos w=12u l=0.5u ng=3          ; three of the sinks' 4 um fingers
XMN2A outp nr2 vss vss sg13_lv_nmos w=40u l=0.5u ng=10        ; 1.0 mA: ten 4 um fingers, two thirds of M2
XMN2B outn nr2 vss vss sg13_lv_nmos w=40u l=0.5u ng=10
XMN3A outp vcmc2 vss vss sg13_lv_nmos w=40u l=0.5u ng=10     ; 0.5 mA at balance, gate from cmfb2's high-impedance output
XMN3B outn vcmc2 vss vss sg13_lv_nmos w=40u l=0.5u ng=10
* Miller compensation through Rz, top plate (PLUS) on the resistor side. M2 runs at its design current
* at every corner, so gm2 falls with temperature, and the settling at 4 ns wants a smaller Rz cold
* than hot (settle bench, Rz swept at each corner): Rz is rppd in series with rsil, whose 3100 ppm/K
* makes about 140, 156 and 176 ohm at -40, 27 and 105 C. The passives' corners move Rz and Cc
* together by about 20 %: on the extracted core a larger Rz lets the step creep in with both high
* (ss, wcs), a smaller one lets it overshoot at 4 ns with both low (ss, bcs); this Rz sits between.
XRZA o1p ya vss rppd w=4u l=0.85u                         ; 72 ohm: 257 ohm/sq x 0.2125 + 17.5 ohm heads
XRSA ya za vss rsil w=1u l=10.9u                          ; 85 ohm: 7 ohm/sq x 10.9 + 9 ohm heads
XCCA za outp cap_cmim w=31.6u l=31.6u                       ; 1.5 pF
XRZB o1n yb vss rppd w=4u l=0.85u
XRSB yb zb vss rsil w=1u l=10.9u
XCCB zb outn cap_cmim w=31.6u l=31.6u
* Off state: the replica's sinks off and both outputs to vss
XMSR nr2 sleep vss vss sg13_lv_nmos w=1u l=0.13u
XMSP outp sleep vss vss sg13_lv_nmos w=4u l=0.13u
XMSN outn sleep vss vss sg13_lv_nmos w=4u l=0.13u
.ends trecho_ota2
