Trecho startup: supply ramp with the clock running, held output at the 20th hold after the ramp
* The IP's supply ramps from 0 to vdd in 0.2 us; the bench supply vddl (clock driver, flash load,
* bias current) is up from the start, and the clock runs throughout. A constant differential input
* of +0.25 V (0.725 / 0.475 V) is applied all along, so a circuit that never started (outputs
* shorted by the reset every cycle, or a dead bias) reads about 250 mV of error, not zero.
* The post prints |held - 0.25 V| at the 20th hold that begins after the ramp ends.
* Simulated time: 420 ns. Output step 100 ps: ngspice's error control sets the step; 5 ps forced a point every 5 ps and gave the same figures (design notes, CI time).
.include ../spice/trecho.spice
.include lib/rig.spice
.include lib/clkdrv.spice

Vdd vdd 0 pwl(0 0 200n {vdd} 420n {vdd})
Vddl vddl 0 {vdd}
XDUT vdd 0 inp inn outp outn clk ibias vcm 0 trecho
XRIG outp outn vcm ibias vddl rig
Vck ck0 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
XCK ck0 clk vddl 0 clkdrv
Vip sp 0 0.725
Vin sn 0 0.475
Rsp sp inp 50
Rsn sn inn 50

.control
save v(clk) v(inp) v(inn) v(outp) v(outn)
tran 100p 420n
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
