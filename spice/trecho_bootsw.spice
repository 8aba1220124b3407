* trecho_bootsw: clock-bootstrapped NMOS switch between a and b.
* a is the driven side (the input for P1c, the amplifier output for P2 and the resets); b is the
* side that the switch connects to it. phi high: the gate g sits at V(a) plus the charge stored on
* the bootstrap capacitor (about 0.85..0.9 vdd after charge sharing), so Ron hardly depends on
* the signal. phi low: g is at vss and the capacitor recharges to vdd. phib is the complement of
* phi from the clock generator (either may lead the other by a gate delay).
*
* Nodes: t  top plate of the bootstrap capacitor (vdd off, V(a) + V(cap) on)
*        bp bottom plate (vss off, V(a) on)
*        g  gate of the main device and of the bootstrapped devices
*        z  gate of the boosting PMOS (vdd off, V(bp) on)
*        n2 between the two gate pull-down devices
* Stress, the aim: gates, drains and sources within vdd of each other in both phases. The node g
* reaches V(a) + 0.9 vdd; it meets vss (the bulk) at xmn, xmi, xmk2 (gate to bulk: their channel
* is inverted then, so the oxide sees V(g) - V(channel)) and at xmg1 (junction to bulk). The PMOS on t (xmp, xmc) have their n-well on t, the highest node of the cell.
* Not met yet at turn-off: while g falls, xmg1 sees up to 1.38 V for a few tens of ps at typical
* (benches/blocks/bootsw.sp prints the worst as vmax_stress_v); see the design notes.
.subckt trecho_bootsw a b g phi phib vdd vss
* Main device. 32 um gives Ron of about 50 ohm at the slow corners for a at 0.9 V (the worst
* level: body effect); a wider one would add gate charge onto the 0.8 pF sampling capacitors.
xmn    a    g    b    vss sg13_lv_nmos w=32u l=0.13u ng=8
* Bootstrapped input device: ties the bottom plate to a, so that g = V(a) + V(cap). It is wide
* (20 um) so that a, not the floating capacitor, supplies g's charge at turn-on: a narrower one
* lets bp dip below vss and the devices on bp see more than vdd.
xmi    bp   g    a    vss sg13_lv_nmos w=20u l=0.13u ng=4
* Bootstrap capacitor, MIM, about 0.87 pF (24 x 24 um): about ten times the capacitance on g
* and t, so that the boost is about 0.85..0.9 vdd.
xcb    t    bp   cap_cmim w=24u l=24u
* Off phase: bottom plate to vss.
xmb    bp   phib vss  vss sg13_lv_nmos w=3u l=0.13u
* Charge device: recharges t to vdd in the off phase (about 4.5 ns there). Its gate is g: vss
* in the off phase (on), boosted when phi is high (off). n-well on t.
xmc    t    g    vdd  t   sg13_lv_pmos w=3u l=0.13u
* Boosting PMOS: connects t to g once z falls to bp. n-well on t.
xmp    g    z    t    t   sg13_lv_pmos w=12u l=0.13u ng=2
* Gate pull-down in the off phase. xmg1 (gate at vdd) keeps the boosted g off xmg2's drain.
* xmg2 is narrow (3 um against 16 um) so that n2 falls slowly at turn-off and xmg1 sees less
* while g falls; a wider xmg2 turns off faster but puts more across xmg1.
xmg1   g    vdd  n2   vss sg13_lv_nmos w=16u l=0.13u ng=2
xmg2   n2   phib vss  vss sg13_lv_nmos w=3u l=0.13u
* Kick at turn-on, through xmg1: charges g from vdd up to vdd - Vt while the capacitor starts
* to, which takes load off the floating capacitor (without it bp dips 0.3 V below vss) and
* speeds turn-on. In the on phase it holds n2 at vdd - Vt, so that xmg1 sees
* V(g) - vdd + Vt rather than V(g).
xmkick vdd  phi  n2   vss sg13_lv_nmos w=16u l=0.13u ng=2
* z: held at vdd in the off phase (xmp off) by the small xmz; at turn-on pulled to bp (still near
* vss, so xmp turns on hard) by the transmission gate xmk1/xmk1p, whose opposite clock edges
* cancel each other's coupling into z. It is small, so that the kick has charged g part of the
* way before xmp draws on the capacitor. The keeper xmk2 (gate g, bootstrapped) then holds z at
* bp all through the on phase, so that xmp sees no more than V(cap).
xmz    z    phi  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u
xmk1   z    phi  bp   vss sg13_lv_nmos w=1.5u l=0.13u
xmk1p  z    phib bp   vdd sg13_lv_pmos w=2u l=0.13u
xmk2   z    g    bp   vss sg13_lv_nmos w=1u l=0.13u
.ends trecho_bootsw
