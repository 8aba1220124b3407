* flash_load: the load that one output of the Trecho sample-and-hold sees from the 7-bit flash ADC.
* Bench-only cell: it stands for the flash, it is not part of the IP.
*
* The flash compares each output of the sample-and-hold with 127 thresholds. Each comparator has an
* NMOS preamplifier input pair: one gate on `in`, the other on a tap of the reference ladder (one
* side of a differential flash, 0.45..0.75 V), an NMOS tail current source and rppd loads to vddl.
* Here the comparators are grouped 8 x 16: each group is one pair whose devices carry m=16, and its
* reference gate sits on the tap at the centre of its 16 thresholds, so the taps are spread evenly:
*   t(k) = 0.45 + 0.3*(k-0.5)/8 V = 0.46875, 0.50625, ... 0.73125 V, k = 1..8.
* 128 preamps in all (127 thresholds rounded up to equal groups); the input width sets the total
* to 1.2 pF at `in` with `in` at 0.6 V at the typical corner (benches/blocks/flash_load.sp).
* The input capacitance is gate-to-source (partly bootstrapped by the tail node), gate-to-drain
* (Miller, preamp gain about 2.4) and gate-to-body; it depends on `in`, as the real flash's does.
* m copies share one mismatch draw: the preamps' offsets are not modelled, only their load.
*
* Ideal sources inside (bench-only): the ladder's two end voltages and the tails' bias current.
* Everything runs from vddl, the flash's own supply, so none of its current counts as the IP's.

.subckt flash_load in vddl vss

* --- reference ladder: ideal ends, rppd segments (only their ratio sets the taps) ---
Vlad_lo rlo vss dc 0.45            ; bottom of the input range (ideal, bench-only)
Vlad_hi rhi vss dc 0.75            ; top of the input range (ideal, bench-only)
* Segments of 74 ohm (590 ohm in all, 0.5 mA): low enough that the taps stay AC ground to
* well past 100 MHz; with 1 kohm segments the input capacitance fell by about 8 % at 100 MHz.
* End segments are half a segment: two equal units in parallel, so the ratio stays exact.
XRlad0 rlo t1 vss rppd w=2u l=0.3u m=2
XRlad1 t1 t2 vss rppd w=2u l=0.3u
XRlad2 t2 t3 vss rppd w=2u l=0.3u
XRlad3 t3 t4 vss rppd w=2u l=0.3u
XRlad4 t4 t5 vss rppd w=2u l=0.3u
XRlad5 t5 t6 vss rppd w=2u l=0.3u
XRlad6 t6 t7 vss rppd w=2u l=0.3u
XRlad7 t7 t8 vss rppd w=2u l=0.3u
XRlad8 t8 rhi vss rppd w=2u l=0.3u m=2

* --- tail bias: 30 uA a preamp into the diode, mirrored 1:1 (m=16 diode for m=16 tails) ---
* The tails sit at Vds 0.15..0.26 V (typical, `in` at 0.6 V) against the diode's 0.39 V, so with
* this short length they carry 23..26 uA; 18..22 uA at slow and cold, where the lowest tap's tail
* is down to 0.07 V. Wide devices keep Vgs low. The m=16 diode keeps the bias node stiff: with an
* m=1 diode at 30 uA the input capacitance moved by over 20 % between 1 and 100 MHz; with this one
* it moves by under 0.3 % (cin_band_pct of the bench).
Ibias vddl nb dc 480u              ; 16 x 30 uA (ideal, bench-only)
XMbias nb nb vss vss sg13_lv_nmos w=6u l=0.26u m=16   ; same size as the tails

* --- 8 groups of 16 preamp input pairs ---
* Input pair 6.1u/0.13u: minimum length for speed; the width sets the 1.2 pF (9.4 fF a preamp).
* Loads rppd 0.5u/20u = 10.3 kohm: about 12 uA each side at balance, 0.12 V drop, gain 2.4
* (differential out over `in`, typical).
* Tail 6u/0.26u, as the bias diode.
* group 1, tap t1 = 0.46875 V
XMi1 di1 in s1 vss sg13_lv_nmos w=6.1u l=0.13u m=16
XMr1 dr1 t1 s1 vss sg13_lv_nmos w=6.1u l=0.13u m=16
XMt1 s1 nb vss vss sg13_lv_nmos w=6u l=0.26u m=16
XRi1 vddl di1 vss rppd w=0.5u l=20u m=16
XRr1 vddl dr1 vss rppd w=0.5u l=20u m=16
* group 2, tap t2 = 0.50625 V
XMi2 di2 in s2 vss sg13_lv_nmos w=6.1u l=0.13u m=16
XMr2 dr2 t2 s2 vss sg13_lv_nmos w=6.1u l=0.13u m=16
XMt2 s2 nb vss vss sg13_lv_nmos w=6u l=0.26u m=16
XRi2 vddl di2 vss rppd w=0.5u l=20u m=16
XRr2 vddl dr2 vss rppd w=0.5u l=20u m=16
* group 3, tap t3 = 0.54375 V
XMi3 di3 in s3 vss sg13_lv_nmos w=6.1u l=0.13u m=16
XMr3 dr3 t3 s3 vss sg13_lv_nmos w=6.1u l=0.13u m=16
XMt3 s3 nb vss vss sg13_lv_nmos w=6u l=0.26u m=16
XRi3 vddl di3 vss rppd w=0.5u l=20u m=16
XRr3 vddl dr3 vss rppd w=0.5u l=20u m=16
* group 4, tap t4 = 0.58125 V
XMi4 di4 in s4 vss sg13_lv_nmos w=6.1u l=0.13u m=16
XMr4 dr4 t4 s4 vss sg13_lv_nmos w=6.1u l=0.13u m=16
XMt4 s4 nb vss vss sg13_lv_nmos w=6u l=0.26u m=16
XRi4 vddl di4 vss rppd w=0.5u l=20u m=16
XRr4 vddl dr4 vss rppd w=0.5u l=20u m=16
* group 5, tap t5 = 0.61875 V
XMi5 di5 in s5 vss sg13_lv_nmos w=6.1u l=0.13u m=16
XMr5 dr5 t5 s5 vss sg13_lv_nmos w=6.1u l=0.13u m=16
XMt5 s5 nb vss vss sg13_lv_nmos w=6u l=0.26u m=16
XRi5 vddl di5 vss rppd w=0.5u l=20u m=16
XRr5 vddl dr5 vss rppd w=0.5u l=20u m=16
* group 6, tap t6 = 0.65625 V
XMi6 di6 in s6 vss sg13_lv_nmos w=6.1u l=0.13u m=16
XMr6 dr6 t6 s6 vss sg13_lv_nmos w=6.1u l=0.13u m=16
XMt6 s6 nb vss vss sg13_lv_nmos w=6u l=0.26u m=16
XRi6 vddl di6 vss rppd w=0.5u l=20u m=16
XRr6 vddl dr6 vss rppd w=0.5u l=20u m=16
* group 7, tap t7 = 0.69375 V
XMi7 di7 in s7 vss sg13_lv_nmos w=6.1u l=0.13u m=16
XMr7 dr7 t7 s7 vss sg13_lv_nmos w=6.1u l=0.13u m=16
XMt7 s7 nb vss vss sg13_lv_nmos w=6u l=0.26u m=16
XRi7 vddl di7 vss rppd w=0.5u l=20u m=16
XRr7 vddl dr7 vss rppd w=0.5u l=20u m=16
* group 8, tap t8 = 0.73125 V
XMi8 di8 in s8 vss sg13_lv_nmos w=6.1u l=0.13u m=16
XMr8 dr8 t8 s8 vss sg13_lv_nmos w=6.1u l=0.13u m=16
XMt8 s8 nb vss vss sg13_lv_nmos w=6u l=0.26u m=16
XRi8 vddl di8 vss rppd w=0.5u l=20u m=16
XRr8 vddl dr8 vss rppd w=0.5u l=20u m=16

.ends flash_load
