* rig: the bench-only surroundings of the Trecho IP, shared by the benches.
* - each output loaded by flash_load (the flash's preamplifier pairs, 1.2 pF at typical);
* - ibias: the parameter ibias (default 50 uA) into the IP's bias diode, from the bench supply vddl;
* - vcm: the 0.6 V reference through 500 ohm (the ladder midpoint's source resistance).
* Everything here runs from vddl, the bench's own supply at {vdd}, so the IP's supply carries the
* IP's current alone. Not part of the IP.
.include flash_load.spice
* Default bias current. A row's `at` or a corner's params set ibias again in the lines that signoff
* writes after the deck, and ngspice keeps the last definition of a parameter.
.param ibias=50u
.subckt rig outp outn vcm ibias vddl
XLP outp vddl 0 flash_load
XLN outn vddl 0 flash_load
Iib vddl ibias {ibias}             ; bench bias current (ideal, bench-only)
Vcmr vcmr 0 0.6                     ; reference midpoint (ideal, bench-only)
Rcm vcmr vcm 500
.ends rig
