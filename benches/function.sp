Trecho function: 16-level staircase, held differential output against the sampled input
* The whole circuit on transistors at the corner's supply. Clock 100 MHz from a pulse with 50 ps
* edges through two bench inverters; input from 50 ohm a side at 0.6 V common mode; outputs
* loaded by the flash's preamplifier pairs; vcm through 500 ohm; 50 uA into ibias.
* Input, one level a cycle, stepped at mid-hold (7.5 ns into each 10 ns cycle) with 100 ps edges:
*   cycle 0: inp 0.9 V, inn 0.3 V, above the top of the range (for the switch gaps only);
*   cycle 1: the first level again, to settle; cycles 2..17: the 16 levels
*   vid = -0.28125 + 0.0375 k V (k = 0..15), rising.
* Figures: err_mv (post: largest |held - sampled| over cycles 2..17, read 4 ns after clk falls),
* early_gap_ps and nonoverlap_ps (worst of cycle 0 and cycle 17, the top level).
* Common mode (post, same holds and instant as err_mv): out_cm_err_mv, the largest distance of
* (outp + outn)/2 from vcm's 0.6 V; sum_cm_excursion_mv, the largest distance of the summing nodes'
* mean (sump + sumn)/2 from vcmi (each also signed, *_signed_mv).
* Simulated time: 180 ns. Output step 50 ps, which keeps the gap readings within a few ps of a 5 ps step.
.include ../spice/trecho.spice
.include lib/rig.spice
.include lib/clkdrv.spice

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
XDUT vdd 0 inp inn outp outn clk ibias vcm 0 trecho
XRIG outp outn vcm ibias vddl rig
.include lib/opstart.spice
Vck ck0 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
XCK ck0 clk vddl 0 clkdrv
Vip sp 0 pwl(0n 0.9 7.5n 0.9 7.6n 0.459375 17.5n 0.459375 17.6n 0.459375 27.5n 0.459375 27.6n 0.478125 37.5n 0.478125 37.6n 0.496875 47.5n 0.496875 47.6n 0.515625 57.5n 0.515625 57.6n 0.534375 67.5n 0.534375 67.6n 0.553125 77.5n 0.553125 77.6n 0.571875 87.5n 0.571875 87.6n 0.590625 97.5n 0.590625 97.6n 0.609375 107.5n 0.609375 107.6n 0.628125 117.5n 0.628125 117.6n 0.646875 127.5n 0.646875 127.6n 0.665625 137.5n 0.665625 137.6n 0.684375 147.5n 0.684375 147.6n 0.703125 157.5n 0.703125 157.6n 0.721875 167.5n 0.721875 167.6n 0.740625)
Vin sn 0 pwl(0n 0.3 7.5n 0.3 7.6n 0.740625 17.5n 0.740625 17.6n 0.740625 27.5n 0.740625 27.6n 0.721875 37.5n 0.721875 37.6n 0.703125 47.5n 0.703125 47.6n 0.684375 57.5n 0.684375 57.6n 0.665625 67.5n 0.665625 67.6n 0.646875 77.5n 0.646875 77.6n 0.628125 87.5n 0.628125 87.6n 0.609375 97.5n 0.609375 97.6n 0.590625 107.5n 0.590625 107.6n 0.571875 117.5n 0.571875 117.6n 0.553125 127.5n 0.553125 127.6n 0.534375 137.5n 0.534375 137.6n 0.515625 147.5n 0.515625 147.6n 0.496875 157.5n 0.496875 157.6n 0.478125 167.5n 0.478125 167.6n 0.459375)
Rsp sp inp 50
Rsn sn inn 50

* Threshold replicas for the switch gaps (bench-only): a diode-connected 1u/0.13u sg13_lv_nmos fed
* 100 nA x W/L, its source held at the switch's source voltage, gives that switch's threshold at
* this corner. A switch is off once its gate falls below its source plus that threshold.
ESS rss 0 xdut.vcmi 0 1
IRS vddl rts 769n
XRS rts rts rss 0 sg13_lv_nmos w=1u l=0.13u
ESC rsc 0 inp 0 1
IRC vddl rtc 769n
XRC rtc rtc rsc 0 sg13_lv_nmos w=1u l=0.13u
ES2 rs2 0 outp 0 1
IR2 vddl rt2 769n
XR2 rt2 rt2 rs2 0 sg13_lv_nmos w=1u l=0.13u

.control
save v(clk) v(inp) v(inn) v(outp) v(outn) v(xdut.sump) v(xdut.sumn) v(xdut.p1e) v(xdut.vcmi) v(rts) v(xdut.xcore.gcp) v(rtc) v(xdut.xcore.g2p) v(rt2)
tran 50p 180n
let clk = v(clk)
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
* common modes of the outputs and the summing nodes
let outcm = (v(outp) + v(outn)) / 2
let sumcm = (v(xdut.sump) + v(xdut.sumn)) / 2
let vcmi = v(xdut.vcmi)
set wr_singlescale
set wr_vecnames
wrdata tran.txt clk vid vod outcm sumcm vcmi
* gate minus (source + threshold): P1s (gate p1e, source vcmi), P1c (boosted gate, source inp),
* P2 (boosted gate, source outp)
let ons = v(xdut.p1e) - v(rts)
let onc = v(xdut.xcore.gcp) - v(rtc)
let on2 = v(xdut.xcore.g2p) - v(rt2)
* vcmi at P1s's turn-off and turn-on, for the post's vcmi kick
let p1s_on = ons
wrdata vcmi.txt p1s_on vcmi
meas tran ts0 when ons=0 fall=1 td=3n
meas tran tc0 when onc=0 fall=1 td=3n
meas tran t20 when on2=0 rise=1 td=3n
meas tran ts17 when ons=0 fall=1 td=173n
meas tran tc17 when onc=0 fall=1 td=173n
meas tran t217 when on2=0 rise=1 td=173n
* the worst of the two cycles
let early_gap_ps = 1e12 * (tc0 - ts0)
if tc17 - ts17 < tc0 - ts0
  let early_gap_ps = 1e12 * (tc17 - ts17)
end
let nonoverlap_ps = 1e12 * (t20 - tc0)
if t217 - tc17 < t20 - tc0
  let nonoverlap_ps = 1e12 * (t217 - tc17)
end
print early_gap_ps nonoverlap_ps
* CPU time of this run, for the CI's table
rusage time
.endc
.end
