# Trecho

Trecho is a fully differential, flip-around, bottom-plate sample-and-hold for a 7-bit, 100 MS/s
flash ADC, on IHP SG13G2 (sg13_lv devices, cap_cmim capacitors, rppd resistors), for a 1.08 to
1.32 V supply and -40 to 105 C. It samples while clk is high and holds while it is low; the held
differential output is valid from 4 ns after the clk edge that starts the hold.

The core (sampling network, five bootstrapped switches and the o1 reset, both amplifier stages
and both common-mode loops) is drawn: DRC clean, LVS matched, and every bench simulates its C-only
extraction. The clock generator and the bias stay schematic cells. A behavioural model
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
 ibias --> trecho_bias   --> tail, cascode and load biases; vcm1 (o1 reference); vcmi (summing nodes)
 vcm   --> trecho_cmfb2 (0.6 V reference, attenuator load only)
```

- Sampling (clk high): each Cs tracks its input through a bootstrapped NMOS (P1c); P1s holds the
  summing nodes at vcmi and shorts them together; resets short outp to outn (bootstrapped) and o1p
  to o1n (a transmission gate).
- Sampling instant: p1e falls first, so P1s opens with both ends at vcmi (bottom-plate sampling);
  then p1 falls and P1c opens.
- Hold (clk low): P2 flips each Cs onto the output of its own side (the inp side's Cs onto outp),
  so outp - outn follows the sampled inp - inn with a gain of +1.

## Results

Each cell reads extracted / schematic. Extracted: the drawn core's C-only extraction, fingers
merged (layout/merge_fingers.py), with the clock generator and the bias as schematics, from
`signoff run` of signoff/trecho.toml and signoff/trecho_core.toml on 2026-12-25 (the model rows
from the `make check` run of 2026-12-25 that ended at 14:56 UTC, which read every other figure the
same). Model: the behavioural model with its parameters from block benches at each corner, against
the transistors' tone (extracted) for model_sfdr. Schematic: the
last run on the schematic, the same day, the core's schematic with the architecture's wire-load
estimates. The own rows headroom, p1s_ron and bootsw_stress read device operating points and exist
on the schematic only (signoff/trecho_schematic.toml, leaf cells as written). Offset is the sigma
of 30 fixed-seed mismatch samples at each corner; noise is an estimate from .noise in hold plus the
sampled kT/C (ngspice has no periodic noise analysis). "-" is a corner that the specification
does not state for that row.

| row | limit | typ | slow_cold | slow_hot | fast_cold | status |
|---|---|---|---|---|---|---|
| sfdr | >= 50 dB | 75.44 / 79.87 | 61.13 / 65.94 | 60.39 / 65.01 | 85.78 / 92.67 | met |
| sfdr_typ_stretch | >= 60 dB, stretch | 75.44 / 79.87 | - | - | - | stretch, met |
| settle | <= 2.3 mV | 0.129 / 0.0704 | 1.736 / 1.074 | 1.790 / 1.579 | 0.198 / 0.214 | met |
| inl | <= 1 mV | 0.0950 / 0.0742 | 0.587 / 0.323 | 0.689 / 0.390 | 0.0549 / 0.0177 | met |
| pm_dm | >= 55 deg | 75.17 / 79.37 | 76.07 / 80.53 | 73.69 / 77.84 | 76.24 / 80.48 | met |
| pm_cm1 | >= 55 deg | 61.20 / 63.66 | 60.09 / 62.79 | 63.64 / 66.51 | 58.52 / 60.50 | met |
| pm_cm2 | >= 55 deg | 68.72 / 76.10 | 68.79 / 74.77 | 71.82 / 78.02 | 65.41 / 73.44 | met |
| core_pm_dm | >= 55 deg, core alone | 75.17 / - | 76.07 / - | 73.69 / - | 76.24 / - | met |
| offset | <= 2 mV, sigma of 30 | 1.524 / 1.592 | 1.981 / 1.776 | 1.581 / 1.511 | 1.645 / 1.744 | met |
| noise | <= 300 uV rms, estimate | 266.3 / 274.9 | - | - | - | met |
| power | <= 10 mW | 7.165 / 6.943 | - | - | - | met |
| function_typ | <= 4.7 mV | 1.504 / 0.886 | - | - | - | met |
| function | <= 4.7 mV | 1.504 / 0.886 | 2.396 / 1.863 | 2.954 / 2.583 | 1.296 / 0.620 | met |
| startup | <= 4.7 mV | 1.362 / 0.547 | 1.956 / 1.086 | 2.416 / 1.579 | 1.215 / 0.363 | met |
| early_gap | >= 50 ps, own | 485.5 / 309.3 | 711.8 / 431.0 | 749.1 / 460.3 | 327.5 / 219.7 | met |
| nonoverlap | >= 50 ps, own | 180.3 / 166.7 | 429.5 / 344.6 | 326.9 / 292.5 | 105.5 / 97.30 | met |
| headroom | >= 50 mV, own | -7.917 (schematic) | 38.34 (schematic) | -29.65 (schematic) | -4.721 (schematic) | missed, pending |
| p1s_ron | <= 100 ohm, own | 57.97 (schematic) | 50.49 (schematic) | 55.10 (schematic) | 65.97 (schematic) | met |
| bootsw_stress | >= 0 mV, own | -22.35 (schematic) | -79.83 (schematic) | -25.31 (schematic) | -19.40 (schematic) | missed, pending |
| model_sfdr | <= 3 dB | 0.064 (model) | 0.928 (model) | 1.090 (model) | 0.258 (model) | met |
| model_sndr_stretch | >= 42 dB, stretch | 43.69 (model) | 43.79 (model) | 43.65 (model) | 43.63 (model) | stretch, met |

Other figures of the same runs:

| figure | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| vcmi kick at P1s's turn-off, mV (function bench; no row, see the design notes) | 2.34 / 2.43 | 1.83 / 1.92 | 1.42 / 1.61 | 4.05 / 3.86 |
| Cs, Cp, beta at typical (noise bench) | Cs 797.7 fF, Cp 369.4 / 322.2 fF, beta 0.683 / 0.712 | - | - | - |
| vcmi, V (loop bench, extracted run) | 0.480 | 0.295 | 0.327 | 0.639 |

The drawn core (signoff/trecho_core.toml): DRC zero errors (the kit's KLayout deck, one thread),
LVS matched, C-only extraction, area 162,350 um2 (487 x 333 um); the project's own check of LU.b and
of the space beside wide lines (layout/rule_check.py) passes; the planted layout fault
(tests/faults/cs_unit_bottom_plate_swapped.patch) is caught by LVS, and the planted circuit fault
(tests/faults/clkgen_nor_fed_from_p1e.patch) by the nonoverlap row; the planted fault that moves
the model (tests/faults/bias_vbtp_mirror_halved.patch, the first stage's tail at half its current)
by the settle row, with the model's figures with and without it in the design notes. The
crossings run (outside CI) is recorded in the design notes.

CI (`.ci/run` on a clean clone of main at commit c5e16ec, 2026-12-25, 8 cores) printed its
verdicts and this CPU time of ngspice (`Total analysis time` of each run, summed by bench) in
1082 s of wall time. The same three sign-off runs with two cores (`signoff run -j 2` of each
configuration, by hand, started at commit b498357, with the same circuits, benches and figures)
took 3470 s of wall time, inside CI's 120-minute limit on a two-core machine:

| configuration | bench | runs | ngspice CPU, s, 8 cores | ngspice CPU, s, 2 cores |
|---|---|---|---|---|
| trecho | model | 16 | 1402.0 | 1455.3 |
| trecho | offset | 120 | 1268.6 | 1417.4 |
| trecho | sfdr | 4 | 1234.7 | 1252.6 |
| trecho | ramp | 4 | 1177.6 | 1253.3 |
| trecho | startup | 4 | 334.8 | 283.6 |
| trecho | function | 4 | 200.4 | 224.2 |
| trecho | settle | 4 | 60.0 | 52.4 |
| trecho | power | 1 | 21.4 | 26.0 |
| trecho | loop | 4 | 22.0 | 22.8 |
| trecho | noise | 1 | 4.3 | 5.9 |
| trecho_core | loop | 4 | 23.8 | 23.1 |
| trecho_schematic | bootsw | 4 | 132.9 | 121.3 |
| trecho_schematic | headroom | 4 | 71.9 | 64.0 |
| all | | 174 | 5954.4 (99.2 core-minutes) | 6201.9 (103.4 core-minutes) |

The model bench's 16 runs are its four decks at four corners. In CI the transistors' tone that it
runs once more took 1166 s of its 1402 (270 to 317 s a corner), the level bench 44 to 59 s a
corner, noise and jitter 2 to 8 s each. The whole is 99.2 core-minutes against the budget of
about 100, and 103.4 on two cores. The planted faults' reruns are not in the table: the
two circuit faults rerun function and settle at four corners (216 s of wall time in the two-core
run). Verdicts: trecho SIGNOFF PASS, trecho_core SIGNOFF PASS, trecho_schematic SIGNOFF OPEN
(headroom and bootsw_stress, pending); pytest 338 passed. The CPU time of a run moves with the
load beside it (two earlier clean-clone runs, before the model, read 74.0 and 82.9 core-minutes).

## Ports

Ports of `trecho`, the top level:

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, one supply |
| inp, inn | in | analog input, common mode 0.6 V, full scale 0.6 Vpp differential (one LSB 4.7 mV) |
| outp, outn | out | held output, common mode 0.6 V, valid from 4 ns after clk falls to the end of hold |
| clk | in | 100 MHz, 50 % duty: sample while high, hold while low |
| ibias | in | 50 uA from the user into a diode-connected NMOS |
| vcm | in | 0.6 V reference (the ladder's midpoint), attenuator load only |

Ports of `trecho_core`, the drawn block, in order:

| port | meaning |
|---|---|
| inp, inn | analog inputs |
| outp, outn | outputs: P2, the output reset, cmfb2's attenuators, the load |
| yp, yn | the second stage's drains with its Miller branch; joined to outp, outn in trecho |
| o1p, o1n | first-stage outputs as the second stage, cmfb1 and the o1 reset see them |
| x1p, x1n | the first stage's drains; joined to o1p, o1n in trecho |
| sump, sumn | summing nodes |
| vcm, vcmi, vcm1, vbtp, vbcp, vbcn | references and biases from trecho_bias, vcm from the pin |
| p1, p1b, p1e, p2, p2b | clock phases from trecho_clkgen |
| vdd, vss | supply |

Each loop-break pair (yp beside outp, x1p beside o1p) sits side by side on the core's right edge.
Each bootstrapped switch's boosted gate is a net of the core (gcp, gcn, g2p, g2n, gro).

## Files

| file | block |
|---|---|
| spice/trecho_clkgen.spice | non-overlapping clock generator (cross-coupled NOR pair), p1, p1e, p2 and complements |
| spice/trecho_bootsw.spice | clock-bootstrapped NMOS switch (P1c, P2, the output reset), boosted gate as a port |
| spice/trecho_o1reset.spice | the first-stage reset, a transmission gate across o1p and o1n |
| spice/trecho_sampnet.spice | Cs (8 cap_cmim units a side) and the plain P1s switches |
| spice/trecho_bias.spice | biases from ibias, each Vds from a diode of the protected kind at a higher density; vcmi, vcm1 |
| spice/trecho_ota1.spice | telescopic first stage, PMOS input pair of 16 instances a side; its fixed loads follow a replica of the stack whose pair sits on the summing nodes |
| spice/trecho_ota2.spice | PMOS common-source second stage, Miller Cc through Rz; two thirds of its sinks follow a replica of M2 on o1 |
| spice/trecho_cmfb1.spice | first-stage common-mode feedback (DDA pairs into a cascoded diode at the control node) |
| spice/trecho_cmfb2.spice | second-stage common-mode feedback (attenuators into a mirror-loaded DDA) |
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
noise, power, startup, cmstep) and the headroom bench; `benches/lib/` the bench-only cells (flash
load, clock driver, the rig of 50 ohm a side, 500 ohm vcm source and 50 uA bias, the hold-state
wiring of trecho_core and trecho_bias, and the transient benches' operating-point aids) and
`benches/blocks/` the block benches; `benches/model/` the model's block benches (levels.sp, written
by model/levels.py, and jitter.sp). `measure/` holds the post scripts (held values, spectra,
line fits, settling, loop margins, headroom, vcmi's kick, common modes, the clock path's jitter,
CPU time, the datasheet's curves), which are product code with pytest cases in `tests/`. Planted
faults are patches in `tests/faults/`.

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
| model/bench.py | the command bench `model`: runs levels, noise and jitter at the corner, then row sfdr's tone on the transistors, and prints model.sfdr_delta_db and model.sndr_db |

Run the model on a corner's parameters from the last `make check`:

    python3 -m model.trecho_model --parameters build/signoff/trecho/spec/model/typ/parameters.json

or take them again at one corner with `make model CORNER=typ`. The datasheet gives the equations,
each corner's parameters and figures.

Configurations: `signoff/trecho.toml` (every locked row, whole circuit, core extracted),
`signoff/trecho_core.toml` (the core alone: DRC, LVS, extraction, its differential loop, the
layout fault), `signoff/trecho_schematic.toml` (the rows that read device operating points, leaf
cells as schematics) and, outside CI, `crossings/trecho_crossings.toml`.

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
for example `make settle CORNER=slow_cold`, `make cmstep CORNER=typ` or `make model CORNER=typ`.
`make ibias CORNER=typ` runs the function bench at 42.5 and 57.5 uA into ibias, `make crossings`
runs the crossings, `make picture` draws the layout's picture again, `make datasheet` the
datasheet's curves from the last `make check`, and `make levels` writes the model's level bench
again from its writer.
