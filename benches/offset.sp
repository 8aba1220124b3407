Trecho offset: inputs at common mode, held differential output (untrimmed, one mismatch sample)
* The whole circuit on transistors at the corner's supply, set up as in the function bench, with
* both inputs at 0.6 V through 50 ohm. 2 settling cycles and 2 held cycles; the post prints the
* mean held value of the last two holds. The row's samples = 30 draw the mismatch.
* Also the output common mode (outp + outn)/2 as outcm, for the post's out_cm_err_mv (its largest
* distance from 0.6 V at the read instants of the same holds).
* Simulated time: 40 ns. Output step 100 ps: ngspice's error control sets the step; 5 ps forced a point every 5 ps and gave the same figures (design notes, CI time).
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
Vip sp 0 0.6
Vin sn 0 0.6
Rsp sp inp 50
Rsn sn inn 50

.control
save v(clk) v(inp) v(inn) v(outp) v(outn)
tran 100p 40n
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
