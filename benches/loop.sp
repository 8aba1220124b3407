Trecho loop: phase margins of the differential loop and both common-mode loops in hold, full load
* Trecho's cells wired as in hold (lib/hold.spice) with the flash load on each output.
* DC paths the hold circuit lacks (bench-only, noiseless): the summing nodes to vcmi and P2's
* boosted gates to vdd + 0.6 V, through 10 Mohm each.
* The operating point is printed; the bench prints no margin (and says why) if a summing node is
* more than 10 mV off vcmi or a first-stage device is out of saturation (Vds below Vdsat).
* Tian's injection at each break (a voltage source in series, a current source into the driven
* side), two runs a loop: the differential loop and the second stage's common-mode loop at the
* second stage's drains (antisymmetric and symmetric injection on the two sides), and the first
* stage's common-mode loop at the first stage's drains (symmetric). A common-mode break at a stage's
* output takes in every common-mode path around that node: the CMFB and the path through the
* feedback capacitors, the input pair's common mode and the tail's output conductance. The post forms the return ratio, checks its low-frequency sign
* (negative feedback) and prints the phase margins.
.include lib/hold.spice

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
XH vdd vddl yp yn outp outn x1p x1n o1p o1n sump sumn vcmi hold
RDP sump vcmi 10meg noisy=0
RDN sumn vcmi 10meg noisy=0
VPIN vpin 0 {vdd + 0.6}
RGP xh.xp2p.g vpin 10meg noisy=0
RGN xh.xp2n.g vpin 10meg noisy=0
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
print v(vcmi) v(sump) v(sumn) v(outp) v(outn) v(o1p) v(o1n) v(xh.vcm1) v(xh.vcmc1) v(xh.vcmc2)
set ok = 1
if abs(v(sump) - v(vcmi)) > 10m
  echo "loop: sump is more than 10 mV off vcmi"
  set ok = 0
end
if abs(v(sumn) - v(vcmi)) > 10m
  echo "loop: sumn is more than 10 mV off vcmi"
  set ok = 0
end
if abs(@n.xh.xa1.xmt1.nsg13_lv_pmos[vds]) < abs(@n.xh.xa1.xmt1.nsg13_lv_pmos[vdss])
  echo "loop: first-stage device xmt1 is out of saturation"
  set ok = 0
end
if abs(@n.xh.xa1.xmp1a00.nsg13_lv_pmos[vds]) < abs(@n.xh.xa1.xmp1a00.nsg13_lv_pmos[vdss])
  echo "loop: first-stage device xmp1a00 is out of saturation"
  set ok = 0
end
if abs(@n.xh.xa1.xmp1b00.nsg13_lv_pmos[vds]) < abs(@n.xh.xa1.xmp1b00.nsg13_lv_pmos[vdss])
  echo "loop: first-stage device xmp1b00 is out of saturation"
  set ok = 0
end
if abs(@n.xh.xa1.xmpc1.nsg13_lv_pmos[vds]) < abs(@n.xh.xa1.xmpc1.nsg13_lv_pmos[vdss])
  echo "loop: first-stage device xmpc1 is out of saturation"
  set ok = 0
end
if abs(@n.xh.xa1.xmpc2.nsg13_lv_pmos[vds]) < abs(@n.xh.xa1.xmpc2.nsg13_lv_pmos[vdss])
  echo "loop: first-stage device xmpc2 is out of saturation"
  set ok = 0
end
if abs(@n.xh.xa1.xmnc1.nsg13_lv_nmos[vds]) < abs(@n.xh.xa1.xmnc1.nsg13_lv_nmos[vdss])
  echo "loop: first-stage device xmnc1 is out of saturation"
  set ok = 0
end
if abs(@n.xh.xa1.xmnc2.nsg13_lv_nmos[vds]) < abs(@n.xh.xa1.xmnc2.nsg13_lv_nmos[vdss])
  echo "loop: first-stage device xmnc2 is out of saturation"
  set ok = 0
end
if abs(@n.xh.xa1.xmnl1.nsg13_lv_nmos[vds]) < abs(@n.xh.xa1.xmnl1.nsg13_lv_nmos[vdss])
  echo "loop: first-stage device xmnl1 is out of saturation"
  set ok = 0
end
if abs(@n.xh.xa1.xmnl2.nsg13_lv_nmos[vds]) < abs(@n.xh.xa1.xmnl2.nsg13_lv_nmos[vdss])
  echo "loop: first-stage device xmnl2 is out of saturation"
  set ok = 0
end
if abs(@n.xh.xa1.xmnl3.nsg13_lv_nmos[vds]) < abs(@n.xh.xa1.xmnl3.nsg13_lv_nmos[vdss])
  echo "loop: first-stage device xmnl3 is out of saturation"
  set ok = 0
end
if abs(@n.xh.xa1.xmnl4.nsg13_lv_nmos[vds]) < abs(@n.xh.xa1.xmnl4.nsg13_lv_nmos[vdss])
  echo "loop: first-stage device xmnl4 is out of saturation"
  set ok = 0
end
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
.endc
.end
