* trecho_bootsw: clock-bootstrapped NMOS switch between a and b.
* a is the driven side (the input for P1c, the amplifier output for P2 and the resets); b is the
* side that the switch connects to it. phi high: the gate g sits at V(a) plus the stored charge of
* the bootstrap capacitor (about 0.9 vdd), so the on-resistance hardly depends on the signal.
* phi low: g is at vss and the capacitor recharges to vdd between vdd and vss.
* phib is the complement of phi from the clock generator.
*
* Nodes: t  top plate of the bootstrap capacitor (vdd in the off phase, V(a) + vdd when boosted)
*        bp bottom plate (vss in the off phase, V(a) when boosted)
*        g  gate of the main device and of the bootstrapped devices
*        z  gate of the boosting PMOS (vdd in the off phase, V(bp) when boosted)
*        n2 node between the two gate pull-down devices
* Stress: in either phase no pair of terminals of any device sees more than vdd, except the
* gate to bulk of the three NMOS whose gate is boosted (xmn, xmi, xmk2): their bulk is vss, and
* while g is high their channel is inverted, so the gate oxide sees V(g) - V(channel), about
* 0.9 vdd. The boosted PMOS (xmp, xmc) have their n-well on t, the highest node of the cell.
.subckt trecho_bootsw a b phi phib vdd vss
* Main device. 32 um keeps Ron under 45 ohm over a in 0.3..0.9 V at the slow corners (boost
* about 0.9 vdd); a wider one would add gate charge on the 0.8 pF sampling capacitors.
xmn   a   g    b   vss sg13_lv_nmos w=32u l=0.13u ng=8
* Bootstrapped input device: connects the bottom plate to a, so that g = V(a) + V(cap).
* 10 um lets bp reach V(a) quickly at turn-on (turn-on time is set by bp's rise).
xmi   bp  g    a   vss sg13_lv_nmos w=10u l=0.13u ng=2
* Bootstrap capacitor, MIM, about 0.87 pF: ten times the capacitance of g and t together, so
* that the boost is about 0.9 vdd after charge sharing.
xcb   t   bp   cap_cmim w=24u l=24u
* Off phase: bottom plate to vss.
xmb   bp  phib vss vss sg13_lv_nmos w=3u l=0.13u ng=1
* Charge device: recharges t to vdd in the off phase. Its gate is g (0 in the off phase, boosted
* when on, so it is off then), its n-well is t.
xmc   t   g    vdd t   sg13_lv_pmos w=3u l=0.13u ng=1
* Boosting PMOS: connects t to g when z falls to bp; n-well on t. 12 um charges g in about 30 ps.
xmp   g   z    t   t   sg13_lv_pmos w=12u l=0.13u ng=2
* Gate pull-down in the off phase. xmg1 (gate at vdd) keeps the boosted g off xmg2's drain.
xmg1  g   vdd  n2  vss sg13_lv_nmos w=6u l=0.13u ng=1
xmg2  n2  phib vss vss sg13_lv_nmos w=6u l=0.13u ng=1
* z: to vdd in the off phase (xmp off); at turn-on xmk1 pulls it to bp (still at vss, so xmp
* turns on); the keeper xmk2 (gate g, bootstrapped) then holds it at bp all through the on phase,
* so that xmp sees no more than vdd.
xmz   z   phi  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmk1  z   phi  bp  vss sg13_lv_nmos w=3u l=0.13u ng=1
xmk2  z   g    bp  vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends trecho_bootsw
