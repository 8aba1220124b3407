* trecho_cmfb2: common-mode feedback of Trecho's second stage, a differential-difference pair
* behind R-C attenuators, with a mirror load and a dominant pole at its output.
* Each output (0.45..0.75 V) and vcm pass through the same attenuator to vss, ratio 0.5
* (20 k over 20 k of rppd, 15 uA at 0.6 V; 120 fF over 120 fF of cap_cmim keep the ratio flat in
* frequency), so the PMOS pairs see about 0.3 V: their tails keep room at 1.08 V and -40 C, and the
* reference devices keep Vsd above their Vdsat with their drains at vcmc2.
* The output-sensing devices' drains meet in an NMOS diode, mirrored 1:1 onto vcmc2, where the
* reference devices' drains also meet: a one-stage amplifier whose high-impedance output vcmc2
* gates the steered part of the second stage's loads (0.5 mA a side at balance). Output common
* mode up -> sensing devices carry less, reference devices more -> vcmc2 up -> loads pull harder ->
* outputs down: negative feedback.
* Why a high-impedance output: the second stage's output resistance is low (about 700 ohm), so a
* diode-loaded pair left the loop gain near 1. Here the loop's dominant pole is vcmc2 against the
* steered loads' gates (80 um x 0.5 um), and the stage's output pole (with the flash load) is the
* second. The two common-mode loops interact (o1's common mode reaches the outputs through the
* second stage, and the outputs' reaches o1 through Cc): with three times these currents this loop
* crossed higher and the first stage's loop lost 2..4 degrees (loop bench, 4 corners).
.subckt trecho_cmfb2 outp outn vcm vcmc2 vbtp vdd vss
* attenuators
XRTA outp ap vss rppd w=1u l=77.5u                          ; 20 kohm: 257 ohm/sq x 77.5 + 70 ohm heads
XRBA ap vss vss rppd w=1u l=77.5u                           ; 20 kohm
XCTA outp ap cap_cmim w=8.9u l=8.9u                         ; 120 fF
XCBA ap vss cap_cmim w=8.9u l=8.9u                          ; 120 fF: Ct Rt = Cb Rb
XRTB outn an vss rppd w=1u l=77.5u
XRBB an vss vss rppd w=1u l=77.5u
XCTB outn an cap_cmim w=8.9u l=8.9u
XCBB an vss cap_cmim w=8.9u l=8.9u
XRTR vcm ar vss rppd w=1u l=77.5u
XRBR ar vss vss rppd w=1u l=77.5u
XCTR vcm ar cap_cmim w=8.9u l=8.9u
XCBR ar vss cap_cmim w=8.9u l=8.9u
* differential-difference pairs, 25 uA a device in weak inversion
XMT4A sa vbtp vdd vdd sg13_lv_pmos w=24u l=0.3u ng=6        ; 50 uA tail, 6 of the vbtp fingers
XMT4B sb vbtp vdd vdd sg13_lv_pmos w=24u l=0.3u ng=6
XM4A1 nd2 ap sa sa sg13_lv_pmos w=40u l=0.13u ng=8          ; 25 uA at 0.6 uA/um
XM4A2 vcmc2 ar sa sa sg13_lv_pmos w=40u l=0.13u ng=8
XM4B1 nd2 an sb sb sg13_lv_pmos w=40u l=0.13u ng=8
XM4B2 vcmc2 ar sb sb sg13_lv_pmos w=40u l=0.13u ng=8
* mirror load, L = 0.3 um: output resistance with Vdsat small enough for vcmc2's range
XMD4 nd2 nd2 vss vss sg13_lv_nmos w=8u l=0.3u ng=2            ; 50 uA at balance
XMM4 vcmc2 nd2 vss vss sg13_lv_nmos w=8u l=0.3u ng=2          ; 1:1 onto vcmc2
.ends trecho_cmfb2
