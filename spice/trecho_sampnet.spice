* trecho_sampnet: sampling capacitors and bottom-plate switches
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
