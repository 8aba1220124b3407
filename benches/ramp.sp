Trecho ramp: slow full-scale ramp over 128 holds, held values against their best-fit line
* The whole circuit on transistors at the corner's supply, set up as in the function bench.
* vid ramps from -0.3 V at the third sampling instant to +0.3 V at the 130th (0.6 V over 1270 ns),
* common mode 0.6 V, from 50 ohm a side. 2 settling holds, then 128 held values; the post fits
* held = a + b x sampled input and prints the largest residual.
* Simulated time: 1.30 us. Output step 100 ps: ngspice's error control sets the step; 5 ps forced a point every 5 ps and gave the same figures (design notes, CI time).
.include ../spice/trecho.spice
.include lib/rig.spice
.include lib/clkdrv.spice

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
XDUT vdd 0 inp inn outp outn clk ibias vcm 0 trecho
XRIG outp outn vcm ibias vddl rig
.include lib/opstart.spice
Vck ck0 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
XCK ck0 clk vddl 0 clkdrv
* the sampling instants are near 10 k + 5.1 ns; the ramp runs from 25.1 ns to 1295.1 ns
Vip sp 0 pwl(0 0.45 25.1n 0.45 1295.1n 0.75 1300n 0.75)
Vin sn 0 pwl(0 0.75 25.1n 0.75 1295.1n 0.45 1300n 0.45)
Rsp sp inp 50
Rsn sn inn 50

.control
save v(clk) v(inp) v(inn) v(outp) v(outn)
tran 100p 1300n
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
