Trecho wake: the held output after pd falls with the clock running
* The whole circuit on transistors at the corner's supply, bias current in, clock running from
* t = 0, pd high from the start (the operating point is taken in power-down) and falling at 20 ns
* (100 ps edge). Constant differential input of +0.25 V (0.725 / 0.475 V).
* The post prints the 50th hold that begins after pd falls against the 51st (settled_err_mv), and
* against the input (err_mv).
* Simulated time: 530 ns. Output step 100 ps: ngspice's error control sets the step.
.include ../spice/trecho.spice
.include lib/rig.spice
.include lib/clkdrv.spice
.param fall=20n

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
XDUT vdd 0 inp inn outp outn clk ibias vcm pdpin trecho
XRIG outp outn vcm ibias vddl rig
VPD pdpin 0 pwl(0 {vdd} {fall} {vdd} {fall + 100p} 0)
Vck ck0 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
XCK ck0 clk vddl 0 clkdrv
Vip sp 0 0.725
Vin sn 0 0.475
Rsp sp inp 50
Rsn sn inn 50

.control
save v(clk) v(inp) v(inn) v(outp) v(outn)
tran 100p 530n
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
