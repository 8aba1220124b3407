Trecho headroom: Vds - Vdsat of every amplifier, CMFB and bias device in hold, and the switches' Ron
* Trecho's cells wired as in hold (lib/hold.spice), outputs joined to the drains, with the DC paths
* of the loop bench (bench-only, noiseless, 10 Mohm). At the operating point ngspice's show table
* goes to devices.txt; the post prints the least Vds - Vdsat over the first and second stage, both
* CMFB loops and the bias generator (min_margin_mv) and names the device on stderr.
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
RDP sump vcmi 10meg noisy=0
RDN sumn vcmi 10meg noisy=0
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
* CPU time of this run, for the CI's table
rusage time
.endc
.end
