Trecho model levels: held output against sampled level and slope, stretched holds
* Written by model/levels.py (python3 -m model.levels); edit that script, not this deck.
* The whole circuit on transistors at the corner's supply, set up as in the function bench.
* 2 ordinary cycles at zero input, then 15 samples, each with clk high for 5 ns and low
* for 12 ns. Around each sampling edge the differential input is a straight line through
* the sample's level with its slope, from 2 ns before the edge to 1 ns after it; it jumps to
* the next line's start at mid-hold with 100 ps edges. Sample, level, slope:
*    0  -0.300 V  +0.000 V/ns
*    1  -0.300 V  -0.090 V/ns
*    2  -0.300 V  +0.090 V/ns
*    3  -0.225 V  +0.000 V/ns
*    4  -0.150 V  +0.000 V/ns
*    5  -0.075 V  +0.000 V/ns
*    6  +0.000 V  +0.000 V/ns
*    7  +0.000 V  -0.090 V/ns
*    8  +0.000 V  +0.090 V/ns
*    9  +0.075 V  +0.000 V/ns
*   10  +0.150 V  +0.000 V/ns
*   11  +0.225 V  +0.000 V/ns
*   12  +0.300 V  +0.000 V/ns
*   13  +0.300 V  -0.090 V/ns
*   14  +0.300 V  +0.090 V/ns
* Every hold starts from the reset, so each is also a step response of the hold loop. The model
* reads the value 4 ns into each hold and the settled value 0.5 ns before its end.
* Simulated time: 276 ns.
.include ../../spice/trecho.spice
.include ../lib/rig.spice
.include ../lib/clkdrv.spice

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
XDUT vdd 0 inp inn outp outn clk ibias vcm 0 trecho
XRIG outp outn vcm ibias vddl rig
.include ../lib/opstart.spice
Vck ck0 0 pwl(
+ 0n 0 0.05n {vdd} 4.95n {vdd} 5n 0 10n 0 10.05n {vdd} 14.95n {vdd} 15n 0 20n 0 20.05n {vdd}
+ 24.95n {vdd} 25n 0 37n 0 37.05n {vdd} 41.95n {vdd} 42n 0 54n 0 54.05n {vdd} 58.95n {vdd} 59n 0
+ 71n 0 71.05n {vdd} 75.95n {vdd} 76n 0 88n 0 88.05n {vdd} 92.95n {vdd} 93n 0 105n 0
+ 105.05n {vdd} 109.95n {vdd} 110n 0 122n 0 122.05n {vdd} 126.95n {vdd} 127n 0 139n 0
+ 139.05n {vdd} 143.95n {vdd} 144n 0 156n 0 156.05n {vdd} 160.95n {vdd} 161n 0 173n 0
+ 173.05n {vdd} 177.95n {vdd} 178n 0 190n 0 190.05n {vdd} 194.95n {vdd} 195n 0 207n 0
+ 207.05n {vdd} 211.95n {vdd} 212n 0 224n 0 224.05n {vdd} 228.95n {vdd} 229n 0 241n 0
+ 241.05n {vdd} 245.95n {vdd} 246n 0 258n 0 258.05n {vdd} 262.95n {vdd} 263n 0 275n 0
+ 275.05n {vdd})
XCK ck0 clk vddl 0 clkdrv
Vip sp 0 pwl(
+ 0n 0.6 17.5n 0.6 17.6n 0.45 23n 0.45 26n 0.45 31n 0.45 31.1n 0.54 40n 0.54 43n 0.405 48n 0.405
+ 48.1n 0.36 57n 0.36 60n 0.495 65n 0.495 65.1n 0.4875 74n 0.4875 77n 0.4875 82n 0.4875
+ 82.1n 0.525 91n 0.525 94n 0.525 99n 0.525 99.1n 0.5625 108n 0.5625 111n 0.5625 116n 0.5625
+ 116.1n 0.6 125n 0.6 128n 0.6 133n 0.6 133.1n 0.69 142n 0.69 145n 0.555 150n 0.555 150.1n 0.51
+ 159n 0.51 162n 0.645 167n 0.645 167.1n 0.6375 176n 0.6375 179n 0.6375 184n 0.6375 184.1n 0.675
+ 193n 0.675 196n 0.675 201n 0.675 201.1n 0.7125 210n 0.7125 213n 0.7125 218n 0.7125 218.1n 0.75
+ 227n 0.75 230n 0.75 235n 0.75 235.1n 0.84 244n 0.84 247n 0.705 252n 0.705 252.1n 0.66
+ 261n 0.66 264n 0.795 276n 0.795)
Vin sn 0 pwl(
+ 0n 0.6 17.5n 0.6 17.6n 0.75 23n 0.75 26n 0.75 31n 0.75 31.1n 0.66 40n 0.66 43n 0.795 48n 0.795
+ 48.1n 0.84 57n 0.84 60n 0.705 65n 0.705 65.1n 0.7125 74n 0.7125 77n 0.7125 82n 0.7125
+ 82.1n 0.675 91n 0.675 94n 0.675 99n 0.675 99.1n 0.6375 108n 0.6375 111n 0.6375 116n 0.6375
+ 116.1n 0.6 125n 0.6 128n 0.6 133n 0.6 133.1n 0.51 142n 0.51 145n 0.645 150n 0.645 150.1n 0.69
+ 159n 0.69 162n 0.555 167n 0.555 167.1n 0.5625 176n 0.5625 179n 0.5625 184n 0.5625 184.1n 0.525
+ 193n 0.525 196n 0.525 201n 0.525 201.1n 0.4875 210n 0.4875 213n 0.4875 218n 0.4875 218.1n 0.45
+ 227n 0.45 230n 0.45 235n 0.45 235.1n 0.36 244n 0.36 247n 0.495 252n 0.495 252.1n 0.54
+ 261n 0.54 264n 0.405 276n 0.405)
Rsp sp inp 50
Rsn sn inn 50

.control
save v(clk) v(inp) v(inn) v(outp) v(outn)
tran 100p 276n
let clk = v(clk)
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata tran.txt clk vid vod
* CPU time of this run, for the CI's table
rusage time
.endc
.end
