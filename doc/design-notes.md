# Trecho design notes

Each design failure met while building the first circuit, with its cause and its fix. Figures are
from `signoff sim signoff/trecho.toml BENCH --corner CORNER` runs of the schematic on 2026-12-25
unless another run is named. Loop margins are listed typical, slow_cold, fast_cold, slow_hot.

## How the blocks work

Moved here from the cells' headers; the sizes and their reasons stay beside the devices.

**trecho_clkgen.** A cross-coupled NOR pair (n1 = NOR(ckb, p2), n2 = NOR(ck, p1)) makes p1 and
p2 non-overlapping: p1 (and p1e) rise only once p2 has fallen, and p2 only once p1 has fallen.
p1e is tapped two stages after n1, p1b five and p1 six, so at the sampling instant p1e falls (P1s
opens) three stages before p1b rises (P1c's gate pull-down turns on), and p1 falls one stage after;
p1 is fed back, so P2 turns on after P1c is off. Each complement leads its phase by one small stage.
p1eb is made by a minimum inverter and drives nothing. Drivers give edges of about 60 ps into the
switch gates and 20 fF of wire at typical.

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
vcm1 = vdd - Vsg2 by cmfb1), NMOS cascode, NMOS load. gm1 is about 5 mS a side at 350 uA.

**trecho_bias.** Every Vds that a bias sets comes from a diode-connected device of the same kind
as the device it protects, run at a higher current density (the wide-swing cascode bias): the
difference of two gate-source voltages follows the overdrive over process, temperature and supply,
and no resistor enters it. vcmi = vdd - Vsg of an input-pair-type diode at 10 times the pair's
density, so the tail keeps Vsg(10x) - Vsg1; vbcp = vdd - Vsg of a cascode-type diode at 37 times
the cascode's density, which leaves tail and pair about two overdrives together; vbcn = Vgs of a
cascode-type diode at 9 times the NMOS cascode's density, so the loads keep Vgs(9x) - Vgs(cascode).
The fixed part of the first-stage loads comes from a replica of the tail in the tail's own
conditions (Vsd set by an input-pair replica at vcmi), cascoded at vbcn as the loads are. vcm1 is
a replica of the second stage at its density, four of its fingers at 150 uA.

**trecho_cmfb1.** Two PMOS differential-difference pairs, each comparing one first-stage output
with vcm1, in weak inversion directly on o1. The reference devices' drains meet in a cascoded NMOS
diode at vcmc1, which gates the steered part of the first-stage loads; the o1-gated devices drain
into a dummy diode of the same size, so both devices of a pair see the same Vds. o1 common mode up:
the o1-gated devices carry less, the reference devices more, vcmc1 rises, the loads pull harder and
o1 falls. A pair's source follows its lower gate, the fixed reference, so the tails keep their room
whatever o1 does; a differential swing moves the two pairs oppositely and cancels in the sum.

**trecho_ota2 and trecho_cmfb2.** A PMOS common source a side (o1p drives outp), with fixed NMOS
loads from vbn and a part steered by cmfb2, Miller Cc through Rz (Rz gm2 about 1.4). cmfb2 senses
each output and vcm through equal R-C attenuators (ratio 0.5, flat in frequency), so its PMOS pairs
see about 0.3 V; a mirror-loaded DDA whose high-impedance output vcmc2 is the loop's dominant pole
gates the steered loads. The second stage's output resistance is about 700 ohm, so a diode-loaded
pair there left a loop gain near 1.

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
Kept: plain pairs with CMFB2 at its first currents. The first-stage loop misses 55 degrees at
fast_cold (52.0) and stays pending. The way on is a CMFB whose gain and bandwidth are set apart,
for example a switched-capacitor CMFB for the first stage, with a wider steering range.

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

**vcmi kick (open).** At slow_cold each sampling phase raises vcmi by about 18 mV (0.278 V in
hold, 0.296 V at the end of sampling; a hand run of the settle deck), and it comes back only over
the next hold: the summing nodes' common mode moves in hold (as low as 0.14 V at slow_cold, as the
outputs' common mode and the flipped plates move), and P1s shares that charge with vcmi's 1.95 pF
of decoupling. The architecture's budget is a kick under 0.2 mV: vcmi needs a lower source
impedance or more MIM, and the summing nodes' common-mode excursion in hold wants a look.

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

**The 50 mV headroom row cannot close at slow_hot with this stack.** At slow_hot the five devices
from vdd to vss have Vdsat of 0.187, 0.181, 0.169, 0.165 and 0.163 V (headroom bench): 0.87 V, and
with 50 mV each 1.12 V against a 1.08 V supply. o1 = vdd - Vsg2 follows the supply while the
resistor drops V_T, V_D and V_L do not, so the spare voltage also lands unevenly across corners.
The row stays pending with its best figure.

## Switches and clocks

**Plain P1s at a fixed vcmi of 0.25 V left the stage no room** (a case of the second review).
o1 rises with the supply while the pair's source was tied to a fixed vcmi. Fix: vcmi from a
replica, vcmi = vdd - V_T - Vsg1, so the tail always has V_T; it runs 0.28 V (slow_cold) to 0.63
V (fast_cold). P1s across switch 40 um: 46..62 ohm over the corners (headroom bench, at most 100).

**Bootstrap stress at turn-off.** In the block bench the gate pull-down xmg1 sees up to 1.38 V
from drain to source for a few tens of ps as g falls (typical); no device may see more than vdd.
Open: the pull-down path needs a slower n2 or a second series device.
