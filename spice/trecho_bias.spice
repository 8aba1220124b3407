* trecho_bias: bias generator of Trecho.
* From the bench's 50 uA (into the diode at ibias) it makes:
*   ibias - the pin is also the gate of the IP's NMOS current sources (vbn): 4 um fingers, L = 0.5 um,
*           50 uA a finger (12.5 uA/um)
*   vbtp  - PMOS current-source gate for the first-stage tail and the CMFB tails: 4 um fingers,
*           L = 0.3 um, 50 uA for six fingers (2.1 uA/um, low Vdsat for the first stage's stack)
*   vbnl  - gate of the first stage's NMOS loads: 4 um fingers, L = 0.5 um, 50 uA for six (2.1 uA/um)
*   vcmi  - summing-node reference. A replica of the input pair sits under a resistor drop V_T from vdd,
*           so vcmi = vdd - V_T - Vsg1: the pair's source, and with it the tail's Vsd, stays at V_T below
*           vdd at every supply and corner, and the pair's gate level follows supply and corner.
*   vbcp  - PMOS cascode gate: a cascode replica under V_T + V_D, so the pair keeps Vsd = V_D.
*   vbcn  - NMOS cascode gate: a cascode replica over V_L, so the first-stage loads keep Vds = V_L.
*   vcm1  - first-stage output common-mode reference: one finger of the second-stage PMOS at 1/30 of
*           its design current (1.5 mA), so stage 2 runs at its design current.
* Matched devices share one finger width (the kit's model moves the threshold with the finger's
* width), and ratios are set by finger counts. V_T, V_D and V_L come from one rppd sheet and the
* bench's current. Total current: 350 uA from vdd, plus the bench's 50 uA.
.subckt trecho_bias ibias vbtp vbnl vbcp vbcn vcmi vcm1 vdd vss
XMNB0 ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u         ; reference diode, one finger at 50 uA
* vbtp: PMOS diode
XMNB1 vbtp ibias vss vss sg13_lv_nmos w=4u l=0.5u          ; 50 uA sink
XMPB1 vbtp vbtp vdd vdd sg13_lv_pmos w=24u l=0.3u ng=6     ; six 4 um fingers at 50 uA
* vbnl: low-density NMOS diode for the first stage's fixed loads. Its current is a replica of the
* first-stage tail in the tail's own conditions: a tail finger group under an input-pair replica
* whose gate is vcmi, so its Vsd is V_T as the tail's is; the diode is cascoded at vbcn, so it works
* at Vds = V_L as the loads do. The fixed loads then carry 16/21 of the real tail current at every
* corner, and cmfb1 only steers the rest.
XMPB3 t3 vbtp vdd vdd sg13_lv_pmos w=24u l=0.3u ng=6       ; 50 uA, Vsd = V_T as the tail's
XMPR3 vbnl vcmi t3 t3 sg13_lv_pmos w=13u l=0.13u ng=2      ; input-pair replica, bulk at source as the pair's
XMCB5 vbnl vbcn k5 vss sg13_lv_nmos w=10u l=0.13u ng=2     ; cascode at vbcn, the stage's 25..29 uA a finger
XMNB5 k5 vbnl vss vss sg13_lv_nmos w=24u l=0.5u ng=6       ; six 4 um fingers at 50 uA (2.1 uA/um, low Vdsat)
* vcmi: input-pair replica under V_T = 50 uA x 4.4 k = 0.22 V
XR1 vdd a1 vss rppd w=1u l=16.8u                           ; 4.4 kohm: 257 ohm/sq x 16.8 + 70 ohm heads
XMPR1 vcmi vcmi a1 a1 sg13_lv_pmos w=13u l=0.13u ng=2      ; two of the pair's 6.5 um fingers, bulk at source as the pair's
XMNB2 vcmi ibias vss vss sg13_lv_nmos w=4u l=0.5u          ; 50 uA sink
XCD1 vcmi vss cap_cmim w=36u l=36u                         ; 1.95 pF: holds vcmi against the P1s kick each cycle
* vbcp: PMOS cascode replica under V_T + V_D = 50 uA x 8.6 k = 0.43 V (pair Vsd = V_D = 0.21 V;
* the cascode takes vdd - V_T - V_D - o1, least at fast and cold where o1 is highest)
XR2 vdd a2 vss rppd w=1u l=33.2u                           ; 8.6 kohm
XMPR2 vbcp vbcp a2 a2 sg13_lv_pmos w=19.5u l=0.13u ng=3    ; three of the cascode's 6.5 um fingers, bulk at source as the cascode's
* the sink works with vbcp near 0.15 V at slow corners: 50 uA in four fingers (3.1 uA/um, low Vdsat),
* mirrored from a diode of the same four fingers fed 50 uA from vbtp
XMPB4 nb6 vbtp vdd vdd sg13_lv_pmos w=24u l=0.3u ng=6      ; 50 uA source
XMNB6 nb6 nb6 vss vss sg13_lv_nmos w=16u l=0.5u ng=4       ; diode, four 4 um fingers at 50 uA
XMNB3 vbcp nb6 vss vss sg13_lv_nmos w=16u l=0.5u ng=4      ; 50 uA sink
XCD2 vbcp vss cap_cmim w=12u l=12u                         ; 0.2 pF: quiet cascode gate
* vbcn: NMOS cascode replica over V_L = 50 uA x 4.0 k = 0.20 V
XMPB2 vbcn vbtp vdd vdd sg13_lv_pmos w=24u l=0.3u ng=6     ; 50 uA source
XMNR3 vbcn vbcn c3 vss sg13_lv_nmos w=10u l=0.13u ng=2     ; two of the NMOS cascode's 5 um fingers (12 at 350 uA)
XR3 c3 vss vss rppd w=1u l=15.3u                           ; 4.0 kohm
XCD3 vbcn vss cap_cmim w=12u l=12u                         ; 0.2 pF: quiet cascode gate
* vcm1: one 2.5 um finger of the second stage (30 at 1.5 mA) at 50 uA
XMNB4 vcm1 ibias vss vss sg13_lv_nmos w=4u l=0.5u          ; 50 uA sink
XMPR4 vcm1 vcm1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u        ; 20 uA/um as the second stage
.ends trecho_bias
