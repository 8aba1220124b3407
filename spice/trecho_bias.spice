* trecho_bias: Trecho's bias generator
.subckt trecho_bias ibias vcm vbtp vbcp vbcn vcmi vcm1 vbias2 awake sleep vdd vss
XMNB0 ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u         ; reference diode, one 4 um finger at the bench's 50 uA
* vbtp: PMOS current-source gate
XMNB1 vbtp ibias vss vss sg13_lv_nmos w=4u l=0.5u          ; 50 uA sink
XMPB1 vbtp vbtp vdd vdd sg13_lv_pmos w=24u l=0.3u ng=6     ; six 4 um fingers at 50 uA, 2.1 uA/um: low Vdsat for the tail
* vcmi = vdd - Vsg of an input-pair-type diode at 10x the pair's density: the tail keeps
* Vsd = Vsg(10x) - Vsg1, which follows the overdrive over process and temperature
XMPR1 vcmi vcmi vdd vdd sg13_lv_pmos w=3.15u l=0.13u ng=2   ; 33 uA/um against the pair's 3.4; 100 uA for a low source impedance
XMNB2 vcmi ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=2    ; 100 uA sink
XCD1 vcmi vss cap_cmim w=45u l=45u                         ; 3.0 pF: holds vcmi against the P1s kick
* vbcp = vdd - Vsg of a cascode-type diode at 37x the cascode's density: the tail and the pair
* share Vsg(37x) - Vsg(cascode), about two overdrives
XMPR2 vbcp vbcp vdd vdd sg13_lv_pmos w=1.2u l=0.2u        ; 77 uA/um against the cascode's 2.2
XMPB4 nb6 vbtp vdd vdd sg13_lv_pmos w=24u l=0.3u ng=6      ; 50 uA source
XMNB6 nb6 nb6 vss vss sg13_lv_nmos w=96u l=0.5u ng=24      ; diode at 0.5 uA/um, weak inversion: the sink works with vbcp near 0.15 V
XMNB3 vbcp nb6 vss vss sg13_lv_nmos w=96u l=0.5u ng=24     ; 50 uA sink
XCD2 vbcp vss cap_cmim w=12u l=12u                         ; 0.2 pF: quiet cascode gate
* vbcn = Vgs of a cascode-type diode at 9x the cascode's density: the loads keep
* Vds = Vgs(9x) - Vgs(cascode)
XMPB2 vbcn vbtp vdd vdd sg13_lv_pmos w=24u l=0.3u ng=6     ; 50 uA source
XMNR3 vbcn vbcn vss vss sg13_lv_nmos w=1u l=0.13u           ; 50 uA/um against the cascode's 5.8
XCD3 vbcn vss cap_cmim w=12u l=12u                         ; 0.2 pF: quiet cascode gate
* vcm1, o1's level: between the levels that the first stage's cascodes hold at their sources, so
* that the PMOS and the NMOS cascode share what the supply leaves them. Each level comes from a
* follower of its cascode's kind, density and bulk: dp = vbcp + Vsg(PMOS cascode), the pair's
* drains, and vl = vbcn - Vgs(NMOS cascode), the loads' drains. The followers work at a higher Vds
* than the cascodes, and at L = 0.13 um that lowers dp by about 22 mV and lifts vl by about 40 mV
* (DIBL): the divider takes 0.46 of dp - vl over vl, not half, for that and for cmfb1's static
* error, which leaves o1 about 5 mV over vcm1 at slow_hot
XMPB5 dp vbtp vdd vdd sg13_lv_pmos w=28u l=0.3u ng=7       ; 58 uA source, seven of the vbtp fingers
XMFP dp vbcp vss dp sg13_lv_pmos w=36u l=0.2u ng=6         ; 55 uA, four of the cascode's 6.5 um fingers: 2.1 uA/um against its 2.2
XMFN vdd vbcn vl vss sg13_lv_nmos w=8u l=0.13u ng=2        ; 47 uA at 5.9 uA/um, the cascode's 5.8
XMNB4 vl nb6 vss vss sg13_lv_nmos w=96u l=0.5u ng=24       ; 50 uA sink at nb6's low Vdsat: vl is near 0.25 V at slow_hot
XRM1 dp vcm1 vss rppd w=0.5u l=214u                        ; 108 kohm: 514 ohm/um + 70 ohm heads; 3 uA against the followers' 50
XRM2 vcm1 vl vss rppd w=0.5u l=175u                        ; 92 kohm
XCD4 vcm1 vss cap_cmim w=26u l=26u                         ; 1 pF: with 50 kohm a 50 ns filter against cmfb1's kicks
* vbias2, M2's gate level: a replica of M2 at a tenth of its current whose drain an amplifier holds
* at vcm, the outputs' level, so that M2 carries its design current at every corner
XMR2 d2 vbias2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4     ; four of M2's 2.5 um fingers at 150 uA
XMNB5 d2 ibias vss vss sg13_lv_nmos w=12u l=0.5u ng=3      ; 150 uA sink
XMA0 ta nb6 vss vss sg13_lv_nmos w=96u l=0.5u ng=24      ; 50 uA tail at the low Vdsat of nb6
XMA1 na d2 ta vss sg13_lv_nmos w=10u l=0.5u ng=5           ; pair at 2.5 uA/um: a higher Vgs keeps its sources low, for XMA2 with vbias2 near 0.36 V
XMA2 vbias2 vcm ta vss sg13_lv_nmos w=10u l=0.5u ng=5
XMA3 na na vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2           ; mirror load
XMA4 vbias2 na vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
XCD5 vbias2 vss cap_cmim w=36.5u l=36.5u                   ; 2 pF: the loop's dominant pole, and holds vbias2 at each refresh
* Off state (sleep high, awake low): the mirror gates to their off rails, and M2's bias node to
* vdd. Small devices, off in operation.
XMOT vbtp awake vdd vdd sg13_lv_pmos w=1u l=0.13u          ; tails off
XMOC vbcp awake vdd vdd sg13_lv_pmos w=1u l=0.13u          ; PMOS cascodes off
* vbias2 to vdd turns M2's replica off, and M2 through the level shift's pulls: it also takes o1's
* pull-up current through the batteries (at 1 um vbias2 sat 18 mV over vdd at fast_cold)
XMOB vbias2 awake vdd vdd sg13_lv_pmos w=4u l=0.13u
XMON nb6 sleep vss vss sg13_lv_nmos w=1u l=0.13u           ; low-Vdsat sinks off
XMOL vbcn sleep vss vss sg13_lv_nmos w=1u l=0.13u          ; NMOS cascodes off
* The replica's drain to vdd, where it goes anyway when the bias fails: left floating it followed
* vbias2 over vdd, and pulled down it kicked ibias 83 mV under vss through XMNB5's gate
XMOD d2 awake vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends trecho_bias
