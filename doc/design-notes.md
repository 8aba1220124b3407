# Trecho design notes

You find here how each block works, then each design failure met while building Trecho, with its
cause and its fix. Figures are from `signoff sim CONFIG BENCH --corner CORNER` runs on 2026-12-25,
schematic unless marked extracted, and from hand runs of the decks that `signoff` writes into its
run folders, edited and run by ngspice directly (named as such). Loop margins are listed typical,
slow_cold, slow_hot, fast_cold unless another order is named.
## How the blocks work

Moved here from the cells' headers; the sizes and their reasons stay beside the devices.

**trecho_clkgen.** A cross-coupled NOR pair (n1 = NOR(ckb, p2), n2 = NOR(ck, p1)) makes p1 and
p2 non-overlapping: p1 (and p1e) rise only once p2 has fallen, and p2 only once p1 has fallen.
p1e is tapped two stages after n1, p1b three and p1 four, so at the sampling instant p1e falls (P1s
opens) one stage before p1b rises (P1c's gate pull-down turns on), and p1 falls one stage after;
p1 is fed back, so P2 turns on after P1c is off. Each complement leads its phase by one small stage.
In front of the first inverter a transmission gate passes clk while awake; asleep it is open and
the inverter's input is held at vdd, so the generator rests in the sampling state. Drivers give
edges of about 60 ps into the switch gates and 20 fF of wire at typical.

**trecho_bootsw.** The driven side a is the input for P1c and the amplifier output for P2 and the
resets. With phi high the gate g sits at V(a) plus the bootstrap capacitor's charge (about 0.85
to 0.9 vdd after charge sharing), so Ron hardly depends on the signal; with phi low g is at vss and
the capacitor recharges to vdd. The boosted PMOS devices have their n-well on the capacitor's top
plate t, the cell's highest node. g is a port, so that each switch's boosted gate is a named net of
trecho_core.

**trecho_sampnet.** 8 cap_cmim units a side (top plate on the summing node, bottom plate on bp/bn)
for one 4x4 common-centroid array. P1s is one across switch between the summing nodes, which
carries the differential tracking current, and one to vcmi a side, which only sets the common
mode. Both ends sit at vcmi when p1e falls, so their charge is common mode and signal-independent.

**trecho_ota1.** PMOS-input telescopic stage. The device gated by sp drains into o1n, the one gated
by sn into o1p (o1n = -A1 sp). Stack from vdd: tail, input pair, PMOS cascode, o1 (held at
vcm1 = vdd - Vsg2 by cmfb1), NMOS cascode, NMOS load. gm1 is about 5 mS a side at 350 uA. The
fixed part of the loads (34 of 44 fingers) takes its gate vbnl from a replica of one side's stack,
at the stage's densities, whose pair sits on the summing nodes (two instances on each): in hold the
summing nodes follow the outputs' common mode through Cs, and the replica's tail then loses the
same share of its current as the real tail, so the loads follow it.

**trecho_o1reset.** A transmission gate across o1p and o1n while sampling. o1 sits at 0.42 to
0.51 V over the corners (vcm1, below), so a plain switch conducts there, and its small channel puts
little charge on o1 at turn-off.

**trecho_bias.** Every Vds that a bias sets comes from a diode-connected device of the same kind
as the device it protects, run at a higher current density (the wide-swing cascode bias): the
difference of two gate-source voltages follows the overdrive over process, temperature and supply,
and no resistor enters it. vcmi = vdd - Vsg of an input-pair-type diode at 10 times the pair's
density, so the tail keeps Vsg(10x) - Vsg1; vbcp = vdd - Vsg of a cascode-type diode at 37 times
the cascode's density, which leaves tail and pair about two overdrives together; vbcn = Vgs of a
cascode-type diode at 9 times the NMOS cascode's density, so the loads keep Vgs(9x) - Vgs(cascode).
vcm1, o1's level, lies between the levels the two cascodes hold at their sources: a PMOS follower on
vbcp gives the pair's drain level dp, an NMOS follower on vbcn the loads' drain level vl, each of
its cascode's kind, density and bulk, and a divider of two rppd takes 0.45 of dp - vl over vl, so
that the two cascodes share what the supply leaves them. vbias2, M2's gate level, comes from a
replica of M2 at a tenth of its current whose drain a small amplifier (NMOS pair, mirror load,
2 pF) holds at vcm, the outputs' level, so that M2 carries its design current at every corner.

**trecho_wake.** The bias detector and power-down. A quarter-size copy of the ibias diode pulls
nok down against a weak PMOS, so the IP is held off by default and wakes once 10.6 to 26.0 uA
(block bench, over the corners) flows into
ibias; awake = NOR(nok, pd) and sleep = /awake drive the off-state pulls in the bias, the level
shift, ota2 and cmfb2, and the clock generator's input gate. pd also clamps ibias to vss.

**trecho_shift.** A switched-capacitor battery a side between o1 and M2's gate: while p1 resets o1,
an NMOS switch sets each gate to vbias2, so the 4.4 pF battery takes vbias2 - vcm1, and in hold it
floats and passes 0.90 to 0.93 of o1's moves to the gate (M2's gate loads it with Cgs2 and Cgd2
(1 + A2)). M2's gates, gate2p and gate2n, are named nets of trecho_core.

**trecho_cmfb1.** Two PMOS differential-difference pairs, each comparing one first-stage output
with vcm1, in weak inversion directly on o1. The reference devices' drains meet in a cascoded NMOS
diode at vcmc1, which gates the steered part of the first-stage loads; the o1-gated devices drain
into a dummy diode of the same size, so both devices of a pair see the same Vds. o1 common mode up:
the o1-gated devices carry less, the reference devices more, vcmc1 rises, the loads pull harder and
o1 falls. A pair's source follows its lower gate, the fixed reference, so the tails keep their room
whatever o1 does; a differential swing moves the two pairs oppositely and cancels in the sum.

**trecho_ota2 and trecho_cmfb2.** A PMOS common source a side (gate2p drives outp), Miller Cc from
o1 through Rz (rppd in series with rsil, whose temperature coefficient follows gm2). Two thirds of
its NMOS sinks follow a replica of M2 whose gates sit on M2's gates and whose diode sits near the
outputs' level (0.52 to 0.61 V), so that an error in the gates' common mode moves M2 and the sinks
alike and does not reach the outputs; the other third is steered by cmfb2. cmfb2 senses
each output and vcm through R-C attenuators (ratio 0.55, flat in frequency), so its PMOS pairs
see about 0.33 V; a mirror-loaded DDA whose high-impedance output vcmc2 is the loop's dominant pole
gates the steered loads; its mirror is at L = 0.6 um, because vcmc2 sits where the steered sinks
need it, not at the mirror diode's voltage. The second stage's output resistance is about 700 ohm,
so a diode-loaded pair there left a loop gain near 1.

## Devices and the kit

**Wide single fingers moved the threshold.** A 240 um single-finger PMOS tail showed a threshold of
about 0.71 V, far from the narrow fingers beside it: the kit's PSP model moves the threshold with
the finger's width. Fix: every device is drawn as fingers of 5 um or less, and devices that must
match (mirrors, replicas, pairs) share one finger width, with ratios set by finger counts.

## First-stage common-mode feedback (trecho_cmfb1)

**A second DC state.** With the CMFB steering the tail (and in a later try the loads through a
plain diode), the operating point could settle with o1 railed and the CMFB pairs starved. Fix:
PMOS differential-difference pairs whose common source follows the lower gate (the fixed vcm1
reference), so the tails keep their room whatever o1 does, and one internal node (the diode).

**DDA offset from unequal drain voltages.** At L = 0.13 um the two devices of each DDA pair saw
drain voltages 0.5 V apart (one on the diode, one on the supply), about 20 mV of offset. Fix: the
o1-gated devices drain into a dummy diode of the same size and cascode.

**Mirror accuracy.** The cmfb1 diode at a different Vds from the loads it mirrors gave about 20 %
error at L = 0.5 um. Fix: the diode is cascoded at vbcn, as the loads are; the fixed part of the
loads takes its gate from a replica of the tail in the tail's own conditions.

**Common-mode loop interaction.** With the differential loop's Rz brought to 150 ohm (below),
the first-stage common-mode loop showed 51..57 degrees at the four corners: between 10 and 100 MHz
it picks up the phase of the second stage's common-mode loop, which crosses at nearly the same
frequency (o1's common mode reaches the outputs through the second stage, and theirs reaches o1
through Cc). Attempts, each run in the loop bench at the four corners:
1. Steered share of the first-stage loads from 150 to 83 uA a side: the crossing fell from 59 to
   38 MHz at typical, the margin stayed at 57 degrees.
2. Split tails with 2.5, 4 and 6 kohm of rppd between the DDA sources, with CMFB2 at three times
   its first currents: 51, 55 and 63 degrees at slow_cold. The function bench then failed at
   typical (110 mV), from a start state traced later to the benches (below), and the try was
   set aside.
3. CMFB2 currents at one and at six times the first cut's, against three, plain pairs: at once,
   the first stage's loop reads 55.0, 56.1, 52.0 and 57.7 degrees (typical, slow_cold, fast_cold,
   slow_hot); at six times it fell to 23..53 degrees.
4. The split tails with 6 kohm (gm R / 2 about 4) and CMFB2 at its first currents: the first-stage
   loop crossed at 5..12 MHz with 9..17 dB of low-frequency gain and read 82.1, 82.7, 78.0 and
   92.3 degrees, the second stage's 102..103 and the differential loop 76..81 degrees; in
   `signoff run` every row but headroom and offset was met. But with so little gain, o1's common
   mode sat 38 mV under vcm1 at typical (9 mV with plain pairs), the second stage ran above its
   design current (power 8.7 mW against 6.3 mW), and once the benches started from a converged
   hold operating point (below), mismatch sample 23 at slow_cold had o1 50 mV above vcm1, CMFB2
   at the end of its range (vcmc2 at 0 V), the outputs' common mode at 0.3..0.4 V and the summing
   nodes near 0 V in hold: offset 19 mV in that sample, sigma 3.9 mV; settle 6.8 mV at slow_cold.
   A try with the steered loads cut from 10 to 9 fingers, to centre the loop at typical, took the
   CMFB out of range at slow_cold and slow_hot. Withdrawn.
Kept then: plain pairs with CMFB2 at its first currents (pm_cm1 52.0 at fast_cold, pending).
5. The steered share cut from 10 to 5 of 42 load fingers (and the fixed part from 32 to 37): the
   loop crossed near 20 MHz and read 64.8, 62.9, 71.2 and 63.8 degrees. But the DC gain fell to
   18..25 dB, and with mismatch (offset bench, two samples of `--seed 27` at slow_cold) o1 sat
   39 mV above vcm1: the second stage's current moves by about 20 uA a mV of o1, fell below its
   fixed sinks, CMFB2 ran out of range (vcmc2 at 7 mV), the outputs' common mode fell to 0.38 V and
   the summing nodes to 0.08 V; offset 27.6 mV in that sample. Withdrawn.
6. A lag network at the control node (100 kohm in series, 33 kohm and 2 or 3 pF to vss): with the
   steered loads' gate capacitance the 33 kohm made a pole near 16 MHz, and the margin fell to
   27..44 degrees. Withdrawn.
7. 1 pF MIM from o1p and from o1n to the control node vcmc1: for a common-mode move the
   capacitors feed the same sign as the DDA, a left-half-plane zero near the crossing; for a
   differential swing they cancel at vcmc1. Schematic: first-stage loop 68.0, 66.8, 70.0, 65.0
   degrees, differential loop 67.3, 67.4, 66.0, 68.5 (the capacitors load o1). On the extraction
   the second stage's loop then read 53.9 degrees at fast_cold (below), and with CMFB2 doubled the
   settle bench gave 12.3 mV at slow_hot on the extraction (2.86 mV on the schematic): o1's extra
   1 pF slows the hold's slewing and leaves a 12 mV overshoot at 4 ns. With 0.5 pF, 3.9 mV.
   Withdrawn.
Fix: CMFB2's DDA at twice its current (100 uA tails, mirror 1:1 at 100 uA), steered share of the
first-stage loads at 10 fingers, no feed-forward. The second stage's common-mode loop then crosses
well above the first stage's, whose phase it no longer takes. Schematic: first-stage loop 63.5,
62.6, 66.3, 60.3 degrees; second stage's 75.9, 74.6, 77.8, 73.2; differential 79.8, 81.0, 78.2,
80.9 (typical, slow_cold, slow_hot, fast_cold). The extracted figures are in the README.

**A start state of the benches, not of the circuit.** ngspice takes a transient bench's t = 0
operating point in hold (the clock starts low), where the summing nodes have no DC path: they came
out near 0.9 V, the input pair was cut off, o1 sat at 0 V and the outputs near 1 V. The circuit
then needed three or four cycles to recover (CMFB2's slow node vcmc2 had to travel 0.4 V), and the
settle, offset and power benches, which read early or long holds, saw it (settle 197 mV, offset
sigma 6.7 mV, power 9.9 mW at typical). Tried:
1. A common-mode reset of o1 onto vcm1 during sampling: settle still 197 mV; withdrawn.
2. The clock starting high, so that the operating point is taken while sampling: met at typical
   (settle 0.2 mV, offset sigma 1.5 mV), but there the bootstrap capacitors' plates float, and at
   slow_cold the operating point did not converge (settle, sfdr, ramp and 24 of 30 offset samples
   gave no value in `signoff run`); withdrawn.
3. `.ic` of the summing nodes at vdd/2 - 0.1 V: 160 mV above vcmi at slow_cold, where the start
   still took three cycles (settle 2.0 mV there); withdrawn.
4. A bench-only, noiseless 10 Mohm from each summing node to vcmi, as the hold benches have
   (against 1.1 pF, an 11 us time constant): the operating point was right, but at slow_cold
   gmin and source stepping failed, and ngspice's transient fallback left the summing nodes 80 mV
   off vcmi, or failed (6 of 30 offset samples gave no value).
Fix: 4, with a `.nodeset` guess of the hold state (phases, outputs at 0.6 V, o1 at vdd - 0.75 V)
in the transient benches (all but startup). The operating point then converges by gmin stepping
at every corner and in all 30 offset samples at slow_cold (offset sigma 1.7 mV, settle 0.6 mV
there). Start-up from the supply ramp, with no such path, stays the startup bench's (+0.25 V
input).

**Start state with mismatch.** With a mismatch sample the amplifier, open at DC in hold, rails its
outputs at the t = 0 operating point (outp 0.07 V, outn 0.87 V at slow_cold), and the common-mode
loops take two or three cycles to come back. Bench-only resistors from the outputs to the summing
nodes (a DC path for the feedback) made gmin and source stepping fail at slow_cold. Fix: `.ic` of
both outputs at 0.6 V in benches/lib/opstart.spice, which holds them while the operating point is
found and lets go at t = 0.

**vcmi kick.** At slow_cold each sampling phase raised vcmi by about 18 mV when it sat under a
4.4 kohm drop with 1.95 pF. vcmi now comes from a diode to vdd (no resistor) at 100 uA with 3 pF,
and the function bench prints vcmi at P1s's turn-off (gate minus source through the corner's
threshold) against its value at P1s's turn-on, the end of the hold before (function.vcmi_kick_mv).
That figure is 1.4 to 4.1 mV over the corners on the extraction (README): the summing nodes'
common mode comes back to vcmi in each sampling
phase (+2 to +5 mV on vcmi, which decays with 1.25 kohm and 3 pF), and the falling p1e couples
through P1s (-4 mV) before P1s opens. 200 uA in the diode made it worse (3.4 mV at slow_cold, the
two parts no longer cancel). What the kick reaches is common mode: P1s's across switch ties the
summing nodes together until the same instant. A mismatch sample shows it: offset bench at typ,
two samples of `--seed 27`, run as drawn and again with vcmi held by a bench-only 1 uF (hand runs):
-1.0156 against -1.0223 mV, and 1.02664 against 1.02677 mV. The sampled difference does not see
the kick; no row holds it, and the README prints it at every corner.

**Offset and the worst sample.** After these changes the offset sigma of 30 samples is 1.52, 1.98,
1.58 and 1.65 mV on the extraction and 1.59, 1.78, 1.51 and 1.74 mV on the schematic (typical,
slow_cold, slow_hot, fast_cold; 1.74 mV at slow_cold before them): under 2.0 mV everywhere, with
the least room at slow_cold on the extraction. The offset run's worst sample, slow_cold sample 19
(-4.72 mV), run through the settle deck at slow_cold on the extraction (a hand run with that
sample's mismatch libraries and seed): 2.22 mV against 2.3, so a start from an offset-skewed reset
still settles.

**Benches on both netlists.** While the core was being finished, the loop bench ran on the
schematic and on the extraction at the four corners (signoff sim with and without --schematic),
with its checks of P2's gate, the flipped plates and the outputs holding on both; the function
bench ran on the extraction first at typical and slow_cold in a copy with the planted clock fault
(nonoverlap -66.5 and 37.6 ps there), then at every corner in the extracted run.

## Second stage and its common-mode feedback (trecho_ota2, trecho_cmfb2)

**A diode-loaded CMFB2 had a loop gain below 1.** The second stage's output resistance is about
700 ohm, so a diode-loaded DDA could not reach gain. Fix: mirror-loaded DDA with a high-impedance
output (vcmc2) that is the loop's dominant pole.

**Fixed/steered split of the loads.** 80 % fixed and 20 % steered (the PMOS replica against the
NMOS mirror) ran out of steering range at slow_cold. Fix: 2/3 fixed, 1/3 steered.

**A settling doublet from Rz.** Rz had been raised from 150 to 420 ohm for the common-mode
margins. That put the compensation zero (about 340 MHz) below the differential loop's crossing:
the differential margin read 97 degrees, but a 5 mV step in hold settled with a 15 % tail of about
0.8 ns, and the held output at 4 ns missed by 1.2 % of its value (function 3.8 mV at typical).
Fix: Rz back to 150 ohm (Rz gm2 about 1.4); the same step then settles to 3 % in 1 ns, and
function at typical fell to 0.7 mV. The common-mode margins it had bought are the open item
above.

## Headroom of the telescopic stack

**o1 too high at typical.** With the second stage at 12.5 uA/um, o1 sat at 0.59 V, and the PMOS
tail, pair and cascode shared 0.61 V. In the transient, the summing nodes' common mode in hold
sits tens of mV off vcmi (P1s charge, output CM at the start of hold), and the pair went into
triode: the loop's gain fell at the start of each hold. Fix: the second stage at a higher density
(o1 = vdd - Vsg2 lower), vcm1's replica with it.

**o1 too low at slow corners.** At 31 uA/um o1 fell to 0.29..0.32 V at slow_cold and slow_hot,
and the NMOS cascodes left saturation (the loop bench refused to print margins there). Fix: 20
uA/um (2.5 um fingers), loads at half their density (2.1 uA/um, lower Vdsat), V_L 0.20 V, V_T 0.22
V, V_T + V_D 0.43 V, PMOS cascodes wider and with bulk at source (lower Vsg, so that the pair
keeps its Vsd at slow corners), and the vbcp sink at low density (four fingers from its own
diode) so that it works with vbcp near 0.15 V. Every first-stage device is then in saturation at
all four corners.

**Fixed I x R bias drops did not track.** V_T, V_D and V_L were 50 uA through rppd: they fell with
best-case resistors while the Vdsat they protect rose at ss and hot, and the tail and the NMOS
loads left saturation at ss, 105 C, 1.08 V with bcs passives (the loop bench refused to run
there). Fix: every drop is the difference of two gate-source voltages of one kind of device at two
current densities (trecho_bias, How the blocks work). Crossing slow_hot_bcs now equals slow_hot.

**The 50 mV headroom row cannot close at slow_hot with this stack.** At slow_hot the five devices
from vdd to vss have Vdsat of 0.187, 0.181, 0.170, 0.165 and 0.163 V (headroom bench): 0.866 V of a
1.08 V supply, which leaves 0.214 V, 43 mV a device if it were shared out exactly; 50 mV each needs
1.12 V. Recorded attempts (headroom bench and loop bench, hand runs of the decks with the bias
edited; margins of tail, pair, PMOS cascode, NMOS cascode, NMOS load at slow_hot):
1. Tracking diodes for vcmi, vbcp and vbcn at 1.85, 0.6 and 1.4 um: 13, 62, 74, 70, -5 mV.
2. Resized to 1.5, 0.6 and 1.0 um, and the second stage at 15 uA/um (o1 about 25 mV higher):
   41, 31, 48, 53, 40 mV, least 31 mV in the stack; at typical 53, 67, 45, 211, 70 mV.
3. The second stage at 13.3 uA/um (o1 another 22 mV higher): the PMOS cascodes fell to 24..27 mV
   at slow_hot, typical and fast_cold. Withdrawn.
Kept: attempt 2. Outside the stack, the row's least device at slow_hot is a diode's cascode (the
vbnl replica's XMCB5 and cmfb1's XMC3, which work at Vgs(diode) - V_L, about Vdsat): -29.7 mV.
The row stays pending with its best figure.

**fast_hot_low: the PMOS cascodes out of saturation.** At ff, 105 C, 1.08 V the second stage's Vsg2
is about 0.54 V, and o1 = vdd - Vsg2 leaves the PMOS tail, pair and cascode less than their three
Vdsat and margins: the cascodes' Vds is about 106 mV below their Vdsat (crossings run). The function bench
still holds there (1.47 mV). A level shift between the stages, or a second stage whose gate level
does not follow the PMOS threshold, would be needed; listed in signoff/pending.

## The common mode at five corners and under mismatch

The fifth corner, fast_hot (ff, 1.32 V, 105 C, best-case passives), and fixed-seed mismatch at the
slow corners found the common mode out of control. Figures in this section are from `signoff sim
signoff/trecho.toml BENCH --corner CORNER` runs of 2026-12-25 on the extracted core (the state of
the circuit named in each paragraph) and from hand runs of the decks those runs wrote, with more
nodes saved (named as such).

**How it failed at fast_hot.** On the circuit as signed off at four corners, the function bench at
fast_hot read 278.2 mV: the output common mode at the read instant was 0.763 V in the first hold,
0.80 V by the fourth and 1.22 V (the supply) by the tenth, while o1's common mode fell from 0.73 V
to 15 mV and the summing nodes rose from 0.80 to 1.16 V (a hand run of the function deck, every
node saved). Three things met there:
- the PMOS half of the first stage has only Vsg2 (about 0.55 V at fast_hot, o1 = vdd - Vsg2) for
  the tail, the pair and the cascode, against three Vdsat of 0.19 V: the cascode ran at 63 mV of
  Vds, in triode (3.8 mS of gds), the stage's common-mode output resistance fell, and cmfb1's DC
  gain with it (25.2 dB in the loop bench). o1 sat 31 mV under vcm1 even with the summing nodes
  pinned at vcmi, and the second stage, at 15.6 mS a side, turned that into 0.48 mA a side more
  than its design current (2.28 mA against 1.5), which cmfb2 (16.1 dB) could take back only to
  46 mV above 0.6 V;
- the bootstrapped o1 reset, a 32 um switch whose gate swings about 1.9 V, put about 40 fC on each
  o1 when it opened: o1's common mode fell 80 mV at every sampling instant, the second stage
  sourced about 1.2 mA a side more, and the outputs' common mode leapt 100 mV at the flip;
- in hold the summing nodes float and follow the outputs' common mode through Cs (0.13 V above
  vcmi in the fourth hold). A higher sum lifts the pair's source and takes Vsd from the tail, whose
  current falls, while the fixed loads follow a replica whose pair sits on vcmi: o1 falls, the
  second stage sources more, the outputs rise further (P1). Once the tail left saturation that
  loop's gain passed 1 and it latched.
The loop bench pins the summing nodes at vcmi, so none of its margins saw the third loop.

**How it failed under mismatch at the slow corners.** With 30 fixed-seed samples the settle bench
failed in 8 of 30 samples at slow_cold (worst 5.08 mV) and 8 of 30 at slow_hot (worst 6.49 mV)
even after the first two fixes below. The settle error of a sample follows o1's common-mode error
in it (correlation 0.92 over the 30 slow_hot samples, hand runs of each sample's settle deck with
o1 saved): at slow_hot the first stage has about 30 mV of margin on each of its PMOS devices, o1
sat 15.7 mV above vcm1 on average with 8.1 mV rms from sample to sample, and a sample with o1 25 to
35 mV high left the PMOS cascode or the pair without room, so that its hold rang and read 4 to 7
mV at 4 ns. With the fixed loads shifted so that o1 sat 5 mV low on average, the correlation
turned to -0.81: then the NMOS half ran out. At slow_hot a sample settles within 2.3 mV while o1
lies within about -10 to +12 mV of vcm1, so both the mean and the spread of o1 had to come down.

**Fixes** (the figures of each are from the circuit of its step):
1. The fixed loads' gate vbnl comes from a replica of one side's stack inside trecho_ota1 whose pair
   sits on the summing nodes themselves: tail, pair, PMOS cascode, NMOS cascode and load, at the
   stage's densities (vbnl is no longer a port of trecho_bias or trecho_core). In hold the replica's
   tail loses the same share as the real one, so the fixed loads follow it and the positive loop
   through the summing nodes is gone. The replica's NMOS cascode and cmfb1's diode cascode run in
   triode at fast_hot (their drains sit at a diode's Vgs); they are drawn wide so that their Vds
   stays near the loads'. Function at fast_hot: 278 mV to 2.5 mV; the output common mode at the read
   instant still 43 to 49 mV high, from the reset's kick.
2. The o1 reset is no longer a bootstrapped switch: a plain switch conducts at every corner on o1
   (0.38 to 0.80 V). A 4 um NMOS took the kick away (outputs' common mode flat through the hold at
   fast_hot, 27 mV high, the static error), but left gm1 Vos Ron across o1 when each hold started:
   offset sigma 2.06 mV at typ against 1.49 with the bootstrapped switch (30 samples each). Kept: a
   12 um transmission gate (trecho_o1reset), offset sigma 1.36 mV at typ.
3. The second stage's fixed sinks follow a replica of its PMOS device whose gates sit on o1p and
   o1n (four 2.5 um fingers a side, 300 uA into a diode of six sink fingers). An error in o1's common
   mode moves M2 and these sinks alike; cmfb2 steers the remaining third. vbn is no longer a port of
   the core. Static output common mode (loop bench): -11..+23 mV before, -6..+11 mV after, with
   both common-mode margins higher (the two loops no longer pass through each other at DC).
4. cmfb2's mirror load at L = 0.6 um (0.3 before): vcmc2 sits where the steered sinks need it,
   88 mV above the mirror's diode at fast_hot, and at L = 0.3 um that difference of Vds was 6 % of
   the DDA's current, 10 to 20 mV of output common-mode offset. Static output common mode now
   -3.8..+5.1 mV at the five corners.
5. For the slow corners under mismatch: the replica's tail at twenty fingers (five before), with two
   pair instances a summing node; the tail as four instances, so that the kit's per-instance length
   draw averages; the fixed loads at 34 fingers (32); the vcm1 replica 5 % denser than the second
   stage, so that o1 sits 4 mV lower. o1's spread over 30 slow_hot samples fell from 8.5 to 5.0 mV
   rms, its mean to +4.2 mV, and settle_mismatch (mean + 3 sigma) to 1.97 and 1.77 mV at slow_hot
   and slow_cold on the circuit of that step, before the transmission gate, the two-thirds split
   and the longer mirror (1.46 and 1.38 mV with every fix, README). The attempts before it at the
   slow corners are among those below.

Attempts that did not hold, each run in the loop bench at five corners or the settle bench's 30
samples at the slow corners:
- steered share of the first-stage loads 14 of 42 fingers (10): cmfb1 +3 dB, but pm_cm2 54.2 deg
  at fast_cold;
- fixed loads at twice W and twice L: the replica's cascode went deeper into triode at fast_hot
  (o1 23 mV low there);
- NMOS cascodes at L = 0.26 um for more common-mode output resistance: cmfb1 0.3 to 1.9 dB more,
  o1 27 mV low at fast_hot;
- the second stage's steered sinks at 24 fingers for range: pm_cm2 55.8 deg at fast_cold;
- the replica at ten fingers with one pair instance a summing node: o1 rose 10 mV on average and
  settle_mismatch failed in 17 and 26 of 30 samples;
- cmfb2's mirror at L = 1 um: output common mode -8..-3 mV, but pm_cm2 55.2 deg at fast_cold.

**Each loop at the five corners** (schematic operating points of the loop bench, hold state, summing
nodes pinned at vcmi; margins and DC gains from the extracted run in the README):

| loop | figure | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| cmfb1 | steered load, uA a side (balance, o1 at vcm1) | 82.1 (82.9) | 81.9 (79.6) | 77.3 (71.0) | 84.0 (87.3) | 74.7 (93.6) |
| cmfb1 | correction range, uA a side | +-82.9 | +-79.6 | +-71.0 | +-87.3 | +-93.6 |
| cmfb1 | o1 - vcm1, mV | -0.2 | +5.1 | +8.3 | -2.9 | -27.2 |
| cmfb1 | DC gain, dB | 30.9 | 27.3 | 32.3 | 34.2 | 28.4 |
| cmfb2 | steered sink, uA a side (M2's current) | 416 (1629) | 355 (1355) | 307 (1187) | 478 (1948) | 623 (2352) |
| cmfb2 | vcmc2, V (headroom to the DDA's saturation) | 0.443 (158 mV) | 0.455 (136) | 0.487 (250) | 0.424 (178) | 0.426 (23) |
| cmfb2 | output CM - 0.6 V, mV | -2.6 | -2.8 | -3.8 | -3.6 | +5.1 |
| cmfb2 | DC gain, dB | 24.7 | 23.2 | 25.6 | 25.5 | 21.9 |

cmfb1's need is the steered current less its balance value: at most 18.9 uA a side (fast_hot),
plus the spread under mismatch, 0.69 uA a side per mV of o1 (5.0 mV rms at slow_hot, so about 9
uA at 2.5 sigma): about 28 uA against a range of 94 uA, more than twice. cmfb2's steered sink can
rise until its DDA leaves saturation, which at fast_hot is only 23 mV of vcmc2 away (about 270 uA a
side) against a need set by mismatch (the out_cm_mismatch samples read at most 26.9 mV at
fast_hot). Neither loop reaches the 30 dB of DC gain that the plan's budget names at every corner
(cmfb1 27.3 to 34.2 dB, cmfb2 21.9 to 25.6 dB): the output common mode is held by the two replicas,
which take the large errors before either loop sees them, and the loops take back what is left.

**What each clock edge puts on the common mode** (hand runs of the function deck at every corner,
5 ps steps, the fifth hold, each step taken across the edge up to just before the next one):

| corner | p1e falls (P1s opens): sums | p1 falls (P1c and both resets open): sums, o1, outputs | P2 turns on, to 0.3 ns after: sums, outputs | read instant: sums, outputs |
|---|---|---|---|---|
| typ | -19.0 mV | -72.5, -23.7, -43.6 mV | +33.0, -3.7 mV | -14.5, +5.2 mV |
| slow_hot | -16.1 | -47.2, -20.3, -35.0 | -4.9, -6.0 | -10.5, +5.1 |
| slow_cold | -15.9 | -51.6, -19.3, -34.8 | -8.1, +14.0 | -12.3, +4.0 |
| fast_cold | -24.4 | -99.2, -28.0, -52.5 | +66.5, +13.0 | -22.3, +1.7 |
| fast_hot | -25.9 | -84.9, -26.0, -49.1 | +57.1, +3.8 | -11.5, +13.5 |

The steps are changes of (sump + sumn)/2, (o1p + o1n)/2 and (outp + outn)/2; the read instant's
columns are (sump + sumn)/2 - vcmi and (outp + outn)/2 - 0.6 V. P1s's own charge takes the sums 16
to 26 mV down. The largest step comes when p1 falls, as P1c's boosted gate falls by about 1.9 V onto
the floating bottom plates while the output reset and the o1 reset open: on the summing nodes' Cs +
Cp (about 1.1 pF a side) the -99 mV at fast_cold is about 110 fC a side. When P2 turns on the
bottom plates meet the outputs, and the sums come back part of the way. No edge lifts the summing
No edge lifts the summing nodes above vcmi in a hold, so the tail keeps at least its
margin at vcmi (50 mV at fast_hot, 45 mV at slow_cold, headroom bench). Downward they go far: after
P1s and P1c open, and before P2 closes the loop, the sums sit 63 mV (slow_hot) to 124 mV (fast_cold)
under vcmi, and the pair, which has about 30 mV of margin at slow_hot, has none in that window; P2
brings them back within 10.7 to 23.4 mV of vcmi by the read instant (function.sum_cm_excursion_mv,
the README's run), the read-instant figure only, not the excursion over the whole hold.

**Budgets of the plan read against this circuit.** o1 within I_steer / (2 gm2) of vcm1: with
I_steer 0.5 mA and gm2 12 to 16 mS that is 16 to 22 mV, met at every corner without mismatch but
at fast_hot (-27.2 mV), and at slow_cold up to about 2.5 sigma of o1's 5 mV spread. The budget
was written for a second stage whose sinks cmfb2 alone had to fit to M2; with two thirds of them
following M2, a third of o1's error reaches cmfb2, about 130 uA a side at fast_hot against the
270 uA a side that vcmc2 has left there. The output common mode's drift through a 40 ns hold is
5.8 to 8.1 mV at the five corners (settle.out_cm_drift_mv, limit 10); it was not read under
mismatch. The function row at fast_hot reads 4.0 mV (1.7 mV at the other corners): the PMOS
cascodes are 130 mV out of saturation there, the differential loop gain at DC, t0 = A beta, is
40.5 dB against 50 to 54 dB elsewhere, and 1 / t0 of a 0.28 V step is about 2.6 mV of gain error.
(This paragraph is the common-mode circuit's; the stage interface below took t0 at fast_hot to
55.2 dB.)

**Before the fixes, at the other corners.** The same circuit read, at 42.5 uA into ibias, settle
3.38 and 2.68 mV at slow_hot and slow_cold (rows ibias_low), and with 30 mismatch samples mean +
3 sigma 5.55 and 4.67 mV (row settle_mismatch); the output common mode drifted 24.5 and 18.5 mV
through a 40 ns hold there, up to 102.7 mV in one slow_cold sample; at typ the common mode rose
about 45 mV within 1 ns of the flip and was 15.5 mV above 0.6 V at the read instant, and the cmstep
bench's 50 mV steps left 22.7 and 23.5 mV after 3 ns, mostly the flip's own transient (18.6 mV in a
hold without a step).

**ibias 15 % off its nominal.** `make ibias CORNER=...` (the function bench with 42.5 and 57.5 uA
into ibias, core extracted) at the five corners, 2026-12-25, on the circuit of the README:

| function bench | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| err_mv at 42.5 uA | 1.661 | 1.518 | 1.372 | 1.707 | 3.865 |
| err_mv at 50 uA (row function) | 1.710 | 1.708 | 1.654 | 1.683 | 4.005 |
| err_mv at 57.5 uA | 1.714 | 1.979 | 1.760 | 1.677 | 4.148 |
| out_cm_err_mv at 42.5 / 57.5 uA | 6.49 / 5.26 | 4.79 / 6.45 | 5.10 / 4.54 | 4.01 / 1.55 | 14.21 / 14.57 |

The settle bench at both currents is rows ibias_low and ibias_high (README). The datasheet states
42.5 to 57.5 uA as the range these runs cover.

**Mismatch sets of the function bench at the slow corners.** `signoff sim signoff/trecho.toml
function --corner slow_hot,slow_cold --samples 30` (seeds 1 to 30, the offset row's): err_mv at most
3.96 mV (slow_hot, sample 18) and 5.01 mV (slow_cold, sample 27), mean 2.20 and 2.42 mV; out_cm_err_mv
at most 11.4 and 12.8 mV. The function figure holds the sample's offset too: sample 27's offset is
-4.22 mV in the offset run, so the one sample over 4.7 mV is the offset row's tail, not settling.
No row holds this set.

**The common-mode step.** benches/cmstep.sp steps the outputs' common mode by about 50 mV at the
start of a hold, each sign, and reads the common mode 3 ns later against its value at the end of the
hold (`signoff sim signoff/trecho.toml cmstep --corner ...`):

| cmstep, mV | typ | slow_hot | slow_cold | fast_cold | fast_hot | slow_cold, sample 18 |
|---|---|---|---|---|---|---|
| rising step, error 3 ns later | 7.6 | 4.0 | 6.5 | 7.4 | 8.0 | 6.5 |
| falling step, error 3 ns later | 11.1 | 7.2 | 10.0 | 10.5 | 10.9 | 9.6 |
| no step (the hold's own transient) | 9.4 | 5.9 | 8.4 | 8.9 | 9.4 | 8.2 |

Sample 18 is the settle run's worst at slow_cold (`--samples 18`, its sample 18). The aim of 3 mV
within 3 ns is missed at every corner (listed in signoff/pending), and mostly by the hold's own
transient: the clock edges take the outputs' common mode 35 to 53 mV down at the flip (the edge
table above), and the second loop, crossing at 80 to 150 MHz, has not taken it all back 3 ns later.
The step itself moves the reading by 2 mV at most, either way.

## The stage interface

o1's level and M2's gate level are set apart. Figures in this section are from `signoff sim
signoff/trecho.toml BENCH --corner ...` on the extracted core and `signoff sim
signoff/trecho_schematic.toml headroom` on the schematic, 2026-12-26, on the circuit named in each
paragraph, and from hand runs of the decks those runs wrote (named as such). The rows of the final
circuit are in the README's run.

**How it failed.** o1 was held at vcm1 = vdd - Vsg2, a diode replica of M2. The five-device stack
needs about the same o1 at every corner, while vdd - Vsg2 ran from 0.38 to 0.79 V: at fast_hot the
PMOS half (tail, pair, cascode) had 0.555 V for three Vdsat of 0.193 V, its cascode worked in triode
and the differential loop gain fell to 40.5 dB. The same diode set M2's current at Vsd = Vsg instead
of the outputs' level, 1.19 to 2.35 mA against 1.5 mA.

**What was built.**
- vcm1 between the cascodes' source levels (trecho_bias): a PMOS follower on vbcp gives dp, the
  pair's drain level, an NMOS follower on vbcn gives vl, the loads' drain level, and two rppd of
  110 and 90 kohm put vcm1 at 0.45 of dp - vl over vl. The followers work at a higher Vds than
  the cascodes, and at L = 0.13 um their DIBL lowers dp by about 22 mV and lifts vl by about 40 mV
  (hand run of the headroom deck at five corners), which the 0.45 takes back.
- vbias2 from a replica of M2 (four of its fingers at 150 uA) whose drain a small amplifier holds
  at vcm; M2 carries 1.55, 1.52, 1.51, 1.58 and 1.58 mA (typ, slow_hot, slow_cold, fast_cold,
  fast_hot; loop bench, 1.5 mA design, 15 % allowed).
- A switched-capacitor battery a side (trecho_shift), 4.4 pF, refreshed to vbias2 by an 8 um NMOS
  while p1 resets o1. The loop bench prints its pass at 200 kHz: 0.910, 0.926, 0.924, 0.899 and
  0.898 (the same corners; 85 % needed).
- nr2's replica on M2's gates, its diode at twice the sinks' former density so that it sits near
  the outputs' level (0.56, 0.61, 0.60, 0.52, 0.52 V, headroom bench); cmfb2's attenuators at
  0.55, so that its pairs keep 91.6 mV or more (fast_hot) where they had 23 mV.
- The PMOS cascodes at L = 0.2 um (they set the first stage's output resistance): t0_dm at
  slow_hot from 49.8 to 51.7 dB.

**Why a switched-capacitor battery.** A resistive shift needs a DC current, and o1 is the
telescopic stage's high-impedance output: the current would come out of the first stage's common
mode, and the resistor's corner against M2's loaded gate capacitance (about 0.5 pF) puts a
pole-zero doublet into the settling that the bypass capacitor must hide. A source follower shifts
a whole Vgs, which moves with the corner. The battery passes DC through its charge, which the
refresh sets every sampling phase while o1 is reset anyway, so it works from the first cycle after
start-up (row startup, 20th hold) and needs no bias of its own. Its cost is its pass, C / (C +
Cgs2 + Cgd2 (1 + A2)): 3.4 pF passed 0.87 to 0.89, and 4.4 pF takes 0.2 dB more of t0_dm at
slow_hot for 2,000 um2 more capacitor. Over the settle bench's 40 ns hold the gates' difference
stays within 0.1 mV from 5 ns on (hand run of the settle deck at slow_cold, gates saved). With clk
stopped in hold the gates drift with M2's gate leakage: 0.85 mV at typ and 1.88 mV at fast_hot
through the loop bench's 10 Mohm, 85 and 188 pA, so about 0.02 and 0.04 mV/us on the 4.7 pF of
battery and gate.

**The refresh switch.** A transmission gate put its PMOS's gate leakage on the floating gate: the
loop bench read the gates 3.04 mV (8 um PMOS) and 2.45 mV (4 um) off vbias2 at fast_hot, against its
2 mV check; the NMOS alone reads 1.88 mV. vbias2 sits 0.5 to 0.7 V under vdd at every corner, so the
NMOS has about 0.15 V of overdrive everywhere. At slow_cold it is about 1.2 kohm, and the batteries
still follow o1's last motion at the end of sampling (gate difference 14 mV against o1's 7 mV, hand
run of the settle deck): that part of the battery acts as a small offset at M2's input for one hold,
divided by the first stage's gain of about 120. A 32 um switch made the settle figure worse there
(1.19 against 1.02 mV, hand run); listed in signoff/pending (interface_aims).

**The o1 reset.** o1 now sits at 0.45 V at slow_cold (0.39 V before), where the 12 um transmission
gate's NMOS has little overdrive and its PMOS none: o1's difference was 27.6 mV at the end of
sampling (hand run of the settle deck). At 24 um it is 7 mV.

**Headroom of the stack, three attempts at vcm1** (headroom bench, schematic, margins of tail,
pair, PMOS cascode, NMOS cascode and load at slow_hot, the tightest corner):
1. vcm1 = vbcn less the Vgs of an NMOS follower at L = 0.2 um and 0.125 uA/um: the NMOS cascode kept
   Vgs(cascode) - Vgs(follower) - Vdsat, 48 to 61 mV at every corner on probe decks, but the PMOS
   cascode had 6.4 mV at slow_hot; the follower at four times the density gave 47 and 49 mV on the
   two cascodes at slow_hot but 23 mV on the NMOS cascode at fast_hot, where o1 sits 22 mV under
   vcm1 (the replica's error, replica_load_vds).
2. The midpoint of dp and vl (0.5): 41, 35, 30, 66, 43 mV, from the followers' DIBL; 0.46: 41, 36,
   44, 52, 42 mV.
3. 0.43 to 0.45 with the vcmi and vbcp diodes moved (3.15 um and 1.2 um at L = 0.2 um, with the
   cascodes) and the load replica's sink on nb6: the stack keeps 46.1, 33.8, 28.5, 54.8 and 47.1 mV
   (typ, slow_hot, slow_cold, fast_cold, fast_hot) with the outputs at full scale as well (own row
   stack_headroom). At ff, 1.08 V, 105 C the NMOS cascodes keep -1.3 mV (crossings below): o1's
   22 mV under vcm1 there and the input pair's 120 mV of margin, set by narrow diodes that track
   it differently over process, are left (pending crossing_fast_hot_low).

**The settling and Rz.** With M2 at its design current at every corner, gm2 at slow_cold is about
13 % higher than it was (1.19 mA there before), and the compensation zero moved: settle at
slow_cold read 1.02 mV with Rz = 150 ohm of rppd (0.50 mV before the change), and 0.50 mV with
M2 run at 1.19 mA in a hand run. The settle bench with Rz swept at each corner (hand runs) wants
a smaller Rz cold than hot. Attempts: Rz 125 ohm of rppd (slow_cold 0.03, slow_hot 2.73 mV); Cc
1.8 pF (pm_dm 67.8 degrees or more, but slow_hot 5.26 and slow_cold 2.62 mV); Rz as rppd in series
with rsil, whose 3100 ppm/K makes Rz rise with temperature: 65 with 83 ohm and 50 with 100 ohm (worst
0.79 and 1.15 mV at slow_hot); kept: 65 ohm of rppd and 75 ohm of rsil (settle 0.53, 0.30, 0.13, 0.07 and
0.88 mV, typ to fast_hot). The response overshoots by 1 to 4 % at typ and the fast corners
(pm_dm 62 to 71 degrees), which the model's settling does not carry (below).

**Other repairs.** The replica's tail and load as four instances each (review C5); the vbcp sink
XMNB3 and the vl sink on nb6, a diode at 0.5 uA/um (XMNB3 42 mV at slow_hot, was -28 mV); the
vbias2 amplifier's pair at 2.5 uA/um, so that its sources stay low enough for XMA2 (49 mV at
slow_hot); cmfb1's pairs at 120 um (its tails at slow_cold from -5.6 to -3.8 mV, still short).

**The model on the stage-interface circuit** (row model_sfdr, three attempts, `signoff sim
signoff/trecho.toml model` at five corners):
1. The decay time from the full-scale error 2 to 3 ns into the hold stopped the bench at four
   corners: the error now crosses zero in that window. tau is now the envelope's, from the last
   time the error is 15 mV or more to the last time it is 2 mV or more, over ln 7.5 (exact for a
   single pole, tests/test_parameters.py).
2. The fit then failed at slow_hot (the start term traded with the gain to 1.135) and at slow_cold
   (start_fraction at 1, the upper end of its range). start_fraction now runs to 2, a start beyond
   the final value as an overshooting loop makes, and the fit takes the first of the whole start
   term, the term without its delay, or none, that its gates pass. Every corner fits (31, 135, 42,
   11 and 32 uV rms), and model_sfdr reads 9.54, 7.87, 0.48, 0.88 and 10.20 dB (typ to fast_hot).
3. At typ and fast_hot the transistors' SFDR is HD2, -79.8 and -80.5 dBc on the extraction and
   -102 dBc on the schematic (`signoff sim ... sfdr --schematic`): the extraction's unequal outputs
   (131 against 140 fF) and pair drains (142 against 111 fF) turn the common mode's excursion into an
   even-order error at the read instant (the level bench's even part, -65 uV at 0.3 V, falls to -18
   uV without the outputs' wiring capacitance and to -1 uV without any, hand runs). A prototype with
   read-instant v^2 and v^3 terms fitted to the level bench put the model within 3.1 and 3.7 dB at
   typ and fast_hot (and 1.5 to 2.3 dB at slow_hot), not within 3 dB; it was not kept. Two circuit
   trials on copies, the sfdr bench at typ and fast_hot (extracted): the PMOS cascodes back at
   L = 0.13 um read HD2 -82.7 and -84.3 dBc, but t0_dm 50.4 dB at slow_hot; the core's channel lines
   of the outputs in a symmetric order (vdd, yp, outp, vss, outn, yn, vdd, which brings outp + yp
   and outn + yn within 2.3 fF, from 18 fF) read -81.3 and -81.8 dBc. Neither takes HD2 under the
   model's largest spur. The even read-instant term is Step 3's (review U6), and the core's symmetry
   goes with the core drawn again; model_sfdr stands in signoff/pending.

**Mismatch sets and the common-mode step.** `signoff sim signoff/trecho.toml function --corner
slow_hot,slow_cold --samples 30` (seeds 1 to 30, the offset row's): err_mv at most 4.06 mV (slow_hot,
sample 7) and 4.18 mV (slow_cold, sample 12), mean 1.90 and 1.99 mV; out_cm_err_mv at most 24.2 and
23.6 mV. Settling under mismatch at the slow corners is row settle_mismatch (README's run). The
cmstep bench at the five corners (`signoff sim signoff/trecho.toml cmstep`): 9.1, 9.4, 8.2, 6.6 and
12.0 mV 3 ns after a rising step, 12.1, 11.9, 10.0, 9.3 and 15.4 mV after a falling one, and 10.7,
11.0, 9.2, 7.9 and 13.8 mV in a hold without a step (typ, slow_hot, slow_cold, fast_cold, fast_hot):
the hold's own transient, larger than on the common-mode circuit (5.9 to 9.4 mV), and the 3 mV aim
is missed (cm_step_recovery). Read once in the settle deck at slow_cold (hand run, nodes saved):
vbias2 moves 0.35 to 0.37 V with each refresh and settles within the hold, vcm1 holds 0.438 V within
1.5 mV, and M2's gates' common mode follows vbias2 within 2 mV at the end of each sampling phase.

**Crossings** (`signoff run crossings/trecho_crossings.toml`, schematic, leaf cells as written,
2026-12-26; the loop and headroom benches again with `signoff sim crossings/trecho_crossings.toml
loop headroom` after the loop post read M2's current by name):

| row | typ | slow_cold | fast_hot_low | slow_hot_bcs | fast_cold_wcs |
|---|---|---|---|---|---|
| function (mV) | 0.595 | 1.168 | 1.011 | 1.195 | 0.353 |
| sfdr (dB) | - | - | 86.12 | - | - |
| settle (mV) | - | - | 0.137 | - | - |
| inl (mV) | - | - | 0.051 | - | - |
| early_gap (ps) | 207.1 | 270.0 | 216.9 | 288.8 | 161.2 |
| nonoverlap (ps) | 160.3 | 344.9 | 145.4 | 302.0 | 80.1 |
| pm_dm (deg) | 71.8 | 75.5 | refused | 68.5 | 75.2 |
| pm_cm1 (deg) | 77.9 | 80.1 | refused | 76.6 | 79.5 |
| pm_cm2 (deg) | 73.1 | 72.8 | refused | 72.6 | 72.9 |
| t0_dm (dB) | 56.0 | 55.7 | refused | 52.0 | 58.6 |
| stack_headroom (mV) | 46.1 | 28.5 | -18.5 | 33.8 | 54.8 |
| headroom (mV) | -40.1 | -3.8 | -146.4 | -65.3 | -28.7 |
| p1s_ron (ohm) | 60.7 | 52.6 | 71.3 | 57.4 | 69.3 |
| bootsw_stress (mV) | -7.6 | -59.1 | -4.9 | -7.6 | -4.6 |

At fast_hot_low the loop bench refuses: M2's gates sit 3.3 mV off vbias2 through its 10 Mohm (gate
leakage of 0.33 nA; in operation the refresh resets it every cycle). The function, sfdr, settle and
INL rows hold at every crossing.

## No current without bias, and power-down

Without bias every tail was off, o1 had no DC path and fell, and M2, the nr2 replica and the
o1-fed sinks conducted together: 10.7 mA at typ and 25.1 mA at fast_hot with 1 nA into ibias,
against 5.8 mA in operation. The IP also had no way to be turned off. Figures in this section are
from `signoff sim signoff/trecho.toml BENCH --corner ...` on the extracted core, 2026-12-26, on the
circuit named in each paragraph; the rows of the final circuit are in the README's run.

**What was built.**
- trecho_wake, a new cell beside the bias. A copy of ibias (XMDT, a quarter of the reference
  diode's finger) pulls nok down against a weak PMOS, so the detector is held on by
  default. Sized for about 8 uA, it releases at 10.6 uA (slow_hot) to 26.0 uA (fast_cold) in its
  block bench (benches/blocks/wake.sp, own row wake_release: at most 42.5 uA, row ibias_low's
  current): the weak PMOS conducts two to three times what its size suggested. Nothing
  in it feeds back onto ibias, so it cannot hold the IP off with the bias there. awake =
  NOR(nok, pd) and sleep = /awake drive every pull. pd also clamps ibias to vss with a 2 um NMOS
  (13 to 25 mV at 50 uA over the corners, block bench), so the user's source has a path.
- Off-state pulls, all small and off in operation: vbtp and vbcp to vdd, nb6 and vbcn to vss, in
  the bias; vbias2 to vdd (4 um), and the vbias2 replica's drain d2 to vdd; o1p and o1n to vdd
  (0.5/2 um, slow) and both M2 gates to vbias2 (2 um), in the level shift; nr2 and both outputs to
  vss in ota2; vcmc2 to vss in cmfb2.
- An input gate in the clock generator: while asleep a transmission gate cuts clk off and cki is
  held at vdd, so the generator rests in the sampling state (p1 and p1e high, p2 low) and no node
  after the pin toggles with clk running.
- The unused p1eb inverter is gone: its input p1e is the generator's fastest edge, and its
  floating output overshot vdd by 120 mV at slow_cold on every cycle.

**The stress reader.** measure/stress.py reads the whole IP's transient (`write stress.raw`) with
the expanded netlist (`listing expand`) and gives each device's largest voltage across two
terminals, with the bootstrap block bench's rule (gate-drain, gate-source, drain-source, the MIM's
plates, gate-bulk while the channel is not inverted). Its first run counted the extraction's wire
couplings, bare-valued capacitors between a boosted gate's wire and a clock line, at 1.81 V: it now
counts the kit's capacitors only. On the bootstrap block bench it reads the deck's own figure to
within 1 uV (a hand run of the deck with the two lines added).

**Attempts on the stress rows.** nobias_stress and pd_stress ask for no more than vdd across any
device from 0.5 ns before the step to the end of the run.
1. First cut (M2's gates pulled to vdd by 1 um PMOS, o1 by 1 um, NOR stacks in the clock generator
   and the wake cell): -314 mV at typ in power-down. The wake NOR's inner node fell with awake when
   pd rose and pulled the weak nok to -0.31 V through the PMOS gate; o1 rising carried M2's gates
   to 1.312 V through the batteries (the review's kick over vdd); d2, left floating, followed
   vbias2 to 1.329 V.
2. o1's pull slowed to about 8 uA and the gates' pulls made several times as strong; 50 fF on nok;
   d2 pulled to vss: -162 mV at fast_cold. The clock generator's NOR kept a node of its PMOS stack
   floating while asleep, and sleep's edge pushed it to 1.48 V (1.60 V with the other order of the
   stack, from clk's edges); d2's fall kicked ibias to -83 mV through XMNB5's gate.
3. The input gate in place of the NOR; 100 fF on awake and on sleep; d2 to vdd; M2's gates to
   vbias2 with their well on vbias2: -93.2 mV (nobias, fast_hot, clk stopped high) and -77.7 mV
   (power-down, typ, clk running), on the circuit before p1eb's inverter went.
What remains is mostly the clock generator's own edges, which overshoot vdd by about 60 mV on every
cycle in operation as well (the bench prints the same figure in operation before the step, -61 to
-65 mV at typ and the fast corners, -123 mV at slow_cold with p1eb); the clk pin's overshoot from the
bench's driver (up to 78 mV) reaching the input gate's NMOS while asleep; and, at fast_hot with the
clock stopped high, 1.41 V gate to bulk on xmg1, the output reset's gate pull-down device, while the
outputs fall to vss under the boosted switch. Pulling the outputs down slowly (0.5/2 um) made that
worse (1.50 V at fast_hot, 1.31 V at typ), since the switch stays in that state longer: the pull is
back at 4 um. Both rows stay pending with these figures.

**A leak onto the floating gate.** M2's gates float in hold, and the loop bench pins them through 10
Mohm. A 4 um PMOS from each gate to vdd leaked 2.4 nA at fast_hot (24 mV through the 10 Mohm); to
vbias2 with its well on vdd, 57 pA (2.47 mV, over the bench's 2 mV). With the well on vbias2 as well
the pull sees neither a Vds nor a reverse-biased junction in operation: 1.89 mV at fast_hot, as
before the pulls.

**Figures** (standby bench, 2026-12-26, circuit before p1eb's inverter went, current averaged 1.5 to
2 us after the step):

| supply current, uA | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| bias cut, clk stopped low / high | 0.26 / 0.26 | 0.84 / 0.84 | 0.13 / 0.13 | 0.15 / 0.15 | 10.40 / 10.33 |
| power-down, clk stopped low / high / running | 0.25 / 0.25 / 0.26 | 0.86 / 0.86 / 0.86 | 0.11 / 0.11 / 0.11 | 0.14 / 0.14 / 0.14 | 10.78 / 10.71 / 10.75 |

The current is still falling there: at typ 0.65 uA at 1 us and 0.23 uA at 2 us, as the last nodes
leak to their rails; CI's rows read it from 0.9 to 1.2 us. At fast_hot it is the kit's leakage,
about 10 uA. The late bias's start: 0.13 mV at slow_cold and 2.41 mV at fast_hot, the 20th hold
after the bias arrives; while the IP waits, 1.3 and 11.6 uA. Wake from power-down: the 50th hold
within 0.005 mV of the 55th at typ, slow_cold and fast_hot (the circuit settles within the first
few holds: 1.63, 0.68 and 2.19 mV from the input, its static error).

**Crossings.** At ff, 1.08 V, 105 C the bias cut leaves 9.11 uA; at ss, 1.08 V, 105 C with
best-case passives 0.74 uA; at ff, 1.32 V, -40 C with worst-case passives 0.17 uA. The late
bias's start reads 0.83, 1.05 and 0.21 mV there (`signoff sim crossings/trecho_crossings.toml
standby latebias`, leaf cells as schematics, the 2 us deck).

**The final circuit** (the README's run at b932e70; current from 0.9 to 1.2 us): the bias cut leaves
0.58 and 0.59 uA at typ with clk stopped low and high, 0.30 at fast_cold and 10.76 and 10.69 uA at
fast_hot; power-down 0.54 uA at typ and 11.1 uA at fast_hot, the same with clk running. The slow
corners (`signoff sim ... standby`, same circuit): 1.29 uA at slow_hot and 0.35 at slow_cold
without bias, 1.25 and 0.31 in power-down. The stress figures are in signoff/pending. The late
bias's start reads 0.13 and 2.41 mV, the wake-up 0.001 and 0.003 mV against the 51st hold.

**Waveforms read** (the README's run, standby bench at typ, bias cut mid-hold with clk stopped low,
from its stress.raw): before the cut the outputs' common mode sits at 0.602 to 0.609 V at the
sampling and read instants, the summing nodes' at 0.48 to 0.50 V, o1's at 0.47 V beside vcm1's 0.467
V, vbias2 and M2's gate at 0.58 V and vbtp at 0.707 V; P1c's boosted gate reaches 1.758 V and P2's
1.78 V. After the cut, awake passes vdd/2 about 13 ns later; vbtp and vbias2 reach vdd, and vbias2
and M2's gates sit 4 to 8 mV over it from 60 to 200 ns while o1 rises (the slow pull's current
through the batteries and XMOB) and at vdd by 1.2 us; the outputs reach vss by 60 ns; the summing
nodes follow vcmi up to 0.87 V and o1 to 1.19 V; vcm1 keeps 0.47 V on its capacitor with both
followers off; P1c's boosted gate, held on in the sampling state, leaks from 1.754 to 1.747 V over
1.1 us.

**Mismatch at the slow corners.** The function bench with 10 fixed-seed mismatch samples at
slow_hot and slow_cold (`signoff sim signoff/trecho.toml function --corner slow_hot,slow_cold
--samples 10`, 2026-12-26): err_mv 0.82 to 3.45 mV (sigma 0.80) and 0.38 to 4.65 mV (sigma 1.40).
The row function has no mismatch, and each sample's error carries its offset (row offset, sigma
1.42 and 1.68 mV there), which the flash's calibration sees as a fixed offset. The output common
mode in the same samples reads 10.7 to 24.8 and 8.9 to 21.6 mV against 30; the gaps stay over 336
ps. The settle bench's 30 samples at both corners are row settle_mismatch, in CI.

## Switches and clocks

**Plain P1s at a fixed vcmi of 0.25 V left the stage no room** (a case of the second review).
o1 rises with the supply while the pair's source was tied to a fixed vcmi. Fix: vcmi from a
replica, vcmi = vdd - V_T - Vsg1, so the tail always has V_T; it runs 0.28 V (slow_cold) to 0.63
V (fast_cold). P1s across switch 40 um: 46..62 ohm over the corners (headroom bench, at most 100).

**Bootstrap stress at turn-off.** The gate pull-down xmg1, gate at vdd, conducts only once its
source is below vdd - Vt, so as the top of the stack it saw V(a) + V(cap) - vdd + Vt: 1.17 V in the
on phase and 1.43 V at turn-off at slow_cold (block bench). Fix: xmg1's gate on t, which follows g
while the switch is on and is back at vdd in the off phase, and a cascode xmg3 (gate vdd) below
it; xmb 3 to 6 um, xmz 0.5 to 1 um and xmk2 1 to 0.5 um, so that xmp turns off sooner at turn-off
and bp no longer falls 30 mV below vss. The block bench now takes every device and terminal pair
(gate-drain, gate-source, drain-source, the capacitor's plates, gate-bulk while the channel is not
inverted; junctions printed apart) and prints stress_margin_mv. Worst pair before and after:
1.377 to 1.222 V (typ), 1.427 to 1.160 V (slow_cold), 1.351 to 1.105 V (slow_hot), 1.360 to
1.339 V (fast_cold); Ron and turn-off no worse, turn-on 7..8 % slower. Still open (own row
bootsw_stress, pending): bp dips about 80 mV below vss at turn-on with a = 0.3 V at slow_cold
(the kick lifts g only to vdd - Vt, so t charges g before xmi conducts), and each rising phi edge
couples 10..30 mV above vdd into z. Tried without success: a wider xmi, a slower fall of z, a
narrower xmp, a phi-gated device from bp to a (t_on 259 ps), no xmk1 (t_on 1.4 ns). Gate-to-bulk
is counted only where the channel is not inverted: in the depletion window the oxide sees about
0.5 V, not V(g) - V(vss).

**The phi edge in z.** With xmk1p at 2 um the rising phi pushed the channel charge of xmz (still
on) and the overlap of xmk1 into z faster than the falling phib on xmk1p drew it out, and z rose 10
to 30 mV above vdd while bp dipped about 10 mV below vss: z to bp of xmk1, xmk1p and xmk2 was the
worst pair at typ, slow_hot, fast_cold and fast_hot. Block bench, stress_margin_mv at typ,
slow_hot, slow_cold, fast_cold, fast_hot (`signoff sim signoff/trecho_schematic.toml bootsw`):

| cell | typ | slow_hot | slow_cold | fast_cold | fast_hot | t_on, t_off fast_hot (ps) |
|---|---|---|---|---|---|---|
| before (xmk1p 2 um, xmz 1 um, xmk2 0.5 um) | -22.3 | -25.3 | -79.8 | -19.4 | -15.8 | 70.4, 87.7 |
| xmk1p 4 um | -8.6 | -9.1 | -70.6 | -5.2 | -4.0 | 68.3, 87.1 |
| xmk1p 5 um, xmz 0.75 um | -9.3 | -9.7 | -68.2 | -4.2 | -4.0 | 67.5, 89.8 |
| xmk1p 6 um, xmz 0.75 um, xmk2 1 um | -9.8 | -10.2 | -60.4 | -3.2 | -4.0 | 67.7, 94.7 |
| xmk1p 7 um, xmk2 1 um (kept) | -7.6 | -8.5 | -59.1 | -3.2 | -4.0 | 67.7, 91.5 |

With xmk1p at 4 um z still rose 3 to 7 mV above vdd. At 5 um and more z lagged bp when bp leaps to
a at turn-on (a = 0.9 V, slow_cold), because the wider xmk1p loads z: t - z reached 1.092 V with
xmk2 at 0.5 um (1.064 V before), 1.088 V with xmk2 at 1 um and xmk1p 7 um. xmz at 0.75 um instead of
1 um cut the coupling but slowed z's rise at turn-off, so t_off grew 8 % at fast_hot (94.7 against
87.7 ps); a wider xmk1 (2 um) turned on faster (163.8 against 182.5 ps at slow_hot) but coupled more
and bp dipped 13 mV below vss at slow_hot. Kept: xmk1p 7 um and xmk2 1 um. z to bp at a phi edge is
now within vdd at every corner (at most vdd + 0.0 mV, from vdd + 15.8..31.7 mV). Ron at 0.3, 0.6
and 0.9 V within 0.2 % (headroom bench), t_on 1 to 4 % faster, t_off 1 to 4 % slower (typ 82.7 to
84.0 ps, slow_hot 110.1 to 111.6, slow_cold 83.8 to 85.0, fast_cold 67.0 to 68.4, fast_hot 87.7 to
91.5). The wider xmk1p loads phib: on the drawn core the function bench's nonoverlap went from
180.3 to 166.4 ps (typ) and 105.5 to 94.9 ps (fast_cold), early_gap from 485.5 to 500.7 and 327.5
to 338.6 ps, err_mv 1.504 to 1.499 and 1.297 to 1.290.

What still puts more than vdd across a device (own row bootsw_stress, pending), worst pair of each
event: bp below vss at turn-on with a = 0.3 V at slow_cold (phi to bp of xmk1, 59.1 mV over vdd);
bp below vss after turn-off, while g's pull-down still draws t through xmp (phib to bp of xmb and
xmk1p, 2.9 to 11.9 mV); g below vss while a falls at 0.6 V/ns in the off phase, through the overlap
of xmn and xmi into the pull-down stack (z to g of xmp, g to vdd of xmc, 3.2 to 5.3 mV); the main device xmn, gate to
b, at turn-on with b 0.6 V below a at slow_cold (7.5 mV, 7.8 before); xmp, t to z, at the same
turn-on (7.5 mV at slow_cold, 15.9 mV under vdd before: z lags bp behind the wider xmk1p); t to bp across xcb when the
kick starts (1.4 to 2.2 mV, as before); z above vdd at turn-off (1.2 to 2.1 mV, as before).

**More hold time from the clock path.** At slow_hot the output started to move about 0.85 ns after
clk fell, while the early gap was 695 ps against the 50 ps it needs. Three recorded attempts at the
clock generator (function and settle benches, extracted, 2026-12-25; clk to p2 from its block bench):
a2 and a3 taken out of the chain from a1 to p1 (clk to p2 at slow_hot 856 to 739 ps, settle 1.485 to
1.596 mV: worse, the 4 ns read then sat on an overshoot); and a wider a1 and NOR1 pull-down (659 ps,
1.575 mV); and a wider b1 and p2 driver (639 ps, 1.430 mV, kept). The bootstrap cell's wider xmk1p
then loaded p1b, P1c opened later and nonoverlap fell to 48.8 ps at fast_hot: the p1b driver and its
stage went to 5/14 um and 2/5 um (nonoverlap 105 ps there), and the p1 path to 3/8 um and 12/30 um so
that p1 releases NOR2 sooner. On the final circuit the early gap is 212 to 456 ps (at least 150 ps,
the aim, at every corner) and nonoverlap 82 to 400 ps; settle at slow_hot 0.23 mV. The planted clock
fault (the second NOR fed back from p1e) reads nonoverlap 23.6 ps at fast_cold and -7.8 ps at
fast_hot in a patched copy (-15.5 ps at fast_hot in the README's signoff run, two corners under
50 ps) and is caught there; before, it read below 50 ps at every corner.

**Boosted gates and bias nodes, read once.** Hand runs of the function deck at slow_cold and
fast_hot, every node below saved: P1c's gate gcp sits 0.96 V (slow_cold) and 1.15 V (fast_hot)
above its input in the on phase, 0.89 and 0.87 vdd; P2's gate g2p 0.97 and 1.15 V above outp in
hold. P2's gate is still rising 1 ns after clk falls at slow_cold (0.36 V at 36 ns), the slowest
turn-on of the switches. vbtp, vbcp and vbcn move 5.5, 10.7 and 8.6 mV peak to peak with the clock
at slow_cold, 9.3, 22.2 and 11.8 mV at fast_hot, and vcm1 6 and 10 mV; their means sit at the
operating points of the loop bench.

**A switch that locked off.** With xmg1's gate on t, a discharged bootstrap capacitor (t low while
g is high, as at a transient's DC operating point) kept xmg1 off, so g never fell and the charge
device xmc never recharged t: in an offset sample at slow_cold P2 on the n side stayed off, the
loop was open and the offset read 270 mV. Fix: a weak keeper xmg4 (0.5 um, gate vdd) beside xmg1,
which pulls g down in the off phase whatever t is; stress, Ron and timing unchanged (block bench).

## Crossings

`make crossings` (crossings/trecho_crossings.toml, outside CI) runs each block's shortest bench on
the schematic, leaf cells as written (no wire-load estimates), at the crossings the ranges allow:
slow and cold (ss, 1.08 V, -40 C, wcs); fast and hot at the low supply (ff, 1.08 V,
105 C, bcs); slow transistors with best-case passives (ss, 1.08 V, 105 C, bcs); fast transistors
with worst-case passives (ff, 1.32 V, -40 C, wcs). At fast_hot_low, where the PMOS cascodes leave
saturation (third review, T13), it also runs the sfdr, settle and ramp benches. Every figure of
this table is schematic. Run of 2026-12-26 on this README's circuit (`signoff run
crossings/trecho_crossings.toml -j 4`, 804 s of wall time beside other runs); the loop figures are
read from the same run's folders, because the row is void where fast_hot_low refuses. The last row
is the drawn core's extraction, row settle_slow_hot_bcs of signoff/trecho_crossing.toml (`signoff
sim signoff/trecho_crossing.toml settle`, 2026-12-26), which CI runs:

| row | typ | slow_cold | fast_hot_low | slow_hot_bcs | fast_cold_wcs |
|---|---|---|---|---|---|
| function (mV) | 0.620 | 1.335 | 1.007 | 1.192 | 0.378 |
| sfdr (dB) | - | - | 84.81 | - | - |
| settle (mV) | - | - | 0.127 | - | - |
| inl (mV) | - | - | 0.062 | - | - |
| early_gap (ps) | 191.6 | 249.1 | 201.6 | 265.3 | 152.3 |
| nonoverlap (ps) | 136.5 | 294.2 | 125.2 | 260.4 | 63.7 |
| pm_dm (deg) | 74.0 | 77.7 | refused | 70.3 | 77.7 |
| pm_cm1 (deg) | 78.3 | 80.5 | refused | 76.9 | 80.0 |
| pm_cm2 (deg) | 73.0 | 72.6 | refused | 72.6 | 72.7 |
| t0_dm (dB) | 56.0 | 55.7 | refused | 52.0 | 58.6 |
| stack_headroom (mV) | 46.1 | 28.5 | -18.4 | 33.8 | 54.8 |
| headroom (mV) | -40.1 | -3.8 | -146.4 | -65.3 | -28.7 |
| p1s_ron (ohm) | 60.7 | 52.6 | 71.3 | 57.4 | 69.3 |
| bootsw_stress (mV) | -8.1 | -55.3 | -4.9 | -7.9 | -4.8 |
| clkgen early at vdd/2 (ps, block bench, no row) | 70.8 | 110.0 | 74.2 | 112.9 | 47.0 |
| clkgen nonoverlap2 (ps) | 138.8 | 223.6 | 136.4 | 218.1 | 92.6 |
| clkgen p2 window (ns) | 4.86 | 4.78 | 4.86 | 4.78 | 4.91 |
| nobias_current (uA) | 0.54 | 0.31 | 9.76 | 1.04 | 0.41 |
| late_bias_startup (mV) | 0.45 | 0.92 | 0.81 | 1.01 | 0.22 |
| settle, extracted core (mV, row settle_slow_hot_bcs) | - | - | - | 1.274 | - |

Every function, switch and clock row holds at every crossing, and sfdr, settle and INL hold at
fast_hot_low although the PMOS cascodes there are 105 mV out of saturation. At fast_hot_low the
loop bench refuses (M2's gates 3.3 mV off vbias2 through its 10 Mohm, the gates' leakage). Not met,
and listed in signoff/pending: headroom (at fast_hot_low the replica's NMOS cascode XMNCR and
cmfb1's diode cascode XMC3, diode cascodes by design, and the PMOS cascodes; see the headroom
notes), stack_headroom at fast_hot_low (crossing_fast_hot_low) and the bootstrap stress (its own
row).

**Settling at slow transistors with best-case passives, extracted.** The crossing runs above keep
the leaf cells as schematics, and at slow_hot_bcs only the function bench ran, whose 4.7 mV the
fault stayed under. The settle bench at ss, 1.08 V, 105 C with res, cap and hbt bcs on the drawn
core's merged extraction read 3.03 mV (rising 3.01) against 2.3 mV, where the same deck read 0.29
mV with the core as its schematic and 0.54 mV at slow_hot (worst-case passives), extracted. The
hold slewed, overshot by about 10 mV at 3.5 ns, and the read instant fell on the overshoot's way
down. Hand runs of the row's deck with the extracted netlist edited (2026-12-26) gave the causes.
- P2 turned on 0.23 ns later than on the schematic (g2p through 0.9 V 1.07 ns after clk against
  0.84). The clock drivers were sized for 20 fF of wire, and the drawn core puts about 230 fF of
  wiring on p1, 175 on p1b, 130 on p2 and 110 on p2b: p2 rose about 110 ps later. Inside each bootstrapped
  switch z carries about 30 fF of wiring, and its 1.5 um pull-down took 230 ps to bring it down
  (about 100 ps on the schematic): g2p about 120 ps later again.
- With Rz and Cc both at their low corner the loop has less phase: 63.3 degrees at 233 MHz
  (loop bench, extracted) against 68.5 on the schematic and 70.5 at slow_hot, extracted. Rz 12 %
  and 25 % higher read 2.27 and 1.51 mV there, but 1.08 and 2.56 mV at slow_hot, where both
  passives are high and the step then creeps in (before the clock and switch steps below).
- Each wiring net alone at a tenth of its extracted capacitance read: summing nodes 0.64 mV, P2's
  internal nets 1.45, o1 1.46, the Cs bottom plates 1.60, the outputs 1.74, the loop-break stubs
  x1 and y 1.86. Those belong to the core drawn again (core_floorplan in signoff/pending).

Three steps, each run on the row's deck, took it under the limit:
1. The clock drivers for the extracted loads: p1's stage and driver twice as wide, p2's likewise,
   NOR2's pull-up from 12 to 20 um, and p1b's driver and its stage with them: 2.28 mV (p2b's driver
   then at 3 and 8 um). Without p1b's the nonoverlap at fast_hot fell to 23.9 ps (function bench,
   hand run).
2. The bootstrap's z pull-down, xmk1 and xmk1p, from 1.5 and 7 um to 3 and 14 um, in the ratio that
   cancelled the phi edge in z: 1.91 mV (p2b's driver then at 6 and 16 um).
3. Rz 12 % larger (140, 156 and 176 ohm at -40, 27 and 105 C): 1.44 mV, and 1.27 mV with p2b's
   driver back at 2 and 5 um: a wider one loads n2 and delays p2 more than its own faster edge
   gains, and p2b now falls about 250 ps after p2 rises on the extracted core. The loop there reads
   64.8 degrees at 234 MHz, SFDR 67.2 dB and INL 0.28 mV (extracted, `signoff sim` of a scratch
   copy of the configuration with the loop, sfdr and ramp benches).

With all three, g2p passes 0.9 V 0.91 ns after clk (0.16 ns sooner) and peaks at 1.68 V (1.69
before); z peaks 25 mV over vdd (20 mV before); hand run of the row's deck with the clock and switch
nodes saved. The same deck with the common modes and control nodes saved, read from 4 ns to the end
of each 40 ns hold: the outputs' common mode 0.604 to 0.616 V, ending at 0.605 V; o1's 0.418 to
0.427 V; M2's gates' 0.411 to 0.420 V; the summing nodes' 0.319 to 0.329 V against vcmi at 0.333 to
0.335 V; vcmc1 0.339 to 0.343 V and vcmc2 0.487 to 0.499 V. None drifts through the hold.

What it costs, from the README's run of the mended circuit against the power-down circuit's:
nonoverlap at fast_hot 89.4 to 63.7 ps (and 80.1 to 63.7 ps at fast_cold_wcs, crossings run);
bootsw_stress at slow_hot -8.5 to -12.1 mV (schematic block bench, still pending); settle at slow_hot
0.54 to 0.76 mV and settle_mismatch there 1.33 to 1.83 mV; function at slow_hot 0.82 to 2.00 mV and
at slow_cold 0.73 to 1.40 mV, where the read value now approaches the held level from below instead
of swinging past it, so the static error of about 1.3 mV (held against sampled, 4.5 to 4.9 ns into
the hold, hand run at slow_hot) shows in full. Gained: settle at fast_hot 1.01 to 0.74 mV, ibias_low
at slow_hot 1.72 to 0.10 mV, HD2 at typ -79.4 to -80.9 dBc, and model_sfdr now met at slow_hot and
slow_cold (2.26 and 1.56 dB).

Beyond the row, from the same day's runs of the mended circuit (extracted):
- 10 mismatch samples at slow_hot_bcs (`signoff sim signoff/trecho_crossing.toml settle --samples
  10`): 0.42 to 1.71 mV (sigma 0.36).
- The function bench with 10 mismatch samples at slow_hot and slow_cold (`signoff sim
  signoff/trecho.toml function --corner slow_hot,slow_cold --samples 10`): err_mv 1.87 to 4.32 mV
  (sigma 0.80) and 0.96 to 4.77 mV (sigma 1.28), against 0.82 to 3.45 and 0.38 to 4.65 mV on the
  power-down circuit. Each sample carries its offset (row offset, sigma 1.41 and 1.68 mV there); row
  function has no mismatch. The gaps stay over 259 ps, and the output common mode reads 9.7 to 23.5
  mV against 30.
- With 42.5 uA into ibias at slow_hot_bcs (`--at ibias=42.5u`) settle reads 4.14 mV (6.93 mV on the
  power-down circuit, hand run), and 30 mismatch samples at fast_cold with 42.5 uA read 0.34 to 2.96
  mV, mean + 3 sigma 3.05 mV (samples 17, 1 and 3 read 2.96, 2.49 and 2.49 mV, against 3.98, 3.44
  and 3.36 mV on the power-down circuit, hand runs); the loop rings there by about 4 mV at 3.5 to
  3.8 ns. No row holds either case (ibias_low runs 42.5 uA without mismatch at the five corners,
  settle_mismatch the slow corners at 50 uA); both stand in signoff/pending
  (settle_low_bias_crossing).

**The clock generator's block bench found no operating point at slow_cold.** Gmin and source
stepping and ngspice's transient fallback failed with its six switch loads. Cause: the sampling
network's summing nodes touch only capacitors and the off P1s in hold, and at slow_cold the off
switches leak too little to set them. Fix: 10 Mohm from each summing node to vcmi, as the
whole circuit's benches have (lib/opstart.spice), and a first guess of the hold state; either
alone still failed. The slow_cold column above is from the rerun of the clkgen bench at every
crossing after the fix (`signoff sim crossings/trecho_crossings.toml clkgen`, 2026-12-25); the
other columns read the same as before it. Rz gm2
(R11) was not computed; the differential margin at slow_hot_bcs, the crossing R11 names, is 71.9
degrees.

## The drawn core

**How it is drawn.** layout/trecho_core.py places the kit's PCells one at a time. The Cs array is
one 6 x 6 grid of 8.1 um cap_cmim units, a 4 x 4 checkerboard core (which mirrors onto itself with
the sides exchanged, so both sides share the centroid) and 20 dummies with both plates on vss; top
plates reach TopMetal1 tracks in the column gaps over grounded Metal5, with a grounded shield
between the two tracks on the axis. The input pair is two rows of 16 + 2 dummies, ABBA and BAAB, on
one n-well at the tail node with an N+ ring on ts and a P+ ring outside. The other blocks are drawn
from their cells' device lists as rows, like devices paired and mirrored about the block's axis,
each net on one Metal3 track a side and Metal4 straps where a net is used on both sides; the blocks
meet across a Metal4 channel. Clock lines run at the top of the channel, away from the summing
nodes. Area 487 x 347 um (signoff figure 1.72e5 um2) when first drawn; 474.5 x 430.6 um (2.04e5 um2) with the
replicas and the transmission-gate reset of the five-corner circuit (README).

**Failures met while drawing.** Via arrays over 3 x 3 need 0.29 um space (V3.b1, V4.b1). Single
pmos PCells at 1.2 um pitch left 0.03 um pSD gaps: one pSD rectangle a row. A gate riser's via past
the end of its bus (M2.c1): buses extended. `klayout -zz -r` exits 0 on a SystemExit with text:
the script writes to stderr and exits 1. Top-level LVS found 115 nets for 85: the switch's guard
ring drew pSD past the track ends and the core met the tracks at the cell's box; each block now
records where its tracks end. sump coupled 9 fF to p1e after mirroring (XS1P right of the axis,
the array's sump exit left): XS1P moved left. Supplies drawn 0.4 um wide gave an estimated 250 mV
drop along the channel: 3 um supply lines, 1 um source and drain lines on devices of 60 um or more.

**Open in the layout.** The two CMFB cells are each mirror-symmetric but sit left and right of
ota1, not about the core's axis; the Cs array's sump and sumn collectors sit at different heights,
so sumn carries about 6 fF more wiring than sump; P1s's across switch (ng = 8) puts 1.26 fF of p1e
on sump and 1.87 fF on sumn; resistance is not extracted (C only) and the supply drop to ota2 is a
hand estimate of about 10 mV. The layout script reads each block's devices from the cells'
schematics when it runs, so a size changed there is drawn at the next `make layout`.

**What extraction cost.** Wiring on the summing nodes is about 122 fF against the 10 fF estimate,
o1 about 149 fF against 10 fF, the outputs about 123 fF against 30 fF. Cp rose from 321 to 370 fF
and beta fell from 0.71 to 0.68 (noise bench, typical). The common-mode loops lost 8..12 degrees
(pm_cm2 53.9 degrees at fast_cold with the feed-forward capacitors of attempt 7 above), which
CMFB2 at twice its current took back. Halving CMFB2 instead gave 39.7 degrees.

**Magic's extraction splits every finger.** The extracted netlist has each finger of a device as a
device of its own (774 MOS devices for the schematic's 152), which made every transient about 2.5
times slower (sfdr at typical over 720 s against 330 s). Fix: layout/merge_fingers.py gives each
schematic instance its fingers back as one device (width, junction areas and perimeters summed,
ng the count), keeps separate instances separate (each keeps its own mismatch draw), copies every
capacitor, and fails where the finger counts differ; signoff takes it as the project's extraction
(`extracted`), which it checks against the schematic. On the loop bench at typical the merged
netlist reads 1 to 4 degrees more common-mode margin than the split one: a multi-finger device is
modelled with its shared diffusions, each split finger as a lone device.

## The behavioural model

model/trecho_model.py holds one sample a clock: the differential input's level v and slope s at
the sampling instant (plus a jitter draw) set the settled value, offset + gain v + pedestal(v, s);
the hold starts from start = start_fraction (v + s start_delay) and settles toward it by
dy/dt = SR tanh((final - y) / V_lin), V_lin = SR tau (slewing for large errors, a single pole for
small ones), read 4 ns into the hold; then input-referred noise. The command bench model
(model/bench.py) sets the parameters at each corner from three block benches and takes row
sfdr's tone on the transistors, which the parameters never see (since the power-down pass the two
benches share one run of the tone at each corner):

| block bench | parameters | CPU at typ |
|---|---|---|
| benches/model/levels.sp, written by model/levels.py: 15 stretched holds, 9 flat levels and 3 levels with a slope of +-0.09 V/ns | pedestal (least squares of the settled values on 1, v, v^2, v^3, s, v s, v^2 s); offset, gain, start_fraction, start_delay, V_lin and the settling factor K = exp(-settle_time / tau) (least squares of the values at the read instant); tau (decay of the full-scale error 2 to 3 ns into the hold) | 44 s |
| benches/noise.sp | noise: .noise in hold plus the sampled kT/C, the noise row's estimate | 4 s |
| benches/model/jitter.sp | jitter: .noise of each stage of the clock path to p1e at its trip point over its slope on the edge, an upper bound (the deck's header says by how much) | 2 s |

**The first model, settling from the reset, missed the slow and fast corners.** With settled()
starting at 0 V and (V_lin, K) fitted to the settling error against the settled value, the model
read 75.6, 55.5, 55.9 and 95.4 dB (typ, slow_cold, slow_hot, fast_cold) against the transistors'
75.4, 61.1, 60.4 and 85.8 dB, and missed the held values at the read instant by up to 630 uV
(hand runs of the level deck with each corner's header and netlist as signoff writes them, and of
the fit on their records). Cause: the flip-around hold does not start from the reset. When P2 flips the
capacitors, the output leaps toward the input that P1c left on their top plates, which is the
input some 0.1 to 0.2 ns after the sampling instant, so a sample with a slope settles a different
step than a flat one with the same final value: at slow_cold, 0 V with -0.09 V/ns (final
-18 mV) left 219 uV at 4 ns, a flat -75 mV only 188 uV. The error at 4 ns also changes sign
with level at typical (a small linear overshoot against the slewing's growth), which a settling
from 0 V cannot make. Fix: the start term, and offset, gain, start and settling fitted to the
values at the read instant, the pedestal to the settled values. The rms misfit fell to 11, 52, 77
and 8 uV, and the model read 75.37, 60.20, 59.30 and 85.53 dB against 75.44, 61.13, 60.39 and
85.78 dB (model_sfdr 0.06, 0.93, 1.09, 0.26 dB; `signoff sim signoff/trecho.toml model`,
2026-12-25). The fit is an effective one: at fast_cold, where the settling at the read instant is
linear, it takes start_fraction to zero and V_lin to 87 mV; elsewhere V_lin comes out at 2 to
9 mV, the size at which the settling stops being linear at the read instant, not the amplifier's
slew rate in the large.

What dominates, from the same runs: HD3 sets the SFDR at every corner on the transistors and in
the model. The settled values alone (static curve and the input switch's tracking, the pedestal's
terms) give 100, 89, 94 and 95 dB: the spur comes from the settling at the read instant, whose
error grows faster than the step. The transistors' HD2 at slow_cold and slow_hot (-68 and -65 dBc)
comes from a negative step settling more slowly than a positive one; the model's settling is odd,
and its HD2 (-65, -63 dBc) comes from the pedestal's even terms through the settling.

**The tone's step.** TMAX 200 and 400 ps on the sfdr deck at typical (hand runs of the deck with
the corner's netlist) took 288 and 287 s of CPU against 292 s at 100 ps, and read 77.01 and 75.26
dB against 75.44 dB: ngspice's error control, not the output step, sets the time points, and an
HD3 near -75 dBc moves by about 1.5 dB with them. The deck keeps its 100 ps.

**The fit's gates and the start term.** The fit now fails on an rms misfit above 0.05 LSB
(234 uV), a gain outside 0.95 to 1.05, or a parameter within 1 % of an end of its range, and every
parameter of the model is required. On the five-corner circuit the settling at the read instant is
linear at typ, fast_cold and fast_hot (V_lin 0.1 to 0.43 V), where the read values cannot tell the
start term from the gain: the first fits stopped with start_delay at 0 (typ, slow_cold) and
start_fraction at 0 (fast_cold, fast_hot), and the gate stopped the model bench at four corners.
A start_delay range of -2 to 2 ns only moved the stop to -2 ns (with start_fraction near 0.02 to
0.04, the misfit 8.5 against 8.8 uV at typ). Those lower ends are physical, not arbitrary: a
start_fraction of 0 is a hold that settles from the reset, and a start_delay of 0 a start that
follows the sampled value without its slope. A fit that stops there is now done again without that
part of the term, and the rest is gated; an upper end still fails. With that, every corner's fit
passes (misfit 4.5 to 49.0 uV) and model_sfdr reads 0.23 to 1.90 dB (README).

**The model with the bias fault.** The planted slip that moves the model was vbtp's sink at half
width, the first stage's tail at half its current; its fit had a gain of 1.494 and 3.7 mV rms misfit
at slow_hot on the four-corner circuit, which the new gates refuse. It is now the sink at three
quarters of its width (tests/faults/bias_vbtp_mirror_three_quarters.patch), the tail at three
quarters of its current: the settle row catches it (the README's signoff run: 8.43 mV at slow_hot,
two corners over 2.3 mV), and its fit passes the gates. The model bench on a patched copy of the final
circuit (`signoff sim signoff/trecho.toml model --corner typ,slow_hot`):

| figure | typ | typ, fault | slow_hot | slow_hot, fault |
|---|---|---|---|---|
| transistors' SFDR, dB | 82.32 | 66.33 | 65.11 | 51.06 |
| model's SFDR, dB | 83.54 | 66.77 | 65.34 | 50.98 |
| model's SNDR, 7 bits, dB | 43.78 | 43.76 | 43.73 | 42.63 |
| tau, ns | 0.303 | 0.514 | 0.436 | 0.754 |
| gain at the read instant | 0.99711 | 0.99809 | 0.99824 | 1.00207 |
| fit misfit, rms uV | 8.8 | 14.4 | 49.0 | 27.8 |

The fault moves the model's tau and SFDR with the transistors' (within 0.5 dB), and its SNDR at
slow_hot toward the stretch row's 42 dB. On the schematic the model bench stops at fast_hot (the
level bench has no full-scale flat hold within 10 mV of 0.3 V there for the decay time), which is
not in any configuration; the extracted bench runs at every corner.

## CI time

A `tran 5p` forces a point every 5 ps. The benches now give the output step their measurement
needs and let ngspice's error control set the rest (100 ps; 50 ps for the function bench's gap
readings). Each pair below is the same circuit at typical, 5 ps against the step used (CPU seconds
with the machine loaded): sfdr 77.996 against 78.009 dB (985 s, 330 s; 50 ps gave 77.918 dB),
ramp INL 0.0846 against 0.0849 mV (1098 s, 369 s), startup 0.659 against 0.639 mV (362 s, 102 s).
The function bench at 20 and 50 ps gave 0.962 and 0.956 mV with the same gaps (309.0 ps), in 73 and
59 s (129 s at 5 ps on the circuit of an hour before).
reltol 1e-3 halved the function bench's time again, but 1e-3 of 0.6 V is 0.6 mV against sub-mV
figures: kept at 1e-4. CI prints each bench's ngspice CPU time (measure/cpu.py).

The power-down pass brought the whole CI to 178.7 core-minutes (clean clone at c25d6db, figures
not in the README): the new benches took 17.3 (standby 4.8, wake 8.3, late bias 4.3), and every
older bench read 13 to 50 % more than in the run before (settle at typ 16.9 against 11.0 s). Two
runs side by side on this machine put the extracted circuit itself at about 10 % more (settle at
typ 11.7 against 10.7 s; on the schematic 14.0 against 14.4 s, no more): the rest was the load of
that run. The tone of row sfdr ran twice at each corner, once for the row and once more in the
model bench (1827 s of the 178.7 minutes): the two benches now share one run (model/bench.py,
build/tone/). What did not go: a larger largest step (400 ps) moved settle at typ from 0.593 to
0.837 mV; reading the offset from one hold in place of two moved the output common mode under
mismatch by up to 0.04 mV in the unsafe direction; skipping one settling cycle moved the offset at
fast_hot by 0.3 mV (3 fixed-seed samples each).

The clean-clone run of the circuit mended for settling at slow_hot_bcs (ed57f07, the README's run)
read 238.4 core-minutes and 2356 s, over the 150 core-minutes and 30 minutes budgeted
(signoff/pending, ci_time). The benches of over 5 core-minutes read 1.6 to 1.9 times their figures
in the run before, the added row's one settle run 0.3 core-minutes of it. The host was slower: the
function bench of the circuit before the mend (e11bee5), run on it the same day with nothing else
running (`signoff sim signoff/trecho.toml function`, five corners, -j 5), read 412 s against 257 s
in that circuit's README run, and the settle deck at typ with more nodes saved, run alone, read 19.7
s on the mended circuit against 23.6 s before it.
