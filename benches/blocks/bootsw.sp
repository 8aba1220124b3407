trecho_bootsw block bench: on-resistance, turn-on and turn-off times, and device stress
* Sign-off supplies the models, the temperature and the parameter vdd; the default below is
* only for a run by hand. Figures printed (name = number):
*   ron_max_ohm, ron_min_ohm  largest and least Ron over a = 0.30..0.90 V in 50 mV steps, switch
*                             on, 3 ns into the second on phase (the bootstrap has settled)
*   t_on_ps, t_off_ps         phi at vdd/2 to the gate-to-channel voltage of the main device
*                             crossing the threshold of the replica, a = 0.9 V (the slowest level)
*   vmax_stress_v             largest voltage between any two terminals of any device of the
*                             cell in a clocked transient, over every pair except those between
*                             the boosted gate node g and vss (see vgmax_v)
*   vgmax_v                   largest V(g) - V(vss): gate to bulk of xmn, xmi, xmk2, junction to
*                             bulk of xmg1 and xmkick
*   inj_mv                    change of b (0.8 pF, a = 0.9 V) from 0.1 ns before phi falls to
*                             1 ns after: charge injection and clock feedthrough at turn-off
.param vdd=1.2
.include ../../spice/trecho_bootsw.spice

vdd vdd 0 {vdd}
* Clock: 100 MHz, 50 % duty, 50 ps edges; phi rises at 1.025, 11.025, 21.025 ns (vdd/2).
vphi  phi  0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
vphib phib 0 pulse({vdd} 0 1n 50p 50p 4.95n 10n)
vhalf half 0 {vdd/2}

* ---- Ron: one switch at each level, b held 10 mV below a; Ron = 10 mV / I(b) ----
va1  a1  0 0.30
vb1  b1  0 0.29
x1   a1  b1 g1 phi phib vdd 0 trecho_bootsw
va2  a2  0 0.35
vb2  b2  0 0.34
x2   a2  b2 g2 phi phib vdd 0 trecho_bootsw
va3  a3  0 0.40
vb3  b3  0 0.39
x3   a3  b3 g3 phi phib vdd 0 trecho_bootsw
va4  a4  0 0.45
vb4  b4  0 0.44
x4   a4  b4 g4 phi phib vdd 0 trecho_bootsw
va5  a5  0 0.50
vb5  b5  0 0.49
x5   a5  b5 g5 phi phib vdd 0 trecho_bootsw
va6  a6  0 0.55
vb6  b6  0 0.54
x6   a6  b6 g6 phi phib vdd 0 trecho_bootsw
va7  a7  0 0.60
vb7  b7  0 0.59
x7   a7  b7 g7 phi phib vdd 0 trecho_bootsw
va8  a8  0 0.65
vb8  b8  0 0.64
x8   a8  b8 g8 phi phib vdd 0 trecho_bootsw
va9  a9  0 0.70
vb9  b9  0 0.69
x9   a9  b9 g9 phi phib vdd 0 trecho_bootsw
va10 a10 0 0.75
vb10 b10 0 0.74
x10  a10 b10 g10 phi phib vdd 0 trecho_bootsw
va11 a11 0 0.80
vb11 b11 0 0.79
x11  a11 b11 g11 phi phib vdd 0 trecho_bootsw
va12 a12 0 0.85
vb12 b12 0 0.84
x12  a12 b12 g12 phi phib vdd 0 trecho_bootsw
va13 a13 0 0.90
vb13 b13 0 0.89
x13  a13 b13 g13 phi phib vdd 0 trecho_bootsw

* ---- Threshold replica at a source of 0.9 V: diode-connected 1u/0.13u fed 100 nA x W/L ----
vrs  rs  0 0.90
irep 0 rg 769n
xrep rg rg rs 0 sg13_lv_nmos w=1u l=0.13u

* ---- Stress: one switch on 0.8 pF, a ramping between 0.3 and 0.9 V (1 ns ramps, 0.6 V/ns, in
* the off phases), so that the switch turns on with b 0.6 V below a (11 ns) and 0.6 V above a
* (21 ns). a = 0.9 V from 8.5 to 17.5 ns.
vsa  sa  0 pulse(0.3 0.9 7.5n 1n 1n 9n 20n)
xs   sa  sb  gs phi phib vdd 0 trecho_bootsw
xcl  sb  0   cap_cmim w=23.1u l=23.1u

.tran 2p 28n

* Ron, 3.0 to 4.5 ns into the second on phase
.meas tran i1  avg i(vb1)  from=14n to=15.5n
.meas tran i2  avg i(vb2)  from=14n to=15.5n
.meas tran i3  avg i(vb3)  from=14n to=15.5n
.meas tran i4  avg i(vb4)  from=14n to=15.5n
.meas tran i5  avg i(vb5)  from=14n to=15.5n
.meas tran i6  avg i(vb6)  from=14n to=15.5n
.meas tran i7  avg i(vb7)  from=14n to=15.5n
.meas tran i8  avg i(vb8)  from=14n to=15.5n
.meas tran i9  avg i(vb9)  from=14n to=15.5n
.meas tran i10 avg i(vb10) from=14n to=15.5n
.meas tran i11 avg i(vb11) from=14n to=15.5n
.meas tran i12 avg i(vb12) from=14n to=15.5n
.meas tran i13 avg i(vb13) from=14n to=15.5n
* The current flows from a through the switch into the + node of vbN, so i(vbN) is positive.
.meas tran ron_030 param='0.01/i1'
.meas tran ron_035 param='0.01/i2'
.meas tran ron_040 param='0.01/i3'
.meas tran ron_045 param='0.01/i4'
.meas tran ron_050 param='0.01/i5'
.meas tran ron_055 param='0.01/i6'
.meas tran ron_060 param='0.01/i7'
.meas tran ron_065 param='0.01/i8'
.meas tran ron_070 param='0.01/i9'
.meas tran ron_075 param='0.01/i10'
.meas tran ron_080 param='0.01/i11'
.meas tran ron_085 param='0.01/i12'
.meas tran ron_090 param='0.01/i13'
.meas tran ron_max_ohm param='max(max(max(max(ron_030,ron_035),max(ron_040,ron_045)),max(max(ron_050,ron_055),max(ron_060,ron_065))),max(max(max(ron_070,ron_075),max(ron_080,ron_085)),ron_090))'
.meas tran ron_min_ohm param='min(min(min(min(ron_030,ron_035),min(ron_040,ron_045)),min(min(ron_050,ron_055),min(ron_060,ron_065))),min(min(min(ron_070,ron_075),min(ron_080,ron_085)),ron_090))'

* Turn-on and turn-off of the switch at 0.9 V, second cycle
.meas tran tphi_r when v(phi)=v(half) rise=2
.meas tran tphi_f when v(phi)=v(half) fall=2
.meas tran tg_on  when v(g13)=v(rg) rise=2
.meas tran tg_off when v(g13)=v(rg) fall=2
.meas tran t_on_ps  param='(tg_on-tphi_r)*1e12'
.meas tran t_off_ps param='(tg_off-tphi_f)*1e12'

* Stress of switch xs: every pair of terminals of every device (d g s b), as node pairs,
* largest over the whole run. v(gs) - v(vss) is left to vgmax_v.
* xmn (a g b vss)
.meas tran s_a_g   max par('abs(v(sa)-v(gs))')
.meas tran s_a_b   max par('abs(v(sa)-v(sb))')
.meas tran s_g_b   max par('abs(v(gs)-v(sb))')
.meas tran s_a     max par('abs(v(sa))')
.meas tran s_b     max par('abs(v(sb))')
.meas tran st_mn   param='max(max(max(s_a_g,s_a_b),max(s_g_b,s_a)),s_b)'
* xmi (bp g a vss)
.meas tran s_bp_g  max par('abs(v(xs.bp)-v(gs))')
.meas tran s_bp_a  max par('abs(v(xs.bp)-v(sa))')
.meas tran s_bp    max par('abs(v(xs.bp))')
.meas tran st_mi   param='max(max(max(s_bp_g,s_bp_a),max(s_bp,s_a_g)),s_a)'
* xcb (t bp)
.meas tran s_t_bp  max par('abs(v(xs.t)-v(xs.bp))')
* xmb (bp phib vss vss)
.meas tran s_bp_pb max par('abs(v(xs.bp)-v(phib))')
.meas tran s_pb    max par('abs(v(phib))')
.meas tran st_mb   param='max(max(s_bp_pb,s_pb),s_bp)'
* xmc (t g vdd t)
.meas tran s_t_g   max par('abs(v(xs.t)-v(gs))')
.meas tran s_t_vdd max par('abs(v(xs.t)-v(vdd))')
.meas tran s_g_vdd max par('abs(v(gs)-v(vdd))')
.meas tran st_mc   param='max(max(s_t_g,s_t_vdd),s_g_vdd)'
* xmp (g z t t)
.meas tran s_g_z   max par('abs(v(gs)-v(xs.z))')
.meas tran s_z_t   max par('abs(v(xs.z)-v(xs.t))')
.meas tran st_mp   param='max(max(s_g_z,s_z_t),s_t_g)'
* xmg1 (g vdd n2 vss)
.meas tran s_g_n2  max par('abs(v(gs)-v(xs.n2))')
.meas tran s_vdd_n2 max par('abs(v(vdd)-v(xs.n2))')
.meas tran s_n2    max par('abs(v(xs.n2))')
.meas tran s_vdd   max par('abs(v(vdd))')
.meas tran st_mg1  param='max(max(max(s_g_vdd,s_g_n2),max(s_vdd_n2,s_n2)),s_vdd)'
* xmg2 (n2 phib vss vss)
.meas tran s_n2_pb max par('abs(v(xs.n2)-v(phib))')
.meas tran st_mg2  param='max(max(s_n2_pb,s_n2),s_pb)'
* xmz (z phi vdd vdd)
.meas tran s_z_phi max par('abs(v(xs.z)-v(phi))')
.meas tran s_z_vdd max par('abs(v(xs.z)-v(vdd))')
.meas tran s_phi_vdd max par('abs(v(phi)-v(vdd))')
.meas tran st_mz   param='max(max(s_z_phi,s_z_vdd),s_phi_vdd)'
* xmk1 (z phi bp vss)
.meas tran s_z_bp  max par('abs(v(xs.z)-v(xs.bp))')
.meas tran s_z     max par('abs(v(xs.z))')
.meas tran s_phi_bp max par('abs(v(phi)-v(xs.bp))')
.meas tran s_phi   max par('abs(v(phi))')
.meas tran st_mk1  param='max(max(max(s_z_phi,s_z_bp),max(s_z,s_phi_bp)),max(s_phi,s_bp))'
* xmk1p (z phib bp vdd)
.meas tran s_z_pb  max par('abs(v(xs.z)-v(phib))')
.meas tran s_pb_vdd max par('abs(v(phib)-v(vdd))')
.meas tran s_bp_vdd max par('abs(v(xs.bp)-v(vdd))')
.meas tran st_mk1p param='max(max(max(s_z_pb,s_z_bp),max(s_z_vdd,s_bp_pb)),max(s_pb_vdd,s_bp_vdd))'
* xmk2 (z g bp vss)
.meas tran st_mk2  param='max(max(max(s_g_z,s_z_bp),max(s_z,s_bp_g)),s_bp)'
* xmkick (vdd phi n2 vss)
.meas tran s_phi_n2 max par('abs(v(phi)-v(xs.n2))')
.meas tran st_mkk  param='max(max(max(s_phi_vdd,s_vdd_n2),max(s_phi_n2,s_vdd)),max(s_phi,s_n2))'
.meas tran vmax_stress_v param='max(max(max(max(st_mn,st_mi),max(s_t_bp,st_mb)),max(max(st_mc,st_mp),max(st_mg1,st_mg2))),max(max(max(st_mz,st_mk1),max(st_mk1p,st_mk2)),st_mkk))'
.meas tran vgmax_v max v(gs)
* Turn-off step on b: phi falls at 16.025 ns
.meas tran vb_on  find v(sb) at=15.925n
.meas tran vb_off find v(sb) at=17.025n
.meas tran inj_mv param='(vb_off-vb_on)*1e3'
.end
