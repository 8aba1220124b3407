# Trecho design review record

The project's own table of the faults found in the plan: where each is answered in the circuit
or the benches, the test or run that shows it, and what that run gave. Runs are
`signoff sim signoff/trecho.toml BENCH --corner CORNER` or `signoff run signoff/trecho.toml` on
the schematic (2026-12-25); a finding whose test has not been run says so.

## First review (findings R1-R13 of the plan's design review)

| # | finding | answered in | test or run | result |
|---|---|---|---|---|
| R1 | flip-around feedback sign | wiring of trecho_ota1 (sp drains into o1n, o1n drives outn) and trecho_core (Cs of the inp side to outp) | function row (signed error); the loop post fails on a positive low-frequency return ratio (`measure/loop.py`, tested in tests/test_loop.py) | function at typical 0.75 mV (signed); the loop bench prints margins at all four corners, so each return ratio had the sign of negative feedback |
| R2 | plain switches dead near 0.6 V at slow_cold | P2, the output reset and the o1 reset are trecho_bootsw; only P1s is plain, at vcmi | headroom bench: Ron of trecho_bootsw at 0.3, 0.6, 0.9 V and P1s's differential Ron, every corner | bootsw 19..47 ohm over 0.3..0.9 V and the four corners; P1s 46..62 ohm (own row p1s_ron, at most 100) |
| R3 | headroom of pairs and stack at slow_cold | PMOS-input telescopic, PMOS common-source second stage, cmfb2 behind an R-C attenuator, cmfb1 in weak inversion; bias from replicas (trecho_bias) | headroom bench, least Vds - Vdsat over every amplifier, CMFB and bias device (own row headroom, at least 50 mV) | every first-stage device saturated at all corners; the row is unmet (-18 mV at slow_hot, +32 mV at slow_cold) and pending: see the design notes. The output common mode traced through a full-scale hold at slow_cold has not been run |
| R4 | hold benches without a DC operating point | benches/lib/hold.spice with bench-only 10 Mohm noiseless resistors to vcmi and on P2's boosted gates | loop and noise benches print the operating point and refuse to print margins if a summing node is more than 10 mV off vcmi or a first-stage device is out of saturation | loop prints margins at all four corners after the headroom changes; it refused at slow_cold and slow_hot before them |
| R5 | stage 1 open-loop during sampling | o1 reset switch (trecho_bootsw across o1p-o1n on p1) in trecho_core | settle run with the worst sample of the offset run | not run yet |
| R6 | beta of 0.8 out of reach | Cs 0.8 pF a side (8 x cap_cmim 8.1 um); input pair 104 um a side | noise bench forms 2kT/(beta Cs) from Cs and Cp measured in the netlist; settle at every corner | Cs 797.7 fF, Cp 326 fF, beta 0.71 at typical: below the plan's 0.76 target (Cp above its 0.25 pF); see the results table for settle |
| R7 | offset from per-instance dL and dW | input pair of 16 separate instances a side; loads at L = 0.5 um | offset row, 30 fixed-seed samples at every corner | see the results table |
| R8 | CI time | simulated time stated in each bench and the Makefile; startup ramp 0.2 us; offset 2 + 2 cycles | .ci/run prints its wall time | see the README |
| R9 | power counting the bench | flash_load, the clock driver and the ibias source run from the bench supply vddl | power bench: IP supply and ibias only | 6.2 mW at typical (first run of this circuit); see the results table |
| R10 | early gap read at vdd/2 | function bench takes each switch's off instant where its gate-to-channel voltage crosses a replica threshold at that corner, at the top of the range and above it | own rows early_gap and nonoverlap (at least 50 ps) at every corner | 300 ps and 158 ps at typical; see the results table |
| R11 | Rz tracking | Rz 150 ohm rppd, Rz gm2 about 1.4 at typical | loop bench at the crossings (ss and hot with bcs resistors) | not run yet; the four corners of the specification only |
| R12 | cmfb2 bandwidth against its load | cmfb2 sized against the outputs' load; its currents were tried at 1, 3 and 6 times | loop bench pm_cm2 | 57.6..63.3 degrees at the four corners |
| R13 | CM loop measurement | Tian's injection for all three loops, breaks at the stage outputs | loop bench | in use for every loop |

## Second review of the plan

Two cases, found by reading; each was checked with the shortest run that shows it.

1. **A fixed vcmi of about 0.25 V leaves the telescopic stage no room at typical or fast_cold.**
   It held for the plan: o1 rises with the supply while the pair's source would stay near
   vcmi + Vsg1. Answered in trecho_bias: vcmi comes from a replica of the input pair under the
   tail's drop, vcmi = vdd - V_T - Vsg1, so the tail keeps V_T and the pair's gate level follows
   supply and corner (0.28 V at slow_cold to 0.63 V at fast_cold, headroom bench). P1s, plain,
   was re-checked over that range: its across switch is 40 um, 46..62 ohm at the four corners,
   held by the project's row p1s_ron (at most 100 ohm).
2. **The start-up bench could pass a circuit that never started.** It held for the plan: with the
   inputs at common mode, a dead amplifier whose outputs the reset shorts every cycle reads about
   0 V of error. Answered in benches/startup.sp: a constant +0.25 V differential input throughout
   the ramp, and the post prints |held - 0.25 V| at the 20th hold after the ramp (the
   specification's startup row). A dead circuit reads about 250 mV there.
