* trecho_bias: Trecho's bias generator
.subckt trecho_bias ibias vbtp vbcp vbcn vcmi vcm1 vdd vss
XMNB0 ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u         ; reference diode, one 4 um finger at the bench's 50 uA
* vbtp: PMOS current-source gate
XMNB1 vbtp ibias vss vss sg13_lv_nmos w=4u l=0.5u          ; 50 uA sink
XMPB1 vbtp vbtp vdd vdd sg13_lv_pmos w=24u l=0.3u ng=6     ; six 4 um fingers at 50 uA, 2.1 uA/um: low Vdsat for the tail
* vcmi = vdd - Vsg of an input-pair-type diode at 10x the pair's density: the tail keeps
* Vsd = Vsg(10x) - Vsg1, which follows the overdrive over process and temperature
XMPR1 vcmi vcmi vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2    ; 33 uA/um against the pair's 3.4; 100 uA for a low source impedance
XMNB2 vcmi ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=2    ; 100 uA sink
XCD1 vcmi vss cap_cmim w=45u l=45u                         ; 3.0 pF: holds vcmi against the P1s kick
* vbcp = vdd - Vsg of a cascode-type diode at 37x the cascode's density: the tail and the pair
* share Vsg(37x) - Vsg(cascode), about two overdrives
XMPR2 vbcp vbcp vdd vdd sg13_lv_pmos w=0.6u l=0.13u        ; 83 uA/um against the cascode's 2.2
XMPB4 nb6 vbtp vdd vdd sg13_lv_pmos w=24u l=0.3u ng=6      ; 50 uA source
XMNB6 nb6 nb6 vss vss sg13_lv_nmos w=16u l=0.5u ng=4       ; diode at 3.1 uA/um: the sink works with vbcp near 0.15 V
XMNB3 vbcp nb6 vss vss sg13_lv_nmos w=16u l=0.5u ng=4      ; 50 uA sink
XCD2 vbcp vss cap_cmim w=12u l=12u                         ; 0.2 pF: quiet cascode gate
* vbcn = Vgs of a cascode-type diode at 9x the cascode's density: the loads keep
* Vds = Vgs(9x) - Vgs(cascode)
XMPB2 vbcn vbtp vdd vdd sg13_lv_pmos w=24u l=0.3u ng=6     ; 50 uA source
XMNR3 vbcn vbcn vss vss sg13_lv_nmos w=1u l=0.13u          ; 50 uA/um against the cascode's 5.8
XCD3 vbcn vss cap_cmim w=12u l=12u                         ; 0.2 pF: quiet cascode gate
* vcm1: replica of the second stage at its density (15 uA/um), so that o1 = vdd - Vsg2
XMNB4 vcm1 ibias vss vss sg13_lv_nmos w=12u l=0.5u ng=3    ; 150 uA sink
XMPR4 vcm1 vcm1 vdd vdd sg13_lv_pmos w=9.5u l=0.13u ng=4   ; four fingers of 2.375 um, 5 % denser than the second stage: o1 4 mV lower, for the first stage's PMOS half at slow_hot
.ends trecho_bias
