* trecho_cmfb1: first-stage common-mode feedback
.subckt trecho_cmfb1 o1p o1n vcm1 vcmc1 vbtp vbcn vdd vss
XMT3A sa vbtp vdd vdd sg13_lv_pmos w=48u l=0.3u ng=12       ; 100 uA tail, 12 of the vbtp fingers
XMT3B sb vbtp vdd vdd sg13_lv_pmos w=48u l=0.3u ng=12
XM3A1 ndo o1p sa sa sg13_lv_pmos w=120u l=0.13u ng=24      ; 50 uA at 0.42 uA/um: weak inversion, low Vsg, so that the tail keeps its room at slow_cold
XM3A2 vcmc1 vcm1 sa sa sg13_lv_pmos w=120u l=0.13u ng=24
XM3B1 ndo o1n sb sb sg13_lv_pmos w=120u l=0.13u ng=24
XM3B2 vcmc1 vcm1 sb sb sg13_lv_pmos w=120u l=0.13u ng=24
* diode, cascoded by an NMOS cascode at vbcn so that it works at Vds = V_L as the loads do (at
* L = 0.5 um, 0.3 V more Vds is about 20 % more current)
XMC3 vcmc1 vbcn kd vss sg13_lv_nmos w=30u l=0.13u ng=6     ; cascode, six 5 um fingers: in triode at fast and hot, wide so that kd stays near the loads' Vds
XMD3 kd vcmc1 vss vss sg13_lv_nmos w=48u l=0.5u ng=12      ; 100 uA at balance, the loads' 2.1 uA/um
* dummy: the same, so that both devices of each pair see the same Vds
XMCO3 ndo vbcn ko vss sg13_lv_nmos w=30u l=0.13u ng=6
XMDO3 ko ndo vss vss sg13_lv_nmos w=48u l=0.5u ng=12
.ends trecho_cmfb1
