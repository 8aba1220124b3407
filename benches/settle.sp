Trecho settle: full-scale steps, held output 4 ns after hold begins against the end of a 40 ns hold
* The whole circuit on transistors at the corner's supply, set up as in the function bench.
* Every hold starts from the reset (0 V differential), so the step each hold settles is the full
* sampled value. Clock: two ordinary cycles at -FS, then a +FS sample held for 40 ns, then a -FS
* sample held for 40 ns. The post compares each stretched hold at 4 ns with its own end (0.5 ns
* before the next rising clk): a normal hold is the same up to 5 ns, so this is the error at 4 ns.
* Input steps -0.3 V -> +0.3 V -> -0.3 V differential (full scale), 100 ps edges, at mid-hold.
* Also the output common mode (outp + outn)/2 as outcm, for the post's out_cm_drift_mv (its largest
* change from 4 ns into a stretched hold to the hold's end, read where the final value is).
* Simulated time: 111 ns. Output step 100 ps: ngspice's error control sets the step; 5 ps forced a point every 5 ps and gave the same figures (design notes, CI time).
.include ../spice/trecho.spice
.include lib/rig.spice
.include lib/clkdrv.spice

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
XDUT vdd 0 inp inn outp outn clk ibias vcm 0 trecho
XRIG outp outn vcm ibias vddl rig
.include lib/opstart.spice
* clk high 0-5, 10-15, 20-25, 65-70 ns and from 110 ns; stretched holds 25-65 and 70-110 ns (the
* last rising edge ends the second one, so that its end is known)
Vck ck0 0 pwl(0 0 0.05n {vdd} 4.95n {vdd} 5n 0 9.95n 0 10n {vdd} 14.95n {vdd} 15n 0 19.95n 0 20n {vdd}
+ 24.95n {vdd} 25n 0 64.95n 0 65n {vdd} 69.95n {vdd} 70n 0 110n 0 110.05n {vdd} 111n {vdd})
XCK ck0 clk vddl 0 clkdrv
Vip sp 0 pwl(0 0.45 17.5n 0.45 17.6n 0.75 45n 0.75 45.1n 0.45 111n 0.45)
Vin sn 0 pwl(0 0.75 17.5n 0.75 17.6n 0.45 45n 0.45 45.1n 0.75 111n 0.75)
Rsp sp inp 50
Rsn sn inn 50

.control
save v(clk) v(inp) v(inn) v(outp) v(outn)
tran 100p 111n
let clk = v(clk)
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
let outcm = (v(outp) + v(outn)) / 2
set wr_singlescale
set wr_vecnames
wrdata tran.txt clk vid vod outcm
* CPU time of this run, for the CI's table
rusage time
.endc
.end
