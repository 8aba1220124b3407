# Trecho design review record

The project's own table of the faults found in the plan: where each is answered in the circuit
or the benches, the test or run that shows it, and what that run gave. Runs are
`signoff sim signoff/trecho.toml BENCH --corner CORNER` or `signoff run signoff/trecho.toml` on
the schematic (2026-12-25, the `signoff run` of the README's results table unless named);
a finding whose test has not been run says so. Hand runs are decks written by `signoff` into its
run folders, with their .control block or corner library edited and run by ngspice directly.

## First review (findings R1-R13 of the plan's design review)

| # | finding | answered in | test or run | result |
|---|---|---|---|---|
| R1 | flip-around feedback sign | wiring of trecho_ota1 (sp drains into o1n, o1n drives outn) and trecho_core (Cs of the inp side to outp) | function row (signed error); the loop post fails on a positive low-frequency return ratio (`measure/loop.py`, tested in tests/test_loop.py) | function at typical 0.76 mV (signed error); the loop bench printed margins at all four corners, so each return ratio had the sign of negative feedback |
| R2 | plain switches dead near 0.6 V at slow_cold | P2, the output reset and the o1 reset are trecho_bootsw; only P1s is plain, at vcmi | headroom bench: Ron of trecho_bootsw at 0.3, 0.6, 0.9 V and P1s's differential Ron, every corner | bootsw 19..47 ohm over 0.3..0.9 V and the four corners; P1s 45.5..62.5 ohm (own row p1s_ron, at most 100); function met at all four corners (0.68..1.79 mV) |
| R3 | headroom of pairs and stack at slow_cold | PMOS-input telescopic, PMOS common-source second stage, cmfb2 behind an R-C attenuator, cmfb1 in weak inversion; bias from replicas (trecho_bias) | headroom bench, least Vds - Vdsat over every amplifier, CMFB and bias device (own row headroom, at least 50 mV) | every first-stage device saturated at all corners; the row is unmet (-18.0 mV at slow_hot, +32.4 mV at slow_cold) and pending: see the design notes. Output CM through full-scale holds at slow_cold (a hand run of the settle deck, two 40 ns holds at +FS and -FS): 0.571..0.621 V, with outp and outn within 0.42..0.76 V; the summing nodes' common mode fell as low as 0.14 V in hold against vcmi at 0.28 V, and vcmi rose by 18 mV in each sampling phase (design notes, vcmi kick) |
| R4 | hold benches without a DC operating point | benches/lib/hold.spice with bench-only 10 Mohm noiseless resistors to vcmi and on P2's boosted gates | loop and noise benches print the operating point and refuse to print margins if a summing node is more than 10 mV off vcmi or a first-stage device is out of saturation | the loop bench printed margins at all four corners; the transient benches take the same 10 Mohm paths and a .nodeset guess of the hold state, and their operating points converge by gmin stepping at every corner (design notes) |
| R5 | stage 1 open-loop during sampling | o1 reset switch (trecho_bootsw across o1p-o1n on p1) in trecho_core | settle run with the worst sample of the offset run | settle at typical with the 30 fixed-seed samples of the offset row: 0.17 mV in sample 27, the offset run's worst (3.84 mV), and 0.03..0.31 mV over all 30 (limit 2.3); not run at the other corners |
| R6 | beta of 0.8 out of reach | Cs 0.8 pF a side (8 x cap_cmim 8.1 um); input pair 104 um a side | noise bench forms 2kT/(beta Cs) from Cs and Cp measured in the netlist; settle at every corner | Cs 797.7 fF, Cp 326 fF, beta 0.71 at typical: below the plan's 0.76 target (Cp above its 0.25 pF); settle met at all four corners (0.08..0.82 mV) and noise 273.7 uV at typical |
| R7 | offset from per-instance dL and dW | input pair of 16 separate instances a side; loads at L = 0.5 um | offset row, 30 fixed-seed samples at every corner | sigma 1.42, 1.74, 1.42 and 1.52 mV (typical, slow_cold, slow_hot, fast_cold): met |
| R8 | CI time | simulated time stated in each bench and the Makefile; startup ramp 0.2 us; offset 2 + 2 cycles | .ci/run prints its wall time | the whole `signoff run` took 23 min on 8 cores; .ci/run prints its own wall time |
| R9 | power counting the bench | flash_load, the clock driver and the ibias source run from the bench supply vddl | power bench: IP supply and ibias only | 6.34 mW at typical (limit 10) |
| R10 | early gap read at vdd/2 | function bench takes each switch's off instant where its gate-to-channel voltage crosses a replica threshold at that corner, at the top of the range and above it | own rows early_gap and nonoverlap (at least 50 ps) at every corner | early gap 214.9..447.1 ps and non-overlap 89.3..342.0 ps over the four corners (least at fast_cold): met |
| R11 | Rz tracking | Rz 150 ohm rppd, Rz gm2 about 1.4 at typical | loop bench at the crossings (ss and hot with bcs resistors) | loop deck of slow_hot run by hand with the bcs resistor corner (ss, 105 C, 1.08 V): the bench refused to print margins, because the tail xmt1 and the NMOS loads left saturation (the bias drops V_T and V_L are 50 uA through rppd and fall with bcs); open. Rz gm2 was not computed. At the four corners of the specification the differential margin is 74.7..77.1 degrees |
| R12 | cmfb2 bandwidth against its load | cmfb2 sized against the outputs' load; its currents were tried at 1, 3 and 6 times | loop bench pm_cm2 | 57.6..63.3 degrees at the four corners: met |
| R13 | CM loop measurement | Tian's injection for all three loops, breaks at the stage outputs | loop bench | in use for every loop |

## Second review of the plan

Two cases, found by reading; each was checked with the shortest run that shows it. They are kept
here, beside the first review's findings, so that the project has one review record.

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
