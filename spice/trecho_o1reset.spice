* trecho_o1reset: first-stage reset switch
.subckt trecho_o1reset a b phi vss
* Plain NMOS across o1p and o1n while sampling. o1 sits at 0.38 to 0.80 V over the corners, so a
* gate at vdd still conducts (about 1 kohm at slow_cold): that is enough to hold the first stage's
* output difference down (its own output resistance is hundreds of kohm), and the small channel
* puts a few fC on o1 at turn-off, where the bootstrapped switch put about 40 fC a side and kicked
* the outputs' common mode 50 to 100 mV at every hold.
xmn a phi b vss sg13_lv_nmos w=4u l=0.13u
.ends trecho_o1reset
