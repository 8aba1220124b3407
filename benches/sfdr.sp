Trecho sfdr: 0.6 Vpp differential coherent tone at 63/128 of the clock, 128 held samples
* The whole circuit on transistors at the corner's supply, set up as in the function bench.
* Tone: 49.21875 MHz (63/128 x 100 MHz), 0.15 V peak a side (0.6 Vpp differential) at 0.6 V common
* mode, from 50 ohm a side. 8 settling cycles, then 128 holds; the post takes the held values 4 ns
* after each clk falling edge and computes the spectrum with no window.
* Simulated time: 1.37 us. Output step 100 ps: ngspice's error control sets the step; 5 ps forced a point every 5 ps and gave the same figures (design notes, CI time).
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
Vip sp 0 sin(0.6 0.15 49.21875e6 0 0 30)
Vin sn 0 sin(0.6 -0.15 49.21875e6 0 0 30)
Rsp sp inp 50
Rsn sn inn 50

.control
save v(clk) v(inp) v(inn) v(outp) v(outn)
tran 100p 1370n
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
