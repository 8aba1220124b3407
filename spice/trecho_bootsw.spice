* trecho_bootsw: clock-bootstrapped NMOS switch
.subckt trecho_bootsw a b g phi phib vdd vss
* Main device. 32 um gives Ron of about 50 ohm at the slow corners for a at 0.9 V (the worst
* level: body effect); a wider one would add gate charge onto the 0.8 pF sampling capacitors.
xmn    a    g    b    vss sg13_lv_nmos w=32u l=0.13u ng=8
* Bootstrapped input device: ties the bottom plate bp to a, so that g = V(a) + V(cap). It is wide
* (20 um) so that a, not the floating capacitor, supplies g's charge at turn-on.
xmi    bp   g    a    vss sg13_lv_nmos w=20u l=0.13u ng=4
* Bootstrap capacitor, MIM, about 0.87 pF (24 x 24 um): about ten times the capacitance on g
* and t, so that the boost is about 0.85..0.9 vdd.
xcb    t    bp   cap_cmim w=24u l=24u
* Off phase: bottom plate to vss. 6 um holds bp at vss while g's pull-down still draws on the
* capacitor through xmp at turn-off; 3 um let bp fall about 30 mV below vss there.
xmb    bp   phib vss  vss sg13_lv_nmos w=6u l=0.13u
* Charge device: recharges t to vdd in the off phase. Its gate is g: vss in the off phase (on),
* boosted when phi is high (off). n-well on t.
xmc    t    g    vdd  t   sg13_lv_pmos w=3u l=0.13u
* Boosting PMOS: connects t to g once z falls to bp. n-well on t.
xmp    g    z    t    t   sg13_lv_pmos w=12u l=0.13u ng=2
* Gate pull-down, three in series. A device with its gate at vdd conducts only with its source
* below vdd - Vt, so as the top device it would see V(a) + V(cap) - vdd + Vt (1.4 V at
* slow_cold, a = 0.9 V). The top device xmg1 has its gate on t instead: t follows g while the
* switch is on and while g falls, and is back at about vdd in the off phase. Its source n2 sits
* a threshold below t in the on phase, so that xmg1 sees about Vt and xmg3 (gate vdd) takes
* the rest; in the off phase all three are on.
xmg1   g    t    n2   vss sg13_lv_nmos w=16u l=0.13u ng=2
* Keeper of the pull-down: with the bootstrap capacitor discharged (t low while g is high, as at a
* DC operating point) xmg1 stays off and xmc cannot recharge t; this weak device with its gate at
* vdd pulls g down in the off phase whatever t is, so the cell cannot lock off
xmg4   g    vdd  n2   vss sg13_lv_nmos w=0.5u l=0.13u
xmg3   n2   vdd  n3   vss sg13_lv_nmos w=16u l=0.13u ng=2
* Bottom of the pull-down: narrow, so that n3 falls slowly at turn-off and xmg3 cascodes.
xmg2   n3   phib vss  vss sg13_lv_nmos w=3u l=0.13u
* Kick at turn-on, through xmg3 and xmg1: charges g to about vdd - Vt while the capacitor starts
* to, which takes load off the floating capacitor and speeds turn-on. In the on phase it holds
* n3 at vdd - Vt.
xmkick vdd  phi  n3   vss sg13_lv_nmos w=16u l=0.13u ng=2
* z: held at vdd in the off phase (xmp off) by xmz; at turn-on pulled to bp by the transmission
* gate xmk1/xmk1p. The rising phi pushes the channel charge of xmz (still on) and the overlap of
* xmk1 into z, and the falling phib on the gate of xmk1p pulls it out: with xmk1p at 2 um z rose
* 10..30 mV above vdd while bp dipped below vss. At 7 um the two cancel, and xmk1p also takes z
* down earlier. Both are twice that, 3 and 14 um, because z carries about 30 fF of the drawn
* cell's wiring: at 1.5 and 7 um it took 230 ps to fall (P2 at ss, 1.08 V, 105 C, extracted). The
* keeper xmk2 (gate g, bootstrapped) then holds z at bp all through the on phase, so that xmp sees
* no more than V(cap). At turn-off xmz (1 um) overcomes the keeper early and turns
* xmp off, so that g's pull-down stops drawing t, and so bp, below vss.
xmz    z    phi  vdd  vdd sg13_lv_pmos w=1u l=0.13u
xmk1   z    phi  bp   vss sg13_lv_nmos w=3u l=0.13u
* xmk1's width times 7 / 1.5, the ratio that cancelled the phi edge in z at 1.5 and 7 um
xmk1p  z    phib bp   vdd sg13_lv_pmos w=14u l=0.13u ng=2
* 1 um: z follows bp when bp leaps to a at turn-on, which the wider xmk1p loads (t - z 1.09 V at
* slow_cold with xmk1p at 5 um and xmk2 at 0.5 um); wider slows turn-off
xmk2   z    g    bp   vss sg13_lv_nmos w=1u l=0.13u
.ends trecho_bootsw
