Trecho loop: phase margins in hold
* Core and bias in hold (lib/hold.spice), trecho_core's loop-break pins apart, the flash load on
* each output. Bench-only DC paths (noiseless, 10 Mohm): the summing nodes to vcmi and P2's boosted
* gates to vdd + 0.6 V. No margin is printed (and the log says why) if a summing node is more than
* 10 mV off vcmi, P2 is open, or the outputs or o1 are off their common mode; device saturation is
* the headroom bench's, on the schematic. M2's gates float in hold behind the level shift and reach
* vbias2 through lib/hold.spice's 10 Mohm: no margin is printed if a gate is more than 2 mV off
* vbias2, and the post (--m2) fails if M2 carries more than 15 % off its 1.5 mA design, from the
* operating point's table of device currents (m2.txt).
* Tian's injection at each break, two runs a loop: the differential and second-stage common-mode
* loops at the second stage's drains (yp/outp), the first-stage common-mode loop at the first
* stage's drains (x1p/o1p). The post forms the return ratio, checks its low-frequency sign and
* prints the margins.
.include lib/hold.spice

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
XH vdd vddl yp yn outp outn x1p x1n o1p o1n sump sumn vcmi hold
RDP sump vcmi 10meg noisy=0
RDN sumn vcmi 10meg noisy=0
VPIN vpin 0 {vdd + 0.6}
RGP xh.xcore.g2p vpin 10meg noisy=0
RGN xh.xcore.g2n vpin 10meg noisy=0
* probes at the second stage's outputs: V(xb) = V(xf) + a, current b into xf (xf = the drains)
VOP outp yp dc 0 ac 0
VON outn yn dc 0 ac 0
IOP 0 yp dc 0 ac 0
ION 0 yn dc 0 ac 0
* probes at the first stage's outputs
V1P o1p x1p dc 0 ac 0
V1N o1n x1n dc 0 ac 0
I1P 0 x1p dc 0 ac 0
I1N 0 x1n dc 0 ac 0

.control
op
print v(vcmi) v(sump) v(sumn) v(outp) v(outn) v(o1p) v(o1n) v(xh.vcm1) v(xh.xcore.vcmc1) v(xh.xcore.vcmc2)
print v(xh.xcore.g2p) v(xh.xcore.g2n) v(xh.xcore.bp) v(xh.xcore.bn)
set ok = 1
if abs(v(sump) - v(vcmi)) > 10m
  echo "loop: sump is more than 10 mV off vcmi"
  set ok = 0
end
if abs(v(sumn) - v(vcmi)) > 10m
  echo "loop: sumn is more than 10 mV off vcmi"
  set ok = 0
end
* P2 on: its boosted gate above the output, and the flipped plate at the output
if v(xh.xcore.g2p) - v(outp) < 0.4
  echo "loop: P2's gate g2p is not boosted above outp"
  set ok = 0
end
if v(xh.xcore.g2n) - v(outn) < 0.4
  echo "loop: P2's gate g2n is not boosted above outn"
  set ok = 0
end
if abs(v(xh.xcore.bp) - v(outp)) > 1m
  echo "loop: the plate bp is not at outp (P2 open)"
  set ok = 0
end
if abs(v(xh.xcore.bn) - v(outn)) > 1m
  echo "loop: the plate bn is not at outn (P2 open)"
  set ok = 0
end
* outputs at their common mode, first-stage outputs at vcm1
if abs((v(outp) + v(outn)) / 2 - 0.6) > 50m
  echo "loop: the outputs' common mode is more than 50 mV off 0.6 V"
  set ok = 0
end
if abs(v(outp) - v(outn)) > 10m
  echo "loop: the outputs are more than 10 mV apart"
  set ok = 0
end
if abs((v(o1p) + v(o1n)) / 2 - v(xh.vcm1)) > 50m
  echo "loop: o1's common mode is more than 50 mV off vcm1"
  set ok = 0
end
* M2's gates at vbias2, and M2's current at its design
let gate2p_offset_mv = (v(xh.xcore.gate2p) - v(xh.vbias2)) * 1000
let gate2n_offset_mv = (v(xh.xcore.gate2n) - v(xh.vbias2)) * 1000
print gate2p_offset_mv gate2n_offset_mv
if abs(gate2p_offset_mv) > 2 or abs(gate2n_offset_mv) > 2
  echo "loop: an M2 gate is more than 2 mV off vbias2"
  set ok = 0
end
* device currents for the post's check of M2
set width=400
show all : ids > m2.txt
set wr_singlescale
set wr_vecnames
* Six AC runs: (differential, second-stage common mode, first-stage common mode) x (voltage, current).
* Differential: antisymmetric injection at the outputs; common mode: the same on both sides.
alter @vop[acmag] = 1
alter @von[acmag] = 1
alter @von[acphase] = 180
ac dec 20 200k 20g
alter @vop[acmag] = 0
alter @von[acmag] = 0
alter @iop[acmag] = 1
alter @ion[acmag] = 1
alter @ion[acphase] = 180
ac dec 20 200k 20g
alter @iop[acmag] = 0
alter @ion[acmag] = 0
alter @von[acphase] = 0
alter @ion[acphase] = 0
alter @vop[acmag] = 1
alter @von[acmag] = 1
ac dec 20 200k 20g
alter @vop[acmag] = 0
alter @von[acmag] = 0
alter @iop[acmag] = 1
alter @ion[acmag] = 1
ac dec 20 200k 20g
alter @iop[acmag] = 0
alter @ion[acmag] = 0
alter @v1p[acmag] = 1
alter @v1n[acmag] = 1
ac dec 20 200k 20g
alter @v1p[acmag] = 0
alter @v1n[acmag] = 0
alter @i1p[acmag] = 1
alter @i1n[acmag] = 1
ac dec 20 200k 20g
* Half-circuit phasors: differential (p - n)/2, common mode (p + n)/2; run 1 in the first plot of
* each pair, run 2 in the second.
setplot ac2
let vf1_re = real((ac1.v(yp) - ac1.v(yn)) / 2)
let vf1_im = imag((ac1.v(yp) - ac1.v(yn)) / 2)
let vb1_re = real((ac1.v(outp) - ac1.v(outn)) / 2)
let vb1_im = imag((ac1.v(outp) - ac1.v(outn)) / 2)
let i1_re = real((ac1.i(vop) - ac1.i(von)) / 2)
let i1_im = imag((ac1.i(vop) - ac1.i(von)) / 2)
let vf2_re = real((v(yp) - v(yn)) / 2)
let vf2_im = imag((v(yp) - v(yn)) / 2)
let vb2_re = real((v(outp) - v(outn)) / 2)
let vb2_im = imag((v(outp) - v(outn)) / 2)
let i2_re = real((i(vop) - i(von)) / 2)
let i2_im = imag((i(vop) - i(von)) / 2)
* Level shift: M2's gate over o1, differential, at the lowest frequency (the battery's DC pass)
let shift_ratio = abs((ac1.v(xh.xcore.gate2p) - ac1.v(xh.xcore.gate2n)) / (ac1.v(o1p) - ac1.v(o1n)))
let shift_ratio_dm = shift_ratio[0]
print shift_ratio_dm
if shift_ratio_dm < 0.85
  echo "loop: the level shift passes less than 85 % of o1's differential signal"
  set ok = 0
end
if $ok = 1
  wrdata loop_dm.txt vf1_re vf1_im vb1_re vb1_im i1_re i1_im vf2_re vf2_im vb2_re vb2_im i2_re i2_im
end
setplot ac4
let vf1_re = real((ac3.v(yp) + ac3.v(yn)) / 2)
let vf1_im = imag((ac3.v(yp) + ac3.v(yn)) / 2)
let vb1_re = real((ac3.v(outp) + ac3.v(outn)) / 2)
let vb1_im = imag((ac3.v(outp) + ac3.v(outn)) / 2)
let i1_re = real((ac3.i(vop) + ac3.i(von)) / 2)
let i1_im = imag((ac3.i(vop) + ac3.i(von)) / 2)
let vf2_re = real((v(yp) + v(yn)) / 2)
let vf2_im = imag((v(yp) + v(yn)) / 2)
let vb2_re = real((v(outp) + v(outn)) / 2)
let vb2_im = imag((v(outp) + v(outn)) / 2)
let i2_re = real((i(vop) + i(von)) / 2)
let i2_im = imag((i(vop) + i(von)) / 2)
if $ok = 1
  wrdata loop_cm2.txt vf1_re vf1_im vb1_re vb1_im i1_re i1_im vf2_re vf2_im vb2_re vb2_im i2_re i2_im
end
setplot ac6
let vf1_re = real((ac5.v(x1p) + ac5.v(x1n)) / 2)
let vf1_im = imag((ac5.v(x1p) + ac5.v(x1n)) / 2)
let vb1_re = real((ac5.v(o1p) + ac5.v(o1n)) / 2)
let vb1_im = imag((ac5.v(o1p) + ac5.v(o1n)) / 2)
let i1_re = real((ac5.i(v1p) + ac5.i(v1n)) / 2)
let i1_im = imag((ac5.i(v1p) + ac5.i(v1n)) / 2)
let vf2_re = real((v(x1p) + v(x1n)) / 2)
let vf2_im = imag((v(x1p) + v(x1n)) / 2)
let vb2_re = real((v(o1p) + v(o1n)) / 2)
let vb2_im = imag((v(o1p) + v(o1n)) / 2)
let i2_re = real((i(v1p) + i(v1n)) / 2)
let i2_im = imag((i(v1p) + i(v1n)) / 2)
if $ok = 1
  wrdata loop_cm1.txt vf1_re vf1_im vb1_re vb1_im i1_re i1_im vf2_re vf2_im vb2_re vb2_im i2_re i2_im
end
* CPU time of this run, for the CI's table
rusage time
.endc
.end
