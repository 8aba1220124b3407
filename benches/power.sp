Trecho power: average supply power of the IP while converting a full-scale tone
* The whole circuit on transistors at the corner's supply, set up as in the sfdr bench. The flash
* load, the clock driver and the bias source run from the bench supply vddl, so i(Vdd) is the IP's
* current alone; the 50 uA of ibias is added, since the IP takes it too.
* p_mw = vdd x (average IP supply current over cycles 3..10 + 50 uA), in mW.
* Simulated time: 100 ns. Output step 100 ps: ngspice's error control sets the step; 5 ps forced a point every 5 ps and gave the same figures (design notes, CI time).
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
save v(vdd) i(Vdd)
tran 100p 100n
meas tran idd_avg avg i(Vdd) from=20n to=100n
meas tran vdd_v avg v(vdd) from=20n to=100n
let p_mw = 1e3 * vdd_v * (-idd_avg + 50e-6)
print p_mw
* CPU time of this run, for the CI's table
rusage time
.endc
.end
