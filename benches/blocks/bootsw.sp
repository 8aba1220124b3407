trecho_bootsw block bench
* Figures printed (name = number):
*   ron_max_ohm, ron_min_ohm  largest and least Ron over a = 0.30..0.90 V in 50 mV steps, switch
*                             on, 3 ns into the second on phase (the bootstrap has settled)
*   t_on_ps, t_off_ps         phi at vdd/2 to the gate-to-channel voltage of the main device
*                             crossing the threshold of the replica, a = 0.9 V (the slowest level)
*   vmax_stress_v             largest voltage across two terminals of any device of switch xs over
*                             the whole run (both phases, both edges): gate-drain, gate-source,
*                             drain-source, the capacitor's plates, and gate-bulk while the channel
*                             is not inverted (gate not above the lower of drain and source for an
*                             NMOS, not below the higher for a PMOS)
*   stress_margin_mv          vdd - vmax_stress_v, in mV; >= 0 passes
*   vjunction_max_v           largest drain or source to bulk voltage (junctions, not in the
*                             stress figure: g and t reach V(a) + V(cap) against vss by design)
*   vgmax_v                   largest V(g) - V(vss)
*   inj_mv                    change of b (0.8 pF, a = 0.9 V) from 0.1 ns before phi falls to
*                             1 ns after: charge injection and clock feedthrough at turn-off
* Sign-off supplies the models, the temperature and the parameter vdd; the default below is
* only for a run by hand.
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

* Stress of switch xs: every pair of terminals of every device, largest over the whole run.
* A misspelt node leaves a floating node that stops the run, so no pair can read zero.
* xmn (a g b vss)
.meas tran xmn_gate_drain max par('abs(v(gs)-v(sa))')
.meas tran xmn_gate_source max par('abs(v(gs)-v(sb))')
.meas tran xmn_drain_source max par('abs(v(sa)-v(sb))')
.meas tran xmn_gate_bulk max par('v(gs) > min(v(sa),v(sb)) ? 0 : abs(v(gs)-0)')
.meas tran xmn_drain_bulk max par('abs(v(sa)-0)')
.meas tran xmn_source_bulk max par('abs(v(sb)-0)')
.meas tran worst_xmn param='max(max(xmn_gate_drain,xmn_gate_source),max(xmn_drain_source,xmn_gate_bulk))'
* xmi (bp g a vss)
.meas tran xmi_gate_drain max par('abs(v(gs)-v(xs.bp))')
.meas tran xmi_gate_source max par('abs(v(gs)-v(sa))')
.meas tran xmi_drain_source max par('abs(v(xs.bp)-v(sa))')
.meas tran xmi_gate_bulk max par('v(gs) > min(v(xs.bp),v(sa)) ? 0 : abs(v(gs)-0)')
.meas tran xmi_drain_bulk max par('abs(v(xs.bp)-0)')
.meas tran xmi_source_bulk max par('abs(v(sa)-0)')
.meas tran worst_xmi param='max(max(xmi_gate_drain,xmi_gate_source),max(xmi_drain_source,xmi_gate_bulk))'
* xmb (bp phib vss vss)
.meas tran xmb_gate_drain max par('abs(v(phib)-v(xs.bp))')
.meas tran xmb_gate_source max par('abs(v(phib)-0)')
.meas tran xmb_drain_source max par('abs(v(xs.bp)-0)')
.meas tran xmb_drain_bulk max par('abs(v(xs.bp)-0)')
.meas tran worst_xmb param='max(max(xmb_gate_drain,xmb_gate_source),xmb_drain_source)'
* xmc (t g vdd t)
.meas tran xmc_gate_drain max par('abs(v(gs)-v(xs.t))')
.meas tran xmc_gate_source max par('abs(v(gs)-v(vdd))')
.meas tran xmc_drain_source max par('abs(v(xs.t)-v(vdd))')
.meas tran xmc_source_bulk max par('abs(v(vdd)-v(xs.t))')
.meas tran worst_xmc param='max(max(xmc_gate_drain,xmc_gate_source),xmc_drain_source)'
* xmp (g z t t)
.meas tran xmp_gate_drain max par('abs(v(xs.z)-v(gs))')
.meas tran xmp_gate_source max par('abs(v(xs.z)-v(xs.t))')
.meas tran xmp_drain_source max par('abs(v(gs)-v(xs.t))')
.meas tran xmp_drain_bulk max par('abs(v(gs)-v(xs.t))')
.meas tran worst_xmp param='max(max(xmp_gate_drain,xmp_gate_source),xmp_drain_source)'
* xmg1 (g t n2 vss)
.meas tran xmg1_gate_drain max par('abs(v(xs.t)-v(gs))')
.meas tran xmg1_gate_source max par('abs(v(xs.t)-v(xs.n2))')
.meas tran xmg1_drain_source max par('abs(v(gs)-v(xs.n2))')
.meas tran xmg1_gate_bulk max par('v(xs.t) > min(v(gs),v(xs.n2)) ? 0 : abs(v(xs.t)-0)')
.meas tran xmg1_drain_bulk max par('abs(v(gs)-0)')
.meas tran xmg1_source_bulk max par('abs(v(xs.n2)-0)')
.meas tran worst_xmg1 param='max(max(xmg1_gate_drain,xmg1_gate_source),max(xmg1_drain_source,xmg1_gate_bulk))'
* xmg3 (n2 vdd n3 vss)
.meas tran xmg3_gate_drain max par('abs(v(vdd)-v(xs.n2))')
.meas tran xmg3_gate_source max par('abs(v(vdd)-v(xs.n3))')
.meas tran xmg3_drain_source max par('abs(v(xs.n2)-v(xs.n3))')
.meas tran xmg3_gate_bulk max par('v(vdd) > min(v(xs.n2),v(xs.n3)) ? 0 : abs(v(vdd)-0)')
.meas tran xmg3_drain_bulk max par('abs(v(xs.n2)-0)')
.meas tran xmg3_source_bulk max par('abs(v(xs.n3)-0)')
.meas tran worst_xmg3 param='max(max(xmg3_gate_drain,xmg3_gate_source),max(xmg3_drain_source,xmg3_gate_bulk))'
* xmg2 (n3 phib vss vss)
.meas tran xmg2_gate_drain max par('abs(v(phib)-v(xs.n3))')
.meas tran xmg2_gate_source max par('abs(v(phib)-0)')
.meas tran xmg2_drain_source max par('abs(v(xs.n3)-0)')
.meas tran xmg2_drain_bulk max par('abs(v(xs.n3)-0)')
.meas tran worst_xmg2 param='max(max(xmg2_gate_drain,xmg2_gate_source),xmg2_drain_source)'
* xmkick (vdd phi n3 vss)
.meas tran xmkick_gate_drain max par('abs(v(phi)-v(vdd))')
.meas tran xmkick_gate_source max par('abs(v(phi)-v(xs.n3))')
.meas tran xmkick_drain_source max par('abs(v(vdd)-v(xs.n3))')
.meas tran xmkick_gate_bulk max par('v(phi) > min(v(vdd),v(xs.n3)) ? 0 : abs(v(phi)-0)')
.meas tran xmkick_drain_bulk max par('abs(v(vdd)-0)')
.meas tran xmkick_source_bulk max par('abs(v(xs.n3)-0)')
.meas tran worst_xmkick param='max(max(xmkick_gate_drain,xmkick_gate_source),max(xmkick_drain_source,xmkick_gate_bulk))'
* xmz (z phi vdd vdd)
.meas tran xmz_gate_drain max par('abs(v(phi)-v(xs.z))')
.meas tran xmz_gate_source max par('abs(v(phi)-v(vdd))')
.meas tran xmz_drain_source max par('abs(v(xs.z)-v(vdd))')
.meas tran xmz_drain_bulk max par('abs(v(xs.z)-v(vdd))')
.meas tran worst_xmz param='max(max(xmz_gate_drain,xmz_gate_source),xmz_drain_source)'
* xmk1 (z phi bp vss)
.meas tran xmk1_gate_drain max par('abs(v(phi)-v(xs.z))')
.meas tran xmk1_gate_source max par('abs(v(phi)-v(xs.bp))')
.meas tran xmk1_drain_source max par('abs(v(xs.z)-v(xs.bp))')
.meas tran xmk1_gate_bulk max par('v(phi) > min(v(xs.z),v(xs.bp)) ? 0 : abs(v(phi)-0)')
.meas tran xmk1_drain_bulk max par('abs(v(xs.z)-0)')
.meas tran xmk1_source_bulk max par('abs(v(xs.bp)-0)')
.meas tran worst_xmk1 param='max(max(xmk1_gate_drain,xmk1_gate_source),max(xmk1_drain_source,xmk1_gate_bulk))'
* xmk1p (z phib bp vdd)
.meas tran xmk1p_gate_drain max par('abs(v(phib)-v(xs.z))')
.meas tran xmk1p_gate_source max par('abs(v(phib)-v(xs.bp))')
.meas tran xmk1p_drain_source max par('abs(v(xs.z)-v(xs.bp))')
.meas tran xmk1p_gate_bulk max par('v(phib) < max(v(xs.z),v(xs.bp)) ? 0 : abs(v(phib)-v(vdd))')
.meas tran xmk1p_drain_bulk max par('abs(v(xs.z)-v(vdd))')
.meas tran xmk1p_source_bulk max par('abs(v(xs.bp)-v(vdd))')
.meas tran worst_xmk1p param='max(max(xmk1p_gate_drain,xmk1p_gate_source),max(xmk1p_drain_source,xmk1p_gate_bulk))'
* xmk2 (z g bp vss)
.meas tran xmk2_gate_drain max par('abs(v(gs)-v(xs.z))')
.meas tran xmk2_gate_source max par('abs(v(gs)-v(xs.bp))')
.meas tran xmk2_drain_source max par('abs(v(xs.z)-v(xs.bp))')
.meas tran xmk2_gate_bulk max par('v(gs) > min(v(xs.z),v(xs.bp)) ? 0 : abs(v(gs)-0)')
.meas tran xmk2_drain_bulk max par('abs(v(xs.z)-0)')
.meas tran xmk2_source_bulk max par('abs(v(xs.bp)-0)')
.meas tran worst_xmk2 param='max(max(xmk2_gate_drain,xmk2_gate_source),max(xmk2_drain_source,xmk2_gate_bulk))'
* xcb (t bp)
.meas tran xcb_plates max par('abs(v(xs.t)-v(xs.bp))')
.meas tran vmax_stress_v param='max(max(max(max(worst_xmn,worst_xmi),max(worst_xmb,worst_xmc)),max(max(worst_xmp,worst_xmg1),max(worst_xmg3,worst_xmg2))),max(max(max(worst_xmkick,worst_xmz),max(worst_xmk1,worst_xmk1p)),max(worst_xmk2,xcb_plates)))'
.meas tran vjunction_max_v param='max(max(max(max(max(xmn_drain_bulk,xmn_source_bulk),max(xmi_drain_bulk,xmi_source_bulk)),max(max(xmb_drain_bulk,xmc_source_bulk),max(xmp_drain_bulk,xmg1_drain_bulk))),max(max(max(xmg1_source_bulk,xmg3_drain_bulk),max(xmg3_source_bulk,xmg2_drain_bulk)),max(max(xmkick_drain_bulk,xmkick_source_bulk),max(xmz_drain_bulk,xmk1_drain_bulk)))),max(max(max(xmk1_source_bulk,xmk1p_drain_bulk),max(xmk1p_source_bulk,xmk2_drain_bulk)),xmk2_source_bulk))'
* Read the supply, for the margin. The worst pair is phi to bp of xmk1 at slow_cold, where bp falls
* 60 mV below vss while t charges g before xmi conducts (a = 0.3 V), and phib to bp of xmb after
* turn-off or z to g of xmp while a falls elsewhere.
.meas tran supply_v find v(vdd) at=1n
.meas tran stress_margin_mv param='(supply_v-vmax_stress_v)*1e3'
.meas tran vgmax_v max v(gs)
* Turn-off step on b: phi falls at 16.025 ns
.meas tran vb_on  find v(sb) at=15.925n
.meas tran vb_off find v(sb) at=17.025n
.meas tran inj_mv param='(vb_off-vb_on)*1e3'
.end
