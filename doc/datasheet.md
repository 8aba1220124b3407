# Trecho datasheet

Trecho is a fully differential, flip-around, bottom-plate sample-and-hold for a 7-bit, 100 MS/s
flash ADC on IHP SG13G2. It samples while clk is high and holds while clk is low. The held
differential output equals the differential input at the sampling instant with a gain of +1, and
is valid from 4 ns after the clk edge that starts the hold until the next rising edge.

The sampling instant is set by the bottom-plate switch P1s, which opens first (on the early phase
p1e), while the summing nodes still sit at vcmi. The bootstrapped input switches P1c open after
it. A telescopic first stage and a Miller-compensated common-source second stage, each with its
own continuous-time common-mode loop, hold the sample. o1 sits between the levels the first stage's
cascodes need, and a switched-capacitor level shift, refreshed while o1 is reset, sets the second
stage's gates apart from it, at a level from a replica of the second stage held at the outputs'
level. Each stage's fixed current sinks follow a replica of the devices that source its current, the
first stage's on the summing nodes and the second's on its gates, so that the common mode holds
where the supply, temperature and mismatch move those currents. The circuit and each block's design are in the README and in the design notes.

## Pins

| pin | direction | what you connect |
|---|---|---|
| vdd, vss | supply | one supply, 1.08 to 1.32 V |
| inp, inn | in | analog input, common mode 0.6 V, 0.6 Vpp differential full scale (one 7-bit LSB is 4.69 mV) |
| outp, outn | out | held output, common mode 0.6 V, into the flash's comparator preamplifiers |
| clk | in | 100 MHz, 50 % duty, rail to rail: sample while high, hold while low |
| ibias | in | 50 uA into the IP's diode-connected NMOS, from your reference |
| vcm | in | 0.6 V reference (the flash ladder's midpoint); its load is one attenuator, 40 kohm of rppd to vss (18 and 22 kohm) with 147 and 120 fF across its halves, and the gate of the vbias2 amplifier, so behind the bench's 500 ohm it sits about 7 mV under 0.6 V, which the outputs' common mode follows |
| pd | in | power-down, active high, CMOS levels: every current off, ibias clamped to vss, both outputs at vss |

## Operating conditions

| condition | range | as simulated |
|---|---|---|
| supply | 1.08 to 1.32 V | corners below |
| temperature | -40 to 105 C | corners below |
| clock | 100 MHz, 50 % duty | 50 ps source edges through two bench inverters, about 60 ps at clk |
| input source | 100 ohm differential | 50 ohm a side |
| output load | 1.2 pF a side | the flash's preamplifier input pairs on transistors |
| vcm source | 0.6 V | through 500 ohm |
| ibias | 42.5 to 57.5 uA (50 uA nominal) | 50 uA at every row; settle also at 42.5 and 57.5 uA at every corner (rows ibias_low, ibias_high) |

Corners: typ (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V, 105 C, worst-case passives), slow_cold (ss,
1.08 V, -40 C, worst-case passives), fast_cold (ff, 1.32 V, -40 C, best-case passives), fast_hot (ff,
1.32 V, 105 C, best-case passives).

## Start-up and power-down

You may bring up vdd, ibias and pd in any order. The IP sleeps while ibias is absent (under 10.6 to
26.0 uA over the corners, the wake cell's block bench, row wake_release) or pd is high: every
current is off, the clock generator rests in the sampling state whatever clk does, and both outputs
sit at vss. In power-down an NMOS clamps the ibias pin to vss (13 to 25 mV at 50 uA over the
corners, block bench), so your bias source keeps a path. The vcm pin's attenuator (40 kohm to vss)
still draws about 15 uA (0.6 V over 40 kohm) from your 0.6 V reference in power-down. The IP wakes
by itself once ibias flows and pd is low; clk must run for it to settle.

| event | first valid hold | row |
|---|---|---|
| vdd ramps with ibias and clk present | the 20th hold after the ramp | startup |
| ibias arrives 0.5 us after the ramp | the 20th hold after ibias arrives | late_bias_startup |
| pd falls with clk running | the 50th hold is within 4.7 mV of its settled value | wake_from_pd |

The IP's supply current 0.9 to 1.2 us after the bias current steps to zero, or pd rises, in the
middle of a hold (standby bench; it is still falling slowly there as the last nodes leak to their
rails: at typ 0.65 uA at 1 us and 0.23 uA at 2 us). typ, fast_cold and fast_hot are the README's
run, as far as the rows name them; the slow corners and fast_cold in power-down are `signoff sim
signoff/trecho.toml standby` on 2026-12-26 of the circuit before the clock drivers, the bootstrap's z
pull-down and Rz were resized for the extracted core (commit e11bee5); they were not run again. In
operation the IP takes 5.86 mA at typ (row power, 7.09 mW with ibias).

| supply current, uA | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| bias cut, clk stopped low / high | 0.59 / 0.59 | 1.29 / 1.30 | 0.35 / 0.36 | 0.31 / 0.31 | 11.17 / 11.10 |
| power-down, clk stopped low / high / running | 0.54 / 0.54 / 0.54 | 1.25 / 1.25 / 1.25 | 0.31 / 0.31 / 0.32 | 0.27 / 0.27 / 0.27 | 11.51 / 11.43 / 11.47 |
| while waiting for a late bias, clk running (latebias bench, 0.4 to 0.5 us after the ramp) | - | - | 1.38 | - | 12.02 |

At fast_hot the current is the kit's leakage. The rows hold it to 1 uA at typ and 20 uA at fast_hot.

## Performance

Every row of the specification at every corner it names, and the project's own rows. Each figure
is extracted unless it carries the label model or schematic.

| label | circuit | run |
|---|---|---|
| extracted | the drawn core's C-only extraction, the clock generator, the bias and the wake cell as schematics | the clean-clone CI run of 2026-12-26 at commit ed57f07, the README's run |
| schematic | every leaf cell as its schematic | `signoff run signoff/trecho_schematic.toml` in the same run |
| model | the behavioural model, its parameters from block benches on the extracted circuit | the model bench of the same run |

The schematic figures of the rows that run on the extraction were not taken again for this circuit.
"-" is a corner that the row does not name.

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

The noise is an estimate: ngspice has no periodic noise analysis, so it is .noise of the amplifier
in hold plus the sampled kT/C. headroom, stack_headroom, p1s_ron and bootsw_stress read device
operating points, which exist on the schematic only.

Figures that no row holds, from the same extracted run:

| figure | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| HD3 on the 63/128 tone, dBc | -85.3 | -67.4 | -74.5 | -82.6 | -93.7 |
| HD2 on the 63/128 tone, dBc | -80.9 | -83.4 | -83.7 | -92.8 | -81.2 |
| output common mode at the read instant, largest distance from 0.6 V, mV | 10.6 | 16.0 | 11.9 | 3.6 | 12.1 |
| M2's current, mA (1.5 mA design) | 1.550 | 1.522 | 1.512 | 1.576 | 1.576 |
| common mode 3 ns after a 50 mV step of the outputs' common mode at the start of hold, rising / falling, mV (cmstep, design notes; the circuit before the settling mend) | 9.1 / 12.1 | 9.4 / 11.9 | 8.2 / 10.0 | 6.6 / 9.3 | 12.0 / 15.4 |

M2's gates float in hold behind the level shift. With clk stopped in hold they drift with M2's gate
leakage, about 0.02 mV/us at typ and 0.04 mV/us at fast_hot (85 and 188 pA on 4.7 pF of battery
and gate, from the loop bench's operating point); a stopped clock therefore moves M2's current by
under 0.1 % in 10 us, and the first sampling phase sets the gates again.

What is not met, or not built yet, stays open in signoff/pending, with its attempts in the design
notes:

| item | figure | where |
|---|---|---|
| model_sfdr, <= 3 dB | 8.24, 2.26, 1.56, 0.95, 9.35 dB (typ, slow_hot, slow_cold, fast_cold, fast_hot) | HD2 of the extraction at typ and fast_hot, which the model's settling does not carry |
| headroom of every amplifier, CMFB and bias device, >= 50 mV | -40.1, -65.3, -3.8, -28.7, -150.3 mV (schematic); -146.4 mV at ff, 1.08 V, 105 C | the worst devices are diode cascodes of the replica and of cmfb1, the replica's tail and cmfb1's tail at slow_cold; the stack itself keeps 28.5 mV or more with the outputs at full scale |
| the stack at ff, 1.08 V, 105 C | -1.3 mV balanced, -18.4 mV at full scale (NMOS cascodes) | o1 about 22 mV under vcm1 at fast and hot; the input pair keeps about 120 mV there |
| bootstrapped switch's stress, >= 0 mV | -8.1, -12.1, -55.3, -3.2, -4.0 mV (schematic block bench) | bp below vss at turn-on at low input, slow_cold |
| the stage interface's aims | t0_dm 52.0 dB at slow_hot (aim 55); output common mode under mismatch, mean + 3 sigma, 23.3 mV at slow_hot (aim 20) | design notes, The stage interface |
| common-mode loops' DC gain, 30 dB (the plan's budget) | cmfb1 27.8 to 34.2 dB, cmfb2 25.0 to 27.8 dB (extracted) | the replicas hold the common mode instead |
| common-mode step recovery, 3 mV within 3 ns (the plan's aim) | 6.6 to 15.4 mV (extracted, cmstep bench) | the flip's own common-mode transient is 7.9 to 13.8 mV at 3 ns |
| no more than vdd across any device through the bias's loss and power-down (rows nobias_stress, pd_stress) | -81.2 mV at fast_hot (bias cut, clk stopped high), -77.2 mV at typ (power-down, clk running); -62 to -64 mV in operation | the clock generator's edges overshoot vdd by about 60 mV in operation as well; the output reset's pull-down device at fast_hot while the outputs fall |
| the bootstrap cell's block bench in the sampling state held by power-down | not run | the standby bench reads the switches in place |
| the largest voltage across any device on the way out of power-down and of the bias's absence | not read | the wake and late-bias benches do not write their node voltages (about 0.5 GB a run); the way in is read |
| settle with 42.5 uA into ibias beyond the rows' corners | 4.14 mV at ss, 1.08 V, 105 C, best-case passives; mean + 3 sigma 3.05 mV of 30 mismatch samples at fast_cold | no row holds either case; design notes, Crossings |
| CI time, 150 core-minutes and 30 minutes | 238.4 core-minutes and 39.3 minutes (the README's run) | the host ran about 1.6 times slower than in the earlier runs |
| offset_systematic, core floorplan, supply drop, model's unseen tone and parameter files | not built yet | the later passes of the plan |

Crossings of the specification's ranges. Every figure but the last row's is schematic (`make
crossings`, every leaf cell as its schematic, 2026-12-26); the last row is the drawn core's
extraction (row settle_slow_hot_bcs, signoff/trecho_crossing.toml, which CI runs):

| row | slow_cold | fast_hot_low (ff, 1.08 V, 105 C) | slow_hot_bcs | fast_cold_wcs |
|---|---|---|---|---|
| function, mV | 1.34 | 1.01 | 1.19 | 0.38 |
| SFDR, dB | - | 84.81 | - | - |
| settle, mV | - | 0.127 | - | - |
| INL, mV | - | 0.062 | - | - |
| phase margins dm / cm1 / cm2, deg | 77.7 / 80.5 / 72.6 | refused (M2's gates 3.3 mV off vbias2) | 70.3 / 76.9 / 72.6 | 77.7 / 80.0 / 72.7 |
| early gap / nonoverlap, ps | 249.1 / 294.2 | 201.6 / 125.2 | 265.3 / 260.4 | 152.3 / 63.7 |
| stack_headroom, mV | 28.5 | -18.4 | 33.8 | 54.8 |
| headroom, mV (pending) | -3.8 | -146.4 | -65.3 | -28.7 |
| bootstrap stress, mV (pending) | -55.3 | -4.9 | -7.9 | -4.8 |
| settle, extracted core, mV | - | - | 1.27 | - |

## Curves

The held output's spectrum at typ (extracted):

![spectrum](datasheet_spectrum.png)

Settling of a full-scale step in hold at every corner, in the worse of the two directions (rising
or falling, named in the legend; extracted). The read instant is 4 ns:

![settling](datasheet_settling.png)

SFDR against input frequency from the model at each corner, with the transistors' SFDR at
49.22 MHz as points:

![SFDR against frequency](datasheet_sfdr_frequency.png)

SNDR at each corner, from the model with an ideal 7-bit quantizer:

![SNDR against corner](datasheet_sndr_corner.png)

`make datasheet` draws them again from the last `make check` run (measure/datasheet.py).

## Behavioural model

model/trecho_model.py holds one sample a clock:

    final = offset + gain v + sum of c_ij v^i s^j        v level (V), s slope (V/ns) at the sampling instant
    start = start_fraction (v + s start_delay)            where the hold's settling starts
    held  = final - V_lin asinh(sinh((final - start) / V_lin) exp(-settle_time / tau)),  V_lin = SR tau
    read  = held + noise (input-referred, times the gain), sampling instant plus a jitter draw

The third line is slewing then single-pole settling from start. The model bench takes the
parameters at each corner from block benches (a level and slope bench with stretched holds,
.noise in hold, .noise of the clock path to p1e) and never from the 128-sample tone, whose run on
the transistors it shares with row sfdr to compare. The fit fails on a misfit above 0.05 LSB at the
read instant, a gain outside 0.95 to 1.05 or a parameter within 1 % of its range's end; a part of the
start term that stops at its physical lower end (start_fraction 0: the hold settles from the reset;
start_delay 0: the start follows the sampled value without its slope) is dropped and the fit done
again. Since the stage interface the fit takes the first of the whole start term, the term
without its delay, or none, that its gates pass, start_fraction runs from 0 to 2 (above 1 a hold that
starts beyond its final value, as an overshooting loop does), and tau is the time constant of the
full-scale holds' settling envelope, from 15 mV to 2 mV. Parameters of the extracted run (model,
each corner):

| parameter | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| gain at the read instant | 0.99925 | 0.99631 | 0.99724 | 1.00180 | 1.00608 |
| offset, mV | -0.891 | -0.554 | -0.469 | -1.107 | -1.026 |
| tau, ns | 0.470 | 0.351 | 0.235 | 0.524 | 0.602 |
| V_lin, mV | 408.1 | 5.0 | 81.1 | 275.7 | 1482.2 |
| settle_time over tau | 6.20 | 6.04 | 9.40 | 6.52 | 4.68 |
| start_fraction | 0 (dropped) | 0.925 | 0 (dropped) | 0 (dropped) | 0 (dropped) |
| start_delay, ps | 0 (dropped) | 160 | 0 (dropped) | 0 (dropped) | 0 (dropped) |
| noise, uV rms | 274.0 | 294.2 | 230.9 | 258.5 | 330.2 |
| jitter (upper bound), fs | 116 | 204 | 166 | 68 | 94 |
| misfit at the read instant, rms uV | 28.8 | 44.7 | 59.2 | 11.1 | 28.3 |

| figure (model) | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| SFDR, 128-sample tone, noiseless, dB | 89.11 | 69.61 | 72.96 | 83.52 | 90.53 |
| transistors' SFDR on the same tone, extracted, dB | 80.87 | 67.35 | 74.53 | 82.57 | 81.19 |
| SNDR, 4096 points, 7-bit quantizer, dB | 43.71 | 43.77 | 43.74 | 43.39 | 43.67 |
| SNDR, 4096 points, before the quantizer, dB | 57.86 | 57.00 | 59.21 | 58.35 | 56.17 |
| SFDR, 4096 points, 7-bit quantizer, dB | 61.00 | 63.60 | 63.66 | 60.87 | 61.73 |

The fit is an effective one (design notes, The behavioural model): V_lin is the error at which the
settling stops being linear at the read instant, not the amplifier's large-signal slew rate, and
where the settling at the read instant is linear the start term is dropped in part or whole. On
this circuit the model misses the transistors by more than 3 dB at typ and fast_hot: the
transistors' HD2 there (-80.9 and -81.2 dBc) comes from the drawn core's unequal output and
pair-drain wiring, which the model's odd settling does not carry (signoff/pending, model_sfdr). Use
the model's figures at those corners as an upper bound of the SFDR, not as the IP's.

To run the model on a corner's parameters:

    python3 -m model.trecho_model --parameters build/signoff/trecho/spec/model/typ/parameters.json

It prints the SFDR and HD2 and HD3 of the 128-sample tone, and the SFDR and SNDR of a 4096-point
tone at 49.24 MHz through an ideal 7-bit quantizer, in well under a second. In Python,
`held_samples(parameters, count, cycles, amplitude)` gives a record of any coherent tone, and
`sweep_frequency` the SFDR over frequency. To take the parameters again at one corner:

    make model CORNER=slow_hot

## Area and layout

The drawn core (sampling network, five bootstrapped switches and the o1 reset, both stages and both
common-mode loops, the level shift and the off-state pulls) has an outline of 648.1 x 458.5 um in
its GDS; signoff's area figure is 297,180 um2 (signoff/trecho_core.toml, the README's run): DRC clean, LVS matched. It
is still drawn by a script from the cells' schematics, and is drawn again by hand in a later pass.
The clock generator, the bias and the wake cell are not drawn yet.

![layout](trecho_core_layout.png)
