Trecho standby: the IP's supply current with the bias cut or in power-down, and the stress on the way in
* The whole circuit on transistors at the corner's supply, set up as in the function bench, with a
* constant differential input of +0.25 V (0.725 / 0.475 V). The operating point is taken in hold
* (lib/opstart.spice), the clock runs from t = 0, and at 17.5 ns, the middle of the second hold,
* one of two things happens:
*   cut = 1: the bias current steps from its value to zero in 100 ps (the bias source fails);
*   pd = 1: pd rises to vdd in 100 ps with the bias current still in (power-down).
* clock = 0: clk stops low at its fall at 15 ns, so the step comes mid-hold with the clock still;
* clock = 1: clk stops high at its rise at 10 ns (the step comes 7.5 ns into a stopped sampling phase);
* clock = 2: clk runs on.
* idd_ua: the IP's supply current averaged from 0.9 to 1.2 us, in uA (the bias current is not in
* it: in power-down it flows into the clamp from the bench supply). It still falls slowly there,
* as the last nodes leak to their rails: 0.65 uA at 1 us and 0.23 uA at 2 us at typical.
* The stress post reads every device of the kit (stress.raw, listing.txt): the largest voltage
* across two terminals of any device from 17 ns on, through the step and after it, and the same in
* operation before it (0 to 17 ns: two clock edges each way).
* The rig's own 50 uA source runs into a bench resistor here; this deck's own source feeds ibias.
* Simulated time: 1.2 us. Output step 1 ns, largest step 10 ns: ngspice's error control takes
* smaller ones through the step and at each clock edge.
.include ../spice/trecho.spice
.include lib/rig.spice
.include lib/clkdrv.spice
.param cut=0 pd=0 clock=2
.param step=17.5n
.param stop={clock == 0 ? 15.1n : (clock == 1 ? 10.1n : 1)}
.param level={clock == 1 ? vdd : 0}

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
XDUT vdd 0 inp inn outp outn clk ibias vcm pdpin trecho
XRIG outp outn vcm ibrig vddl rig
RIBRIG ibrig 0 1k
.include lib/opstart.spice
* bias current and pd, each stepped or not
IIB vddl ibias pwl(0 {ibias} {step} {ibias} {step + 100p} {ibias * (1 - cut)})
VPD pdpin 0 pwl(0 0 {step} 0 {step + 100p} {pd * vdd})
* clock: the bench's pulse until it stops at its level
VRUN run 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
BCK ck0 0 v = time < {stop} ? v(run) : {level}
XCK ck0 clk vddl 0 clkdrv
Vip sp 0 0.725
Vin sn 0 0.475
Rsp sp inp 50
Rsn sn inn 50

.control
listing expand > listing.txt
save allv i(Vdd)
tran 1n 1.2u 0 10n
* write the node voltages before any measure adds its own vectors
write stress.raw
meas tran idd_avg avg i(Vdd) from=0.9u to=1.2u
let idd_ua = -idd_avg * 1e6
print idd_ua
* CPU time of this run, for the CI's table
rusage time
.endc
.end
