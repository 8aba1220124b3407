* trecho_cmfb1: common-mode feedback of Trecho's first stage, a differential-difference pair.
* Two PMOS pairs, each comparing one first-stage output with vcm1. The reference devices' drains
* meet in the NMOS diode at vcmc1, which gates the steered part of the first stage's NMOS loads
* (10 fingers a side against this diode's 12: 83 uA a side at balance). The o1-gated devices' drains
* go to a dummy diode of the same size, so that both devices of each pair see the same Vds (at
* L = 0.13 um, 0.5 V of Vds difference is about 20 mV of offset).
* o1 common mode up -> o1-gated devices carry less, reference devices more -> vcmc1 up -> loads
* pull harder -> o1 down: negative feedback, through one internal node only (the diode).
* A PMOS pair's source follows its lower gate, here the fixed reference, so the tails keep their
* room whatever o1 does. A differential swing moves the two pairs oppositely; each pair's odd
* current cancels in the sum and leaves the common mode alone.
* The pairs sit directly on o1 (= vdd - Vsg2) in weak inversion: their source is vcm1 + Vsg3, so the
* tail keeps Vsd = Vsg2 - Vsg3, which follows supply and corner since both are PMOS thresholds.
.subckt trecho_cmfb1 o1p o1n vcm1 vcmc1 vbtp vbcn vdd vss
* Each pair's tail is split, one half under each device, with 6 kohm between the two sources:
* the degeneration takes the loop's gain down to where its crossing sits well below the second
* stage's common-mode loop (gm R / 2 about 4).
XMT3A1 sa1 vbtp vdd vdd sg13_lv_pmos w=24u l=0.3u ng=6      ; 50 uA, 6 of the vbtp fingers
XMT3A2 sa2 vbtp vdd vdd sg13_lv_pmos w=24u l=0.3u ng=6
XMT3B1 sb1 vbtp vdd vdd sg13_lv_pmos w=24u l=0.3u ng=6
XMT3B2 sb2 vbtp vdd vdd sg13_lv_pmos w=24u l=0.3u ng=6
XRDA sa1 sa2 vss rppd w=1u l=23.1u                          ; 6.0 kohm: 257 ohm/sq x 23.1 + 70 ohm heads
XRDB sb1 sb2 vss rppd w=1u l=23.1u
XM3A1 ndo o1p sa1 sa1 sg13_lv_pmos w=80u l=0.13u ng=16     ; 50 uA at 0.4 uA/um: weak inversion, low Vsg
XM3A2 vcmc1 vcm1 sa2 sa2 sg13_lv_pmos w=80u l=0.13u ng=16
XM3B1 ndo o1n sb1 sb1 sg13_lv_pmos w=80u l=0.13u ng=16
XM3B2 vcmc1 vcm1 sb2 sb2 sg13_lv_pmos w=80u l=0.13u ng=16
* diode, cascoded by one NMOS cascode finger at vbcn so that it works at Vds = V_L as the loads
* do (at L = 0.5 um, 0.3 V more Vds is about 20 % more current)
XMC3 vcmc1 vbcn kd vss sg13_lv_nmos w=15u l=0.13u ng=3     ; cascode, three 5 um fingers at 100 uA as the stage's
XMD3 kd vcmc1 vss vss sg13_lv_nmos w=48u l=0.5u ng=12      ; 100 uA at balance, the loads' 2.1 uA/um
* dummy: the same, so that both devices of each pair see the same Vds
XMCO3 ndo vbcn ko vss sg13_lv_nmos w=15u l=0.13u ng=3
XMDO3 ko ndo vss vss sg13_lv_nmos w=48u l=0.5u ng=12
.ends trecho_cmfb1
