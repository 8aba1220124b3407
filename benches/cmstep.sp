Trecho cmstep: output common-mode step at the start of a hold, recovery 3 ns after it
* The whole circuit on transistors at the corner's supply, set up as in the offset bench, with
* both inputs at 0.6 V through 50 ohm. Two ordinary cycles, then three holds stretched to 20 ns:
* the first undisturbed, the second with the outputs' common mode stepped up as it begins, the
* third with it stepped down.
* The step: a bench source kick, stepped 1 V in 20 ps, into outp and into outn through equal
* 68 fF capacitors. Each output's charge-sharing capacitance is about 1.29 pF at typical (the flash
* load, the IP's own output capacitance), so the step is 68 fF / 1.36 pF x 1 V = 50 mV on both
* outputs together, 5 % of the load added; the post prints the height as seen (rise_step_mv,
* fall_step_mv).
* Figures (post): rise_err_mv and fall_err_mv, |(outp + outn)/2 - its value at the hold's end| 3 ns
* after the step; quiet_err_mv, the same reading in the undisturbed hold.
* Simulated time: 96 ns. Output step 50 ps.
.include ../spice/trecho.spice
.include lib/rig.spice
.include lib/clkdrv.spice

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
XDUT vdd 0 inp inn outp outn clk ibias vcm 0 trecho
XRIG outp outn vcm ibias vddl rig
.include lib/opstart.spice
* clk high 0-5, 10-15, 20-25, 45-50, 70-75 ns and from 95 ns; stretched holds 25-45, 50-70 and
* 75-95 ns (the last rising edge ends the third one, so that its end is known)
Vck ck0 0 pwl(0 0 0.05n {vdd} 4.95n {vdd} 5n 0 9.95n 0 10n {vdd} 14.95n {vdd} 15n 0 19.95n 0 20n {vdd}
+ 24.95n {vdd} 25n 0 44.95n 0 45n {vdd} 49.95n {vdd} 50n 0 69.95n 0 70n {vdd} 74.95n {vdd} 75n 0
+ 94.95n 0 95n {vdd} 96n {vdd})
XCK ck0 clk vddl 0 clkdrv
Vip sp 0 0.6
Vin sn 0 0.6
Rsp sp inp 50
Rsn sn inn 50

* Step the common mode up at 50.1 ns and down at 75.1 ns, as clk falls at the pin (bench-only)
Vkick kick 0 pwl(0 0 50.1n 0 50.12n 1 75.1n 1 75.12n 0 96n 0)
CKP kick outp 68f                   ; common-mode injection (ideal, bench-only)
CKN kick outn 68f                   ; common-mode injection (ideal, bench-only)

.control
save v(clk) v(inp) v(inn) v(outp) v(outn) v(kick)
tran 50p 96n
let clk = v(clk)
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
let outcm = (v(outp) + v(outn)) / 2
let kick = v(kick)
set wr_singlescale
set wr_vecnames
wrdata tran.txt clk vid vod outcm kick
* CPU time of this run, for the CI's table
rusage time
.endc
.end
