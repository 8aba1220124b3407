Trecho headroom: Vds - Vdsat of every amplifier, CMFB and bias device in hold, and the switches' Ron
* Trecho's cells wired as in hold (lib/hold.spice), outputs joined to the drains, with bench-only,
* noiseless DC paths. Three operating points, each with ngspice's show table in its own file:
*   balanced (devices.txt): the summing nodes pinned to vcmi through 10 Mohm, as in the loop bench;
*   outputs at +0.3 V and at -0.3 V differential, the full scale (devices_plus.txt,
*     devices_minus.txt): the pins give way to a DC copy of the flip-around, 10 Mohm from each
*     output to its own summing node and 10 Mohm from that node to a bench source at
*     2 vcmi - outcm -+ 0.15 V, and to a DC copy of the level shift's batteries, so that the loop
*     puts the outputs 0.3 V apart with the summing nodes at vcmi. A table is written only if the
*     outputs are within 5 mV of +-0.3 V and each summing node within 5 mV of vcmi; the log says
*     which failed, and the post, without the table, fails.
* The post prints the least Vds - Vdsat over the first and second stage, both CMFB loops and the
* bias generator at the balanced point (min_margin_mv), and lists on stderr every device under
* 50 mV; and the least margin of the first stage's stack (tail, input pair, cascodes, loads; not
* its replica) over the three points (stack_margin_mv), with the device and the point on stderr.
* Switch on-resistance table, from bench-only copies of the IP's switch cells:
*   ron03_ohm, ron06_ohm, ron09_ohm: trecho_bootsw clocked at 100 MHz, a at 0.3, 0.6, 0.9 V, b
*     held 10 mV below a, read 3 to 4.5 ns into the second on phase (the bootstrap has settled);
*   p1s_rdm_ohm: trecho_sampnet with p1e at vdd, the summing nodes at vcmi +- 5 mV: the
*     differential resistance between them (across switch in parallel with the two to vcmi).
* Simulated time: 20 ns.
.include lib/hold.spice

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
XH vdd vddl outp outn outp outn o1p o1n o1p o1n sump sumn vcmi hold
* Summing nodes' DC paths (bench-only): 10 Mohm written as conductances of 100 nS, so that alter
* can open one (gain 0). Pins to vcmi at the balanced point:
GDP sump vcmi sump vcmi 1e-7
GDN sumn vcmi sumn vcmi 1e-7
* the flip-around's DC copy, open at the balanced point: each output to its own summing node
GFP outp sump outp sump 0
GFN outn sumn outn sumn 0
* and each summing node to its swing source
GSP sump swingp sump swingp 0
GSN sumn swingn sumn swingn 0
* Swing sources (bench-only): a summing node sits midway between its output and its source, so
* with the outputs at their common mode -+ step/2 the sources put both summing nodes at vcmi.
* sump gates the first-stage half that drains into o1n, which drives outn: the loop sets
* outp - outn = step. The sources take the outputs' common mode as simulated rather than 0.6 V,
* so that cmfb2's error (about 8 mV at slow_cold) does not move the summing nodes off vcmi.
VSTEP step 0 0
BSP swingp 0 v = 2 * v(vcmi) - (v(outp) + v(outn)) / 2 - v(step) / 2
BSN swingn 0 v = 2 * v(vcmi) - (v(outp) + v(outn)) / 2 + v(step) / 2
* M2's gates at the swung points (bench-only): the level shift's batteries pass no DC, so a DC
* copy of them sets each gate at vbias2 plus 0.9 of its half of o1's differential (0.9: the least
* pass ratio of the level shift in hold, loop bench), through 1 kohm against lib/hold.spice's
* 10 Mohm to vbias2; open (gain 0) at the balanced point.
BBP shiftp 0 v = v(xh.vbias2) + 0.9 * (v(o1p) - v(o1n)) / 2
BBN shiftn 0 v = v(xh.vbias2) - 0.9 * (v(o1p) - v(o1n)) / 2
GBP xh.xcore.gate2p shiftp xh.xcore.gate2p shiftp 0
GBN xh.xcore.gate2n shiftn xh.xcore.gate2n shiftn 0
VPIN vpin 0 {vdd + 0.6}
RGP xh.xcore.g2p vpin 10meg noisy=0
RGN xh.xcore.g2n vpin 10meg noisy=0

* bootstrapped switch, on each of three levels (bench-only copies of trecho_bootsw)
VPHI phi 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
VPHIB phib 0 pulse({vdd} 0 1n 50p 50p 4.95n 10n)
VA3 a3 0 0.3
VB3 b3 0 0.29
XS3 a3 b3 g3 phi phib vdd 0 trecho_bootsw
VA6 a6 0 0.6
VB6 b6 0 0.59
XS6 a6 b6 g6 phi phib vdd 0 trecho_bootsw
VA9 a9 0 0.9
VB9 b9 0 0.89
XS9 a9 b9 g9 phi phib vdd 0 trecho_bootsw
* P1s at vcmi with p1e high (bench-only copy of trecho_sampnet)
ESCM scm 0 vcmi 0 1
VSP xsp scm 5m
VSN scm xsn 5m
XSN0 bq bq xsp xsn scm vdd 0 trecho_sampnet
RBQ bq 0 1meg

.control
* read the balanced point
op
print v(vcmi) v(sump) v(outp) v(o1p) v(xh.vcm1) v(xh.xcore.vcmc1) v(xh.xcore.vcmc2)
* the current leaves xsp through the switches and returns at xsn: i(vsp) = i(vsn) = -i
let p1s_rdm_ohm = -10m / ((i(vsp) + i(vsn)) / 2)
print p1s_rdm_ohm
set width=400
show all : vds vdss > devices.txt
tran 5p 20n
meas tran i3 avg i(vb3) from=14n to=15.5n
meas tran i6 avg i(vb6) from=14n to=15.5n
meas tran i9 avg i(vb9) from=14n to=15.5n
* a is 10 mV above b: the switch's current enters vb3 at its + node
let ron03_ohm = 10m / i3
let ron06_ohm = 10m / i6
let ron09_ohm = 10m / i9
print ron03_ohm ron06_ohm ron09_ohm
* swap the pins for the flip-around's DC copy
alter @gdp[gain] = 0
alter @gdn[gain] = 0
alter @gfp[gain] = 1e-7
alter @gfn[gain] = 1e-7
alter @gsp[gain] = 1e-7
alter @gsn[gain] = 1e-7
alter @gbp[gain] = 1e-3
alter @gbn[gain] = 1e-3
* put the outputs at +0.3 V differential
alter @vstep[dc] = 0.3
op
let swing_plus_mv = (v(outp) - v(outn)) * 1000
let sump_plus_mv = (v(sump) - v(vcmi)) * 1000
let sumn_plus_mv = (v(sumn) - v(vcmi)) * 1000
let o1_plus_mv = (v(o1p) - v(o1n)) * 1000
print swing_plus_mv sump_plus_mv sumn_plus_mv o1_plus_mv
print v(outp) v(outn) v(o1p) v(o1n) v(xh.xcore.gate2p) v(xh.xcore.gate2n) v(xh.vbias2)
* check the swing and the summing nodes
set ok = 1
if abs(swing_plus_mv - 300) > 5
  echo "headroom: the outputs are more than 5 mV off +0.3 V differential"
  set ok = 0
end
if abs(sump_plus_mv) > 5 or abs(sumn_plus_mv) > 5
  echo "headroom: a summing node is more than 5 mV off vcmi at +0.3 V"
  set ok = 0
end
if $ok = 1
  show all : vds vdss > devices_plus.txt
end
* put the outputs at -0.3 V differential
alter @vstep[dc] = -0.3
op
let swing_minus_mv = (v(outp) - v(outn)) * 1000
let sump_minus_mv = (v(sump) - v(vcmi)) * 1000
let sumn_minus_mv = (v(sumn) - v(vcmi)) * 1000
let o1_minus_mv = (v(o1p) - v(o1n)) * 1000
print swing_minus_mv sump_minus_mv sumn_minus_mv o1_minus_mv
print v(outp) v(outn) v(o1p) v(o1n) v(xh.xcore.gate2p) v(xh.xcore.gate2n) v(xh.vbias2)
* check the swing and the summing nodes
set ok = 1
if abs(swing_minus_mv + 300) > 5
  echo "headroom: the outputs are more than 5 mV off -0.3 V differential"
  set ok = 0
end
if abs(sump_minus_mv) > 5 or abs(sumn_minus_mv) > 5
  echo "headroom: a summing node is more than 5 mV off vcmi at -0.3 V"
  set ok = 0
end
if $ok = 1
  show all : vds vdss > devices_minus.txt
end
* CPU time of this run, for the CI's table
rusage time
.endc
.end
