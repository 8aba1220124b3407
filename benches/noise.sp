Trecho noise: input-referred noise estimate, .noise of the amplifier in hold plus the sampled kT/C
* An estimate, labelled as one: ngspice has no periodic noise analysis and its devices are silent
* in a transient, so the two parts are added in power:
*   vn_amp_uv: .noise of the differential output of Trecho's cells wired as in hold (lib/hold.spice,
*     flash load, the loop bench's noiseless 10 Mohm DC paths), integrated from 1 kHz to 20 GHz, and
*     referred to the input by the hold gain of 1 (flip-around: the held output is the sampled input);
*   vn_ktc_uv: the sampled thermal noise of the bottom-plate sampling network, 2 kT / (beta Cs)
*     differential, with Cs and Cp measured on the netlist at this corner:
*     Cs - one side's sampling capacitors, from the current into a grounded summing node of a
*          bench-only copy of trecho_sampnet driven at its bottom plate (1 MHz);
*     Cs + Cp - the whole differential capacitance of the summing nodes of a second hold circuit
*          whose outputs are held at AC ground (amplifier biased, its drains cut from the outputs),
*          from an AC current into them (1 MHz); beta = Cs / (Cs + Cp).
*   vn_in_uv = sqrt(vn_amp_uv^2 + vn_ktc_uv^2).
.include lib/hold.spice

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
* hold circuit for .noise, outputs joined to the drains
XH vdd vddl outp outn outp outn o1p o1n o1p o1n sump sumn vcmi hold
RDP sump vcmi 10meg noisy=0
RDN sumn vcmi 10meg noisy=0
VPIN vpin 0 {vdd + 0.6}
RGP xh.xcore.g2p vpin 10meg noisy=0
RGN xh.xcore.g2n vpin 10meg noisy=0
* .noise needs an input source; this one is a dummy on a node with no gain to the output
VDUM dum 0 dc 0 ac 0
RDUM dum 0 1k noisy=0

* second hold circuit for Cs + Cp: outputs at 0.6 V through sources, drains left to themselves
XK vdd vddl kyp kyn kop kon k1p k1n k1p k1n ksp ksn kcmi hold
RKP ksp kcmi 10meg noisy=0
RKN ksn kcmi 10meg noisy=0
RKGP xk.xcore.g2p vpin 10meg noisy=0
RKGN xk.xcore.g2n vpin 10meg noisy=0
VKOP kop 0 0.6
VKON kon 0 0.6
RKYP kyp 0 1meg noisy=0
RKYN kyn 0 1meg noisy=0
IKP 0 ksp dc 0 ac 0.5
IKN ksn 0 dc 0 ac 0.5

* copy of the sampling network for Cs: bottom plate driven, summing node grounded through a source
VCB cb 0 dc 0.6 ac 1
VCS cs 0 dc 0.3
XCS cb cbn cs csn csm 0 0 trecho_sampnet
VCBN cbn 0 0.6
VCSN csn 0 0.3
VCSM csm 0 0.3
* the corner's temperature as a node voltage, for kT (bench-only)
BT ktemp 0 v = temper
RT ktemp 0 1meg noisy=0

.control
op
let tk = 273.15 + v(ktemp)
print v(vcmi) v(sump) v(outp) v(o1p) v(ksp) v(kcmi) v(k1p)
noise v(outp,outn) vdum dec 20 1k 20g
setplot noise2
let vn_amp_uv = 1e6 * onoise_total
setplot
ac lin 1 1meg 1meg
let cs_ff = 1e15 * abs(imag(i(vcs))) / (2 * pi * 1e6)
let ctot_ff = 1e15 / (2 * pi * 1e6 * abs(imag(v(ksp) - v(ksn))))
let cp_ff = ctot_ff - cs_ff
let beta = cs_ff / ctot_ff
let kt = 1.380649e-23 * op1.tk
let vn_ktc_uv = 1e6 * sqrt(2 * kt / (beta * cs_ff * 1e-15))
let vn_amp_uv = noise2.vn_amp_uv
let vn_in_uv = sqrt(vn_amp_uv^2 + vn_ktc_uv^2)
print cs_ff cp_ff beta vn_ktc_uv vn_amp_uv vn_in_uv
* CPU time of this run, for the CI's table
rusage time
.endc
.end
