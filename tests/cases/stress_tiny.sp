* stress reader case: an inverter and a cap_cmim two levels down
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.option seed=1
.subckt inner a b vdd vss
xmn a b vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xmp a b vdd vdd sg13_lv_pmos w=2u l=0.13u
xc a vss cap_cmim w=10u l=10u
r1 a mid 1k
c2 mid vss 10f
.ends inner
.subckt outer in out vdd vss
xinner out in vdd vss inner
.ends outer
vdd vdd 0 1.2
vin in 0 pulse(0 1.2 0.5n 50p 50p 0.5n 1n)
xdut in out vdd 0 outer
ctop out 0 5f
.control
tran 20p 2n
listing expand > listing.txt
write stress.raw
.endc
.end
