* trecho_sampnet: Trecho's flip-around sampling capacitors and bottom-plate switches P1s.
* Cs: 8 unit cap_cmim of about 100 fF a side (8.1u x 8.1u), separate instances for a 4x4
* common-centroid array; top plate (PLUS) on the summing node, bottom plate on bp/bn (input side
* in sampling, output side in hold).
* P1s (gate p1e, opens first): one across switch between the summing nodes, which carries the
* differential tracking current and is sized for about 100 ohm at the worst corner, and one to vcmi
* a side, which only sets the common mode. Both ends sit at vcmi when p1e falls, so their charge is
* common mode and signal-independent.
.subckt trecho_sampnet bp bn sump sumn vcmi p1e vss
XCP0 sump bp cap_cmim w=8.1u l=8.1u
XCP1 sump bp cap_cmim w=8.1u l=8.1u
XCP2 sump bp cap_cmim w=8.1u l=8.1u
XCP3 sump bp cap_cmim w=8.1u l=8.1u
XCP4 sump bp cap_cmim w=8.1u l=8.1u
XCP5 sump bp cap_cmim w=8.1u l=8.1u
XCP6 sump bp cap_cmim w=8.1u l=8.1u
XCP7 sump bp cap_cmim w=8.1u l=8.1u
XCN0 sumn bn cap_cmim w=8.1u l=8.1u
XCN1 sumn bn cap_cmim w=8.1u l=8.1u
XCN2 sumn bn cap_cmim w=8.1u l=8.1u
XCN3 sumn bn cap_cmim w=8.1u l=8.1u
XCN4 sumn bn cap_cmim w=8.1u l=8.1u
XCN5 sumn bn cap_cmim w=8.1u l=8.1u
XCN6 sumn bn cap_cmim w=8.1u l=8.1u
XCN7 sumn bn cap_cmim w=8.1u l=8.1u
XS1X sump p1e sumn vss sg13_lv_nmos w=40u l=0.13u ng=8         ; across: about 100 ohm at 0.15 V overdrive
XS1P sump p1e vcmi vss sg13_lv_nmos w=10u l=0.13u ng=2         ; to vcmi: common mode only
XS1N sumn p1e vcmi vss sg13_lv_nmos w=10u l=0.13u ng=2
.ends trecho_sampnet
