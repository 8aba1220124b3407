# Trecho

Trecho is a fully differential, flip-around, bottom-plate sample-and-hold for a 7-bit, 100 MS/s
flash ADC, on IHP SG13G2 (sg13_lv devices, cap_cmim capacitors, rppd resistors), for a 1.08 to
1.32 V supply and -40 to 105 C. It samples while clk is high and holds while it is low; the held
differential output is valid from 4 ns after the clk edge that starts the hold. It draws no current
without its bias, and a pin pd turns it off.

The core (sampling network, five bootstrapped switches and the o1 reset, both amplifier stages
and both common-mode loops) is drawn: DRC clean, LVS matched, and every bench simulates its C-only
extraction. The clock generator, the bias and the wake cell (bias detector and power-down) stay
schematic cells. A behavioural model
(model/trecho_model.py) takes its parameters from block benches at each corner and runs long
records in seconds. doc/datasheet.md is the user's datasheet, with its curves. What is not met or
not built yet is listed in `signoff/pending`.

## Circuit

```
            50 ohm a side, CM 0.6 V                                      2 x flash_load (1.2 pF a side)
 inp --[P1c boot]--+-- Cs 0.8p --+-- sump --+   +------------+ x1/o1 +------------+ y/out --+--> outp
                   |             |          +-->|  ota1      |------>|  ota2      |---------+
                   +--[P2 boot]--> outp     |   | telescopic |       | PMOS CS,   |         |
 inn --[P1c boot]--+-- Cs 0.8p --+-- sumn --+   | + cmfb1    |------>| Rz, Cc     |---------+--> outn
                   +--[P2 boot]--> outn         +--[o1 reset]+       | + cmfb2    |--[out reset]
                   P1s (plain, on p1e) to vcmi and across             +------------+
  \______________________________ trecho_core (drawn) ______________________________/
 clk   --> trecho_clkgen --> p1 (P1c, resets), p1e (P1s, falls first), p2 (P2), complements
 ibias --> trecho_bias   --> tail, cascode and load biases; vcm1 (o1 reference); vcmi (summing nodes);
                             vbias2 (M2's gate level, from a replica of M2 held at vcm)
 vcm   --> trecho_cmfb2 (0.6 V reference, attenuator load) and trecho_bias (vbias2 amplifier, a gate)
 ibias, pd --> trecho_wake --> awake, sleep: every current off without bias or with pd high
```

- Sampling (clk high): each Cs tracks its input through a bootstrapped NMOS (P1c); P1s holds the
  summing nodes at vcmi and shorts them together; resets short outp to outn (bootstrapped) and o1p
  to o1n (a transmission gate).
- Sampling instant: p1e falls first, so P1s opens with both ends at vcmi (bottom-plate sampling);
  then p1 falls and P1c opens.
- Hold (clk low): P2 flips each Cs onto the output of its own side (the inp side's Cs onto outp),
  so outp - outn follows the sampled inp - inn with a gain of +1.

## Results

Every figure is from the clean-clone CI run of 2026-12-26 at commit ed57f07 (`HOME= bash .ci/run`,
the circuit with its clock drivers, bootstrap pull-down and Rz sized for the extracted core at slow
transistors with best-case passives): the drawn core's C-only extraction, fingers merged
(layout/merge_fingers.py), with the clock generator, the bias and the wake cell as schematics. The
schematic column of earlier passes (`signoff sim ... --schematic` of every bench) was not run
again for this circuit. values.csv labels these extracted figures "schematic": that is the configuration's kind
(models), not the netlist. Model: the behavioural model with its parameters from block benches at
each corner on the extracted core, against the transistors' tone for model_sfdr. The own rows
headroom, stack_headroom, p1s_ron and bootsw_stress read device operating points and exist on the
schematic only (`signoff run signoff/trecho_schematic.toml`, leaf cells as written). Offset is the
sigma of 30 fixed-seed mismatch samples at each corner; out_cm_mismatch is the worst of the same 30
samples and out_cm_mismatch_3sigma their mean + 3 sigma; settle_mismatch is mean + 3 sigma of 30
samples (signoff's seeds 1 to 30). Noise is an estimate from .noise in hold plus the sampled kT/C
(ngspice has no periodic noise analysis). "-" is a corner that the row does not name.

| row | limit | typ | slow_hot | slow_cold | fast_cold | fast_hot | status |
|---|---|---|---|---|---|---|---|
| sfdr | >= 50 dB | 80.87 | 67.35 | 74.53 | 82.57 | 81.19 | met |
| sfdr_typ_stretch | >= 60 dB, stretch | 80.87 | - | - | - | - | stretch, met |
| settle | <= 2.3 mV | 0.446 | 0.759 | 0.326 | 0.104 | 0.739 | met |
| settle_slow_hot_bcs | <= 2.3 mV, ss, 1.08 V, 105 C, best-case passives, own | - | 1.274 (at slow_hot_bcs) | - | - | - | met |
| inl | <= 1 mV | 0.096 | 0.235 | 0.122 | 0.065 | 0.073 | met |
| pm_dm | >= 55 deg | 68.10 | 72.62 | 72.17 | 63.27 | 63.59 | met |
| pm_cm1 | >= 55 deg | 75.77 | 77.79 | 77.89 | 73.51 | 74.03 | met |
| pm_cm2 | >= 55 deg | 65.74 | 70.45 | 67.44 | 62.04 | 65.20 | met |
| core_pm_dm | >= 55 deg, core alone | 68.10 | 72.62 | 72.17 | 63.27 | 63.59 | met |
| offset | <= 2 mV, sigma of 30 | 1.527 | 1.413 | 1.682 | 1.577 | 1.883 | met |
| noise | <= 300 uV rms, estimate | 274.0 | - | - | - | - | met |
| power | <= 10 mW | 7.087 | - | - | - | - | met |
| function_typ | <= 4.7 mV | 1.512 | - | - | - | - | met |
| function | <= 4.7 mV | 1.512 | 1.995 | 1.404 | 1.266 | 1.937 | met |
| startup | <= 4.7 mV | 1.497 | 1.555 | 1.191 | 1.248 | 1.950 | met |
| model_sfdr | <= 3 dB | 8.239 (model) | 2.261 (model) | 1.563 (model) | 0.946 (model) | 9.346 (model) | missed at typ and fast_hot, pending |
| model_sndr_stretch | >= 42 dB, stretch | 43.71 (model) | 43.77 (model) | 43.74 (model) | 43.39 (model) | 43.67 (model) | stretch, met |
| early_gap | >= 50 ps, own | 252.9 | 374.2 | 339.4 | 180.8 | 216.6 | met |
| nonoverlap | >= 50 ps, own | 150.5 | 270.1 | 317.3 | 85.1 | 63.7 | met |
| loop_gain_dc | >= 50 dB, own | 55.41 | 52.01 | 55.11 | 57.59 | 55.15 | met |
| out_cm | <= 30 mV, own | 10.55 | 15.97 | 11.91 | 3.61 | 12.12 | met |
| out_cm_mismatch | <= 30 mV every sample of 30, own | 11.43 | 20.68 | 14.61 | 8.02 | 16.89 | met |
| out_cm_mismatch_3sigma | <= 30 mV, mean + 3 sigma of 30, own | 12.43 | 22.88 | 17.80 | 8.87 | 18.41 | met |
| settle_mismatch | <= 2.3 mV, 3 sigma of 30, own | - | 1.834 | 1.103 | - | - | met |
| ibias_low | <= 2.3 mV at 42.5 uA, own | 0.356 | 0.098 | 0.273 | 0.616 | 1.248 | met |
| ibias_high | <= 2.3 mV at 57.5 uA, own | 0.306 | 1.029 | 0.444 | 0.077 | 0.380 | met |
| nobias_current | <= 20 uA, bias cut, clk stopped low and high, own | 0.59 | - | - | 0.31 | 11.17 | met |
| nobias_current_typ | <= 1 uA, the same at typ, own | 0.59 | - | - | - | - | met |
| nobias_stress | >= 0 mV, vdd less the most across a device, own | -56.1 | - | - | -54.7 | -81.2 | missed, pending |
| pd_current | <= 20 uA, pd, clk stopped low, high and running, own | 0.54 | - | - | - | 11.51 | met |
| pd_current_typ | <= 1 uA, the same at typ, own | 0.54 | - | - | - | - | met |
| pd_stress | >= 0 mV, as nobias_stress in power-down, own | -77.2 | - | - | - | -55.0 | missed, pending |
| late_bias_startup | <= 4.7 mV, 20th hold after ibias arrives, own | - | - | 0.93 | - | 2.08 | met |
| wake_from_pd | <= 4.7 mV, 50th hold after pd falls against the 51st, own | 0.0000 | - | 0.0002 | - | 0.0011 | met |
| stack_headroom | >= 25 mV, own | 46.1 (schematic) | 33.8 (schematic) | 28.5 (schematic) | 54.8 (schematic) | 47.1 (schematic) | met |
| headroom | >= 50 mV, own | -40.1 (schematic) | -65.3 (schematic) | -3.8 (schematic) | -28.7 (schematic) | -150.3 (schematic) | missed, pending |
| p1s_ron | <= 100 ohm, own | 60.7 (schematic) | 57.4 (schematic) | 52.6 (schematic) | 69.3 (schematic) | 76.9 (schematic) | met |
| bootsw_stress | >= 0 mV, own | -8.1 (schematic) | -12.1 (schematic) | -55.3 (schematic) | -3.2 (schematic) | -4.0 (schematic) | missed, pending |
| wake_release | <= 42.5 uA, own | 17.4 (schematic) | 10.6 (schematic) | 17.7 (schematic) | 26.0 (schematic) | 16.8 (schematic) | met |

Other figures of the same run (extracted):

| figure | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| M2's current, mA (loop bench; 1.5 mA design, 15 % allowed) | 1.550 | 1.522 | 1.512 | 1.576 | 1.576 |
| level shift's pass, gate over o1 at 200 kHz (loop; 0.85 needed) | 0.907 | 0.922 | 0.919 | 0.893 | 0.895 |
| M2's gates from vbias2 through the bench's 10 Mohm, mV (loop; 2 mV allowed) | 0.85 | 0.45 | 0.36 | 1.35 | 1.89 |
| vcmi kick at P1s's turn-off, mV (function bench; no row, see the design notes) | 2.76 | 1.80 | 2.16 | 4.24 | 3.62 |
| summing nodes' common mode from vcmi at the read instant, largest, mV (function) | -15.1 | -4.2 | -11.7 | -25.5 | -16.9 |
| output common mode's drift through a 40 ns hold, mV (settle) | -10.40 | -10.71 | -5.72 | -7.80 | -15.39 |
| common-mode loops' DC gain, cmfb1 / cmfb2, dB (loop) | 31.0 / 26.9 | 27.8 / 25.3 | 33.1 / 27.8 | 34.2 / 27.6 | 28.0 / 25.0 |
| vcmi, V (loop) | 0.487 | 0.335 | 0.301 | 0.646 | 0.696 |
| Cs, Cp, beta at typical (noise bench) | Cs 797.7 fF, Cp 393.6 fF, beta 0.670 | - | - | - | - |
| differential loop's unity-gain frequency, MHz (loop) | 267 | 215 | 248 | 330 | 279 |

The drawn core (signoff/trecho_core.toml): DRC zero errors (the kit's KLayout deck, one thread), LVS
matched, C-only extraction, area 297,180 um2 (signoff's figure; the GDS's outline is 648.1 x 458.5
um), SIGNOFF PASS; the project's own check of LU.b and of the space beside wide lines
(layout/rule_check.py) passes; the planted layout fault
(tests/faults/cs_unit_bottom_plate_swapped.patch) is caught by LVS. The core is still drawn by
layout/trecho_core.py from the cells' schematics; it is drawn again by hand in a later pass
(signoff/pending, core_floorplan). The planted circuit faults: the second NOR fed back from p1e
(tests/faults/clkgen_nor_fed_from_p1e.patch), caught by the nonoverlap row at three corners (-26.7
ps at fast_hot); the first stage's tail at three quarters of its current
(tests/faults/bias_vbtp_mirror_three_quarters.patch), caught by the settle row at two corners (6.82
mV at slow_hot); the bias detector without its pull-up
(tests/faults/wake_detector_pullup_missing.patch), caught by row nobias_current_typ (5265 uA at typ
with the clock stopped low). The crossings run (outside CI, `make crossings`, schematic) is recorded
in the design notes and the datasheet; row settle_slow_hot_bcs (signoff/trecho_crossing.toml) runs
the settle bench in CI at the crossing of slow transistors with best-case passives, core extracted:
1.274 mV.

CI (`.ci/run` on a clean clone of main at commit ed57f07, `HOME= bash .ci/run`, 2026-12-26, 8 cores,
nothing else running beside it) was green in 2356 s of wall time: pytest 505 passed; trecho SIGNOFF
OPEN (27 of 30 rows met; model_sfdr, nobias_stress and pd_stress pending; faults 3 of 3 caught),
trecho_core SIGNOFF PASS (DRC, LVS, extraction, core_pm_dm, layout fault caught), trecho_schematic
SIGNOFF OPEN (headroom and bootsw_stress pending; stack_headroom, p1s_ron and wake_release met),
trecho_crossing SIGNOFF PASS (settle_slow_hot_bcs met). Its figures are the tables above. The
ngspice CPU time it printed (`Total analysis time` of each run, summed by bench):

| configuration | bench | runs | ngspice CPU, s |
|---|---|---|---|
| trecho | sfdr | 5 | 2816.5 |
| trecho | offset | 150 | 2772.0 |
| trecho | ramp | 5 | 2623.4 |
| trecho | settle | 75 | 2064.9 |
| trecho | startup | 5 | 800.4 |
| trecho | wake | 3 | 750.8 |
| trecho | standby | 12 | 588.7 |
| trecho | model | 15 | 546.5 |
| trecho | function | 5 | 434.9 |
| trecho | latebias | 2 | 372.9 |
| trecho | power | 1 | 40.6 |
| trecho | loop | 5 | 35.4 |
| trecho | noise | 1 | 14.4 |
| trecho_core | loop | 5 | 45.7 |
| trecho_schematic | bootsw | 5 | 213.9 |
| trecho_schematic | headroom | 5 | 162.9 |
| trecho_schematic | wake | 5 | 0.5 |
| trecho_crossing | settle | 1 | 18.4 |
| all | | 305 | 14302.6 (238.4 core-minutes) |

The budget is 150 core-minutes of ngspice and 30 minutes of wall time on 8 cores: this run took
238.4 core-minutes and 39.3 minutes, over both, and stands in signoff/pending (ci_time). The host
ran slower than in the earlier runs: on it, the same day, the function bench of the circuit before
this mend (e11bee5) read 412 s for its five corners against 257 s in that circuit's own README run
(its clean-clone runs read 123.1 to 142.0 core-minutes in all), and the settle deck at typ with more
nodes saved, alone on the host, read 19.7 s on this circuit against 23.6 s on that one. The planted
faults' reruns are not in the table: 668.9 s more. Row sfdr's tone and the model bench's share one
run at each corner, counted under sfdr; the model bench's 15 runs are its level, noise and jitter
decks at five corners. settle's 75 are five corners, ten at 42.5 and 57.5 uA (rows ibias_low and
ibias_high) and 60 mismatch samples (settle_mismatch); offset's 150 are 30 samples at five corners,
which out_cm_mismatch and out_cm_mismatch_3sigma read too. standby's 12 are the bias cut with clk
stopped low and high at typ, fast_cold and fast_hot, and power-down with clk stopped low, high and
running at typ and fast_hot.

## Ports

Ports of `trecho`, the top level:

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, one supply |
| inp, inn | in | analog input, common mode 0.6 V, full scale 0.6 Vpp differential (one LSB 4.7 mV) |
| outp, outn | out | held output, common mode 0.6 V, valid from 4 ns after clk falls to the end of hold |
| clk | in | 100 MHz, 50 % duty: sample while high, hold while low |
| ibias | in | 50 uA from the user into a diode-connected NMOS (42.5 to 57.5 uA covered by the rows ibias_low and ibias_high) |
| vcm | in | 0.6 V reference (the ladder's midpoint): cmfb2's attenuator and the gate of the vbias2 amplifier |
| pd | in | power-down, active high, CMOS levels: ibias clamped to vss, every current off, outputs at vss |

Ports of `trecho_core`, the drawn block, in order:

| port | meaning |
|---|---|
| inp, inn | analog inputs |
| outp, outn | outputs: P2, the output reset, cmfb2's attenuators, the load |
| yp, yn | the second stage's drains with its Miller branch; joined to outp, outn in trecho |
| o1p, o1n | first-stage outputs as the second stage, cmfb1 and the o1 reset see them |
| x1p, x1n | the first stage's drains; joined to o1p, o1n in trecho |
| sump, sumn | summing nodes |
| vcm, vcmi, vcm1, vbias2, vbtp, vbcp, vbcn | references and biases from trecho_bias, vcm from the pin |
| p1, p1b, p1e, p2, p2b | clock phases from trecho_clkgen |
| awake, sleep | from trecho_wake: sleep high turns the core's currents off |
| vdd, vss | supply |

Each loop-break pair (yp beside outp, x1p beside o1p) sits side by side on the core's right edge.
Each bootstrapped switch's boosted gate is a net of the core (gcp, gcn, g2p, g2n, gro), and so are M2's
gates behind the level shift (gate2p, gate2n).

## Start-up and power-down

You may bring up vdd, ibias and pd in any order. While ibias is absent (under 10.6 to 26.0 uA over
the corners, the wake cell's block bench, row wake_release) or pd is high, the IP is asleep: every
current is off, the clock generator rests in the sampling state whatever clk does, o1 and M2's gates
sit at vdd and both outputs at vss. With pd high an NMOS clamps ibias to vss, so your bias source
keeps a path. The IP wakes by itself once ibias flows and pd is low, with clk running.

| event | what you do | first valid hold |
|---|---|---|
| supply up | ramp vdd with ibias and clk present, pd low | the 20th hold after the ramp (row startup) |
| bias late | ibias may arrive after vdd | the 20th hold after ibias arrives (row late_bias_startup) |
| power-down | raise pd; ibias may stay | none while pd is high |
| wake-up | lower pd with clk running | the 50th hold after pd falls is within 4.7 mV of its settled value (row wake_from_pd) |

The standby bench (benches/standby.sp) cuts the bias or raises pd in the middle of a hold, with clk
stopped low, stopped high or running, and prints the IP's supply current 0.9 to 1.2 us later and
the largest voltage across any device of the IP through the step and before it (measure/stress.py).

## Files

| file | block |
|---|---|
| spice/trecho_clkgen.spice | non-overlapping clock generator (cross-coupled NOR pair), p1, p1e, p2 and complements; an input gate that holds the sampling state while asleep |
| spice/trecho_wake.spice | bias detector (a copy of ibias against a weak pull-up) and pd: awake and sleep; pd's clamp on ibias |
| spice/trecho_bootsw.spice | clock-bootstrapped NMOS switch (P1c, P2, the output reset), boosted gate as a port |
| spice/trecho_o1reset.spice | the first-stage reset, a transmission gate across o1p and o1n |
| spice/trecho_sampnet.spice | Cs (8 cap_cmim units a side) and the plain P1s switches |
| spice/trecho_bias.spice | biases from ibias, each Vds from a diode of the protected kind at a higher density; vcmi; vcm1 between the first stage's cascode source levels; vbias2 from a replica of M2 whose drain an amplifier holds at vcm; the mirror gates to their off rails and vbias2 to vdd while asleep |
| spice/trecho_ota1.spice | telescopic first stage, PMOS input pair of 16 instances a side; its fixed loads follow a replica of the stack whose pair sits on the summing nodes |
| spice/trecho_shift.spice | the level shift between the stages: a 4.4 pF switched-capacitor battery a side, refreshed to vbias2 while p1 resets o1; o1 to vdd and M2's gates to vbias2 while asleep |
| spice/trecho_ota2.spice | PMOS common-source second stage on gate2p and gate2n, Miller Cc from o1 through Rz (rppd and rsil); two thirds of its sinks follow a replica of M2 on M2's gates; nr2 and the outputs to vss while asleep |
| spice/trecho_cmfb1.spice | first-stage common-mode feedback (DDA pairs into a cascoded diode at the control node) |
| spice/trecho_cmfb2.spice | second-stage common-mode feedback (attenuators into a mirror-loaded DDA); vcmc2 to vss while asleep |
| spice/trecho_core.spice, trecho.spice | levels: instances (and clock-wire estimates at trecho) |
| layout/trecho_core.py | the core's layout: kit PCells one at a time, straight routes; writes build/gds/trecho_core.gds |
| layout/rule_check.py | the project's own check of two kit rules (LU.b, space beside wide lines) on the GDS |
| layout/picture.py | draws doc/trecho_core_layout.png from the GDS (committed picture) |

The layout: ![trecho_core](doc/trecho_core_layout.png)

How each block works and each design failure met, with its cause and fix, are in
doc/design-notes.md; every review finding, with its severity and the run that shows it, is in
doc/design_review.rst.

## Benches and measurement

`benches/` holds one plain ngspice deck per figure (function, sfdr, settle, ramp, loop, offset,
noise, power, startup, cmstep, standby, latebias, wake) and the headroom bench; `benches/lib/` the bench-only cells (flash
load, clock driver, the rig of 50 ohm a side, 500 ohm vcm source and 50 uA bias, the hold-state
wiring of trecho_core and trecho_bias, and the transient benches' operating-point aids) and
`benches/blocks/` the block benches; `benches/model/` the model's block benches (levels.sp, written
by model/levels.py, and jitter.sp). `measure/` holds the post scripts (held values, spectra,
line fits, settling, loop margins, headroom, vcmi's kick, common modes, the clock path's jitter,
the largest voltage across any device of a whole-IP transient, CPU time, the datasheet's curves), which are product code with pytest cases in `tests/`. Planted
faults are patches in `tests/faults/`.

M2's gates float in hold behind the level shift: the hold benches and the transient benches'
operating-point aids give each a bench-only, noiseless 10 Mohm to vbias2. The loop bench refuses to
print margins if a gate sits more than 2 mV off vbias2 or the level shift passes less than 0.85 of
o1's signal, and its post (`--m2`) fails if M2 carries more than 15 % off its 1.5 mA design, read
from the operating point's device table on the schematic and on the extraction alike. The headroom
bench takes three operating points, balanced and with the outputs at +-0.3 V differential (a
bench-only DC copy of the flip-around and of the level shift), lists every device under 50 mV, and
prints the first stage's stack margin over the three (stack_margin_mv, row stack_headroom).

The rig's bias current is the parameter ibias (50 uA unless set). A row sets it with
`at = {ibias = "42.5u"}` (rows ibias_low and ibias_high run the settle bench at 42.5 and 57.5 uA
at every corner), `signoff sim` with `--at ibias=42.5u,57.5u`, and `make ibias CORNER=NAME` runs
the function bench at both currents. The power bench still adds the nominal 50 uA to the IP's
supply current.

Common-mode figures, all in mV, each read by the post from the columns the deck writes into
tran.txt (outcm = (outp + outn)/2, sumcm = (sump + sumn)/2, vcmi):

| figure | meaning | row |
|---|---|---|
| function.out_cm_err_mv | largest \|outcm - 0.6 V\| at the read instant (4 ns after clk falls) of each hold that err_mv reads | out_cm |
| function.sum_cm_excursion_mv | largest \|sumcm - vcmi\| at the same instants | |
| offset.out_cm_err_mv | as function.out_cm_err_mv, inputs at common mode, each mismatch sample | out_cm_mismatch |
| settle.out_cm_drift_mv | largest \|outcm(end - 0.5 ns) - outcm(4 ns)\| of each 40 ns stretched hold | |
| cmstep.rise_err_mv, cmstep.fall_err_mv | \|outcm - its value 0.5 ns before the hold's end\| 3 ns after a 50 mV step of the outputs' common mode, up or down, at the start of a 20 ns hold | |
| cmstep.quiet_err_mv | the same reading in a 20 ns hold without a step | |
| cmstep.rise_step_mv, cmstep.fall_step_mv | the step's height as simulated, signed | |

Each of the first four also comes signed (`*_signed_mv`, the value of largest magnitude with its
sign). The cmstep bench has no row.

## Model

| file | what it does |
|---|---|
| model/trecho_model.py | the model: offset, gain, pedestal polynomial in level and slope, slewing then single-pole settling from the flip's start, noise, jitter; 128- and 4096-point spectra, SNDR with an ideal 7-bit quantizer |
| model/parameters.py | its parameters from the level bench's stretched holds (least squares) |
| model/levels.py | writes benches/model/levels.sp, the level and slope bench |
| model/bench.py | the command bench `model`: runs levels, noise and jitter at the corner, takes row sfdr's tone on the transistors, and prints model.sfdr_delta_db and model.sndr_db; with `--tone` it is bench `sfdr`. The two share one run of the tone at each corner (build/tone/, keyed by the deck's text with its header and cells), so the circuit's longest transient runs once |

Run the model on a corner's parameters from the last `make check`:

    python3 -m model.trecho_model --parameters build/signoff/trecho/spec/model/typ/parameters.json

or take them again at one corner with `make model CORNER=typ`. The datasheet gives the equations,
each corner's parameters and figures.

Configurations: `signoff/trecho.toml` (every locked row, whole circuit, core extracted),
`signoff/trecho_core.toml` (the core alone: DRC, LVS, extraction, its differential loop, the
layout fault), `signoff/trecho_schematic.toml` (the rows that read device operating points, leaf
cells as schematics), `signoff/trecho_crossing.toml` (row settle_slow_hot_bcs: the settle bench at
ss, 1.08 V, 105 C with best-case passives, core extracted) and, outside CI,
`crossings/trecho_crossings.toml` (each block's shortest bench at the crossings, leaf cells as
schematics).

## Tools

- ngspice (45 here), KLayout (with its Python module) and the IHP SG13G2 kit under
  `$PDK_ROOT/ihp-sg13g2`.
- `signoff`, the machine's sign-off command, which the project needs: it supplies the kit's
  models, the corners and the cells to every bench, runs DRC, LVS and extraction, and judges every
  figure against the specification's limits (`signoff/trecho.limits.toml` and
  `signoff/trecho_core.limits.toml`, unchanged copies of the locked ones). Its last line is the
  verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed
  is listed in `signoff/pending`.
- Python 3 with numpy, matplotlib, pytest and klayout.

## Running

On a fresh machine with ngspice, KLayout, the kit and `signoff`, set up and run the main job (the
whole circuit at typical with the 63/128 tone, core extracted; prints the SFDR and writes the held
output and its spectrum to build/plots/held_output.png):

    python3 -m pip install numpy matplotlib pytest klayout && make layout && make sim

and the tests of the measurement code and the rule script:

    make test

`make check` is what CI runs: `make test`, the layout and its own rule check (`make rules`), then
`signoff run` on each configuration in signoff/, the ngspice CPU time of each bench, and the open
items of `signoff/pending`. `make BENCH CORNER=NAME` runs one bench at one corner while designing,
for example `make settle CORNER=slow_cold`, `make cmstep CORNER=typ`, `make model CORNER=typ` or
`make standby CORNER=fast_hot` (every setting its rows name at that corner).
`make ibias CORNER=typ` runs the function bench at 42.5 and 57.5 uA into ibias, `make crossings`
runs the crossings, `make picture` draws the layout's picture again, `make datasheet` the
datasheet's curves from the last `make check`, and `make levels` writes the model's level bench
again from its writer.
