* trecho_o1reset: first-stage reset switch
.subckt trecho_o1reset a b phi phib vdd vss
* Transmission gate across o1p and o1n while sampling. o1 sits at 0.38 to 0.80 V over the corners:
* the NMOS conducts at every corner (about 300 ohm at slow_cold), the PMOS at the fast ones. The
* first stage's offset, open loop while sampling, leaves gm1 Vos Ron across o1 when the hold
* starts, which the hold must settle away: at 1 kohm that showed as 0.6 mV more offset sigma. At
* turn-off the two channels' charges and the two clock edges' couplings largely cancel, where the
* bootstrapped switch put about 40 fC on each o1 and kicked the outputs' common mode 50 to 100 mV.
xmn a phi b vss sg13_lv_nmos w=24u l=0.13u ng=4
xmp a phib b vdd sg13_lv_pmos w=24u l=0.13u ng=4
.ends trecho_o1reset
