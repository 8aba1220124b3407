Trecho late bias: supply ramp with the clock running, the bias current 0.5 us after the ramp
* The IP's supply ramps from 0 to vdd in 0.1 us with the clock running and no bias current; the
* bias current steps in at 0.6 us (100 ps edge), 0.5 us after the ramp ends. Until then the IP
* must sleep (bias detector). Constant differential input of +0.25 V (0.725 / 0.475 V), so a
* circuit that never woke reads about 250 mV of error, not zero.
* The post prints |held - 0.25 V| at the 20th hold that begins after the bias arrives.
* The rig's own 50 uA source runs into a bench resistor here; this deck's own source feeds ibias.
* Simulated time: 800 ns. Output step 100 ps: ngspice's error control sets the step.
.include ../spice/trecho.spice
.include lib/rig.spice
.include lib/clkdrv.spice
.param arrive=600n

Vdd vdd 0 pwl(0 0 100n {vdd} 800n {vdd})
Vddl vddl 0 {vdd}
XDUT vdd 0 inp inn outp outn clk ibias vcm 0 trecho
XRIG outp outn vcm ibrig vddl rig
RIBRIG ibrig 0 1k
IIB vddl ibias pwl(0 0 {arrive} 0 {arrive + 100p} {ibias})
Vck ck0 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
XCK ck0 clk vddl 0 clkdrv
Vip sp 0 0.725
Vin sn 0 0.475
Rsp sp inp 50
Rsn sn inn 50

.control
save v(clk) v(inp) v(inn) v(outp) v(outn) i(Vdd)
tran 100p 800n
let clk = v(clk)
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata tran.txt clk vid vod
* the IP's supply current while it waits for the bias (last 100 ns before it arrives)
meas tran idd_avg avg i(Vdd) from=500n to=600n
let idd_waiting_ua = -idd_avg * 1e6
print idd_waiting_ua
* CPU time of this run, for the CI's table
rusage time
.endc
.end
