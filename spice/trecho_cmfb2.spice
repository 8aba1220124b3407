* trecho_cmfb2: second-stage common-mode feedback
.subckt trecho_cmfb2 outp outn vcm vcmc2 vbtp sleep vdd vss
* attenuators, ratio 0.55: the pairs' gates near 0.33 V lift their sources, so that the pair
* devices keep their margin with vcmc2 where the steered sinks need it
XRTA outp ap vss rppd w=1u l=69.8u                          ; 18 kohm: 257 ohm/sq x 69.8 + 70 ohm heads
XRBA ap vss vss rppd w=1u l=85.3u                           ; 22 kohm
XCTA outp ap cap_cmim w=9.85u l=9.85u                       ; 147 fF
XCBA ap vss cap_cmim w=8.9u l=8.9u                          ; 120 fF: Ct Rt = Cb Rb
XRTB outn an vss rppd w=1u l=69.8u
XRBB an vss vss rppd w=1u l=85.3u
XCTB outn an cap_cmim w=9.85u l=9.85u
XCBB an vss cap_cmim w=8.9u l=8.9u
XRTR vcm ar vss rppd w=1u l=69.8u
XRBR ar vss vss rppd w=1u l=85.3u
XCTR vcm ar cap_cmim w=9.85u l=9.85u
XCBR ar vss cap_cmim w=8.9u l=8.9u
* differential-difference pairs, 50 uA a device in weak inversion: at twice its first current the
* loop crosses well above the first stage's common-mode loop, which then keeps its phase
XMT4A sa vbtp vdd vdd sg13_lv_pmos w=48u l=0.3u ng=12      ; 100 uA tail, 12 of the vbtp fingers
XMT4B sb vbtp vdd vdd sg13_lv_pmos w=48u l=0.3u ng=12
XM4A1 nd2 ap sa sa sg13_lv_pmos w=40u l=0.13u ng=8          ; 50 uA at 1.2 uA/um
XM4A2 vcmc2 ar sa sa sg13_lv_pmos w=40u l=0.13u ng=8
XM4B1 nd2 an sb sb sg13_lv_pmos w=40u l=0.13u ng=8
XM4B2 vcmc2 ar sb sb sg13_lv_pmos w=40u l=0.13u ng=8
* mirror load: output resistance with Vdsat small enough for vcmc2's range
XMD4 nd2 nd2 vss vss sg13_lv_nmos w=16u l=0.6u ng=4          ; 100 uA at balance; L = 0.6 um, so that vcmc2 away from nd2 (the steered sinks set it) costs little offset
XMM4 vcmc2 nd2 vss vss sg13_lv_nmos w=16u l=0.6u ng=4          ; 1:1 onto vcmc2
* Off state: the steered sinks off
XMSC vcmc2 sleep vss vss sg13_lv_nmos w=1u l=0.13u
.ends trecho_cmfb2
