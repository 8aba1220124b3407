* trecho_cmfb2: common-mode feedback of Trecho's second stage, a differential-difference pair
* behind R-C attenuators.
* Each output (0.45..0.75 V) and vcm pass through the same attenuator to vss, ratio 0.4
* (24 k over 16 k of rppd, 15 uA at 0.6 V; 100 fF over 150 fF of cap_cmim keep the ratio flat in
* frequency), so the PMOS pairs see about 0.24 V and keep tail room at 1.08 V and -40 C.
* Reference devices' drains meet in the NMOS diode at vcmc2, which steers the second stage's load
* part (ten 4 um fingers a side against this diode's four: 500 uA a side at balance). Output common
* mode up -> reference devices carry more -> vcmc2 up -> loads pull harder -> outputs down.
* Gain from output common mode to load current: 0.4 x 2 gm4 x 2.5, about 4 mS a side.
.subckt trecho_cmfb2 outp outn vcm vcmc2 vbtp vdd vss
* attenuators
XRTA outp ap vss rppd w=1u l=93.1u                          ; 24 kohm
XRBA ap vss vss rppd w=1u l=62u                             ; 16 kohm
XCTA outp ap cap_cmim w=8.1u l=8.1u                         ; 100 fF
XCBA ap vss cap_cmim w=9.9u l=9.9u                          ; 150 fF: Ct Rt = Cb Rb
XRTB outn an vss rppd w=1u l=93.1u
XRBB an vss vss rppd w=1u l=62u
XCTB outn an cap_cmim w=8.1u l=8.1u
XCBB an vss cap_cmim w=9.9u l=9.9u
XRTR vcm ar vss rppd w=1u l=93.1u
XRBR ar vss vss rppd w=1u l=62u
XCTR vcm ar cap_cmim w=8.1u l=8.1u
XCBR ar vss cap_cmim w=9.9u l=9.9u
* differential-difference pairs
XMT4A sa vbtp vdd vdd sg13_lv_pmos w=96u l=0.3u ng=24       ; 200 uA tail, 24 of the vbtp fingers
XMT4B sb vbtp vdd vdd sg13_lv_pmos w=96u l=0.3u ng=24
XM4A1 ndo ap sa sa sg13_lv_pmos w=100u l=0.13u ng=20        ; 100 uA at 1 uA/um: moderate inversion
XM4A2 vcmc2 ar sa sa sg13_lv_pmos w=100u l=0.13u ng=20
XM4B1 ndo an sb sb sg13_lv_pmos w=100u l=0.13u ng=20
XM4B2 vcmc2 ar sb sb sg13_lv_pmos w=100u l=0.13u ng=20
XMD4 vcmc2 vcmc2 vss vss sg13_lv_nmos w=16u l=0.5u ng=4     ; 200 uA at balance -> 500 uA a side in ota2
XMDO4 ndo ndo vss vss sg13_lv_nmos w=16u l=0.5u ng=4        ; dummy diode: equal Vds on both sides of each pair (no systematic offset)
.ends trecho_cmfb2
