* trecho_wake: bias detector and power-down
.subckt trecho_wake ibias pd awake sleep vdd vss
* Power-down clamp: the user's bias current gets a path, and the pin sits near vss in power-down
XMCL ibias pd vss vss sg13_lv_nmos w=2u l=0.13u           ; 13 to 25 mV at 50 uA over the corners
* Detector, held on by default: a weak source lifts nok, and a copy of ibias pulls it down once
* the bias is there. Nothing here feeds back onto ibias, so the detector cannot hold the IP off.
XMDT nok ibias vss vss sg13_lv_nmos w=1u l=0.5u           ; a quarter of the reference diode's finger: 10.6 uA at 42.5 uA
XMPU nok vss vdd vdd sg13_lv_pmos w=0.5u l=4u             ; weak: the detector releases at 10.6 to 26.0 uA of ibias
* 50 fF on the weak node: when pd rises, the clamp turns XMDT off as na falls with awake, and na
* pulled nok to -0.31 V through XMP2's gate
XCNK nok vss cap_cmim w=5.8u l=5.8u
* awake = NOR(nok, pd), sleep = /awake. pd's PMOS at the supply side: with nok's there, na floated
* in power-down and nok's rise pushed it over vdd
XMN1 awake nok vss vss sg13_lv_nmos w=1u l=0.13u
XMN2 awake pd vss vss sg13_lv_nmos w=1u l=0.13u
XMP1 na pd vdd vdd sg13_lv_pmos w=2u l=0.13u
XMP2 awake nok na vdd sg13_lv_pmos w=2u l=0.13u
* sleep drives the pulls' gates and the clock generator's input gate
XMN3 sleep awake vss vss sg13_lv_nmos w=2u l=0.13u
XMP3 sleep awake vdd vdd sg13_lv_pmos w=4u l=0.13u
* 100 fF on each: clk's edges reach both through the input gate's channels, and lifted awake
* 72 mV over vdd at typical
XCAW awake vss cap_cmim w=8.2u l=8.2u
XCSL sleep vss cap_cmim w=8.2u l=8.2u
.ends trecho_wake
