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

## Performance

Every row of the specification at every corner it names, and the project's own rows. Each figure
is extracted unless it carries the label model or schematic.

| label | circuit | run |
|---|---|---|
| extracted | the drawn core's C-only extraction, the clock generator and the bias as schematics | the clean-clone CI run of 2026-12-26 at commit aa59d5c, the README's run (d386bea, the same circuit, printed the same figures) |
| schematic | every leaf cell as its schematic | `signoff run signoff/trecho_schematic.toml` in the same run |
| model | the behavioural model, its parameters from block benches on the extracted circuit | the model bench of the same run |

The schematic figures of the rows that run on the extraction were not taken again for this circuit.
"-" is a corner that the row does not name.

| row | limit | typ | slow_hot | slow_cold | fast_cold | fast_hot | status |
|---|---|---|---|---|---|---|---|
| sfdr | >= 50 dB | 79.79 | 68.06 | 76.33 | 81.30 | 80.45 | met |
| sfdr_typ_stretch | >= 60 dB, stretch | 79.79 | - | - | - | - | stretch, met |
| settle | <= 2.3 mV | 0.535 | 0.298 | 0.127 | 0.067 | 0.884 | met |
| inl | <= 1 mV | 0.081 | 0.214 | 0.048 | 0.068 | 0.083 | met |
| pm_dm | >= 55 deg | 66.67 | 70.89 | 70.62 | 62.15 | 62.34 | met |
| pm_cm1 | >= 55 deg | 75.52 | 77.52 | 77.63 | 73.30 | 73.79 | met |
| pm_cm2 | >= 55 deg | 66.25 | 70.94 | 67.81 | 62.57 | 65.71 | met |
| core_pm_dm | >= 55 deg, core alone | 66.67 | 70.89 | 70.62 | 62.15 | 62.34 | met |
| offset | <= 2 mV, sigma of 30 | 1.514 | 1.451 | 1.660 | 1.534 | 1.682 | met |
| noise | <= 300 uV rms, estimate | 273.5 | - | - | - | - | met |
| power | <= 10 mW | 7.066 | - | - | - | - | met |
| function_typ | <= 4.7 mV | 1.597 | - | - | - | - | met |
| function | <= 4.7 mV | 1.597 | 1.066 | 0.921 | 1.269 | 2.084 | met |
| startup | <= 4.7 mV | 1.577 | 0.621 | 0.702 | 1.199 | 2.060 | met |
| model_sfdr | <= 3 dB | 9.543 (model) | 7.871 (model) | 0.477 (model) | 0.876 (model) | 10.200 (model) | missed, pending |
| model_sndr_stretch | >= 42 dB, stretch | 43.72 (model) | 43.57 (model) | 43.62 (model) | 43.46 (model) | 43.63 (model) | stretch, met |
| early_gap | >= 50 ps, own | 308.7 | 464.4 | 425.3 | 215.8 | 254.5 | met |
| nonoverlap | >= 50 ps, own | 193.2 | 348.4 | 422.0 | 111.6 | 89.0 | met |
| loop_gain_dc | >= 50 dB, own | 55.44 | 52.03 | 55.13 | 57.62 | 55.17 | met |
| out_cm | <= 30 mV, own | 9.60 | 15.21 | 11.24 | 2.63 | 10.65 | met |
| out_cm_mismatch | <= 30 mV every sample of 30, own | 11.71 | 20.47 | 16.22 | 9.64 | 22.14 | met |
| out_cm_mismatch_3sigma | <= 30 mV, mean + 3 sigma of 30, own | 14.57 | 22.11 | 16.66 | 11.80 | 23.11 | met |
| settle_mismatch | <= 2.3 mV, 3 sigma of 30, own | - | 1.127 | 0.781 | - | - | met |
| ibias_low | <= 2.3 mV at 42.5 uA, own | 0.279 | 1.368 | 1.177 | 0.670 | 1.509 | met |
| ibias_high | <= 2.3 mV at 57.5 uA, own | 0.362 | 0.407 | 0.257 | 0.129 | 0.420 | met |
| stack_headroom | >= 25 mV, own | 46.1 (schematic) | 33.8 (schematic) | 28.5 (schematic) | 54.8 (schematic) | 47.1 (schematic) | met |
| headroom | >= 50 mV, own | -40.1 (schematic) | -65.3 (schematic) | -3.8 (schematic) | -28.7 (schematic) | -150.3 (schematic) | missed, pending |
| p1s_ron | <= 100 ohm, own | 60.7 (schematic) | 57.4 (schematic) | 52.6 (schematic) | 69.3 (schematic) | 76.9 (schematic) | met |
| bootsw_stress | >= 0 mV, own | -7.6 (schematic) | -8.5 (schematic) | -59.1 (schematic) | -3.2 (schematic) | -4.0 (schematic) | missed, pending |

The noise is an estimate: ngspice has no periodic noise analysis, so it is .noise of the amplifier
in hold plus the sampled kT/C. headroom, stack_headroom, p1s_ron and bootsw_stress read device
operating points, which exist on the schematic only.

Figures that no row holds, from the same extracted run:

| figure | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| HD3 on the 63/128 tone, dBc | -87.6 | -68.1 | -76.3 | -81.3 | -89.6 |
| HD2 on the 63/128 tone, dBc | -79.8 | -79.7 | -86.0 | -93.5 | -80.5 |
| output common mode at the read instant, largest distance from 0.6 V, mV | 9.6 | 15.2 | 11.2 | 2.6 | 10.6 |
| M2's current, mA (1.5 mA design) | 1.550 | 1.522 | 1.512 | 1.576 | 1.576 |
| common mode 3 ns after a 50 mV step of the outputs' common mode at the start of hold, rising / falling, mV (cmstep, design notes) | 9.1 / 12.1 | 9.4 / 11.9 | 8.2 / 10.0 | 6.6 / 9.3 | 12.0 / 15.4 |

M2's gates float in hold behind the level shift. With clk stopped in hold they drift with M2's gate
leakage, about 0.02 mV/us at typ and 0.04 mV/us at fast_hot (85 and 188 pA on 4.7 pF of battery
and gate, from the loop bench's operating point); a stopped clock therefore moves M2's current by
under 0.1 % in 10 us, and the first sampling phase sets the gates again.

What is not met, or not built yet, stays open in signoff/pending, with its attempts in the design
notes:

| item | figure | where |
|---|---|---|
| model_sfdr, <= 3 dB | 9.54, 7.87, 0.48, 0.88, 10.20 dB (typ, slow_hot, slow_cold, fast_cold, fast_hot) | HD2 of the extraction at typ and fast_hot, which the model's settling does not carry; the fold-back of the read values at full scale at slow_hot |
| headroom of every amplifier, CMFB and bias device, >= 50 mV | -40.1, -65.3, -3.8, -28.7, -150.3 mV (schematic); -146.4 mV at ff, 1.08 V, 105 C | the worst devices are diode cascodes of the replica and of cmfb1, the replica's tail and cmfb1's tail at slow_cold; the stack itself keeps 28.5 mV or more with the outputs at full scale |
| the stack at ff, 1.08 V, 105 C | -1.3 mV balanced, -18.5 mV at full scale (NMOS cascodes) | o1 about 22 mV under vcm1 at fast and hot; the input pair keeps about 120 mV there |
| bootstrapped switch's stress, >= 0 mV | -7.6, -8.5, -59.1, -3.2, -4.0 mV (schematic block bench) | bp below vss at turn-on at low input, slow_cold |
| the stage interface's aims | t0_dm 52.0 dB at slow_hot (aim 55); output common mode under mismatch, mean + 3 sigma, 22.1 and 23.1 mV at slow_hot and fast_hot (aim 20) | design notes, The stage interface |
| common-mode loops' DC gain, 30 dB (the plan's budget) | cmfb1 27.8 to 34.2 dB, cmfb2 25.0 to 27.8 dB (extracted) | the replicas hold the common mode instead |
| common-mode step recovery, 3 mV within 3 ns (the plan's aim) | 6.6 to 15.4 mV (extracted, cmstep bench) | the flip's own common-mode transient is 7.9 to 13.8 mV at 3 ns |
| power-down, no current without bias | not built yet | the next pass of the plan |
| offset_systematic, core floorplan, supply drop, model's unseen tone and parameter files | not built yet | the later passes of the plan |

Crossings of the specification's ranges (`make crossings`, schematic leaf cells, 2026-12-26):

| row | slow_cold | fast_hot_low (ff, 1.08 V, 105 C) | slow_hot_bcs | fast_cold_wcs |
|---|---|---|---|---|
| function, mV | 1.17 | 1.01 | 1.19 | 0.35 |
| SFDR, dB | - | 86.12 | - | - |
| settle, mV | - | 0.137 | - | - |
| INL, mV | - | 0.051 | - | - |
| phase margins dm / cm1 / cm2, deg | 75.5 / 80.1 / 72.8 | refused (M2's gates 3.3 mV off vbias2) | 68.5 / 76.6 / 72.6 | 75.2 / 79.5 / 72.9 |
| early gap / nonoverlap, ps | 270.0 / 344.9 | 216.9 / 145.4 | 288.8 / 302.0 | 161.2 / 80.1 |
| stack_headroom, mV | 28.5 | -18.5 | 33.8 | 54.8 |
| headroom, mV (pending) | -3.8 | -146.4 | -65.3 | -28.7 |
| bootstrap stress, mV (pending) | -59.1 | -4.9 | -7.6 | -4.6 |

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
.noise in hold, .noise of the clock path to p1e) and never from the 128-sample tone, which it runs
once more on the transistors to compare. The fit fails on a misfit above 0.05 LSB at the read
instant, a gain outside 0.95 to 1.05 or a parameter within 1 % of its range's end; a part of the
start term that stops at its physical lower end (start_fraction 0: the hold settles from the reset;
start_delay 0: the start follows the sampled value without its slope) is dropped and the fit done
again. Since the stage interface the fit takes the first of the whole start term, the term
without its delay, or none, that its gates pass, start_fraction runs from 0 to 2 (above 1 a hold that
starts beyond its final value, as an overshooting loop does), and tau is the time constant of the
full-scale holds' settling envelope, from 15 mV to 2 mV. Parameters of the extracted run (model,
each corner):

| parameter | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| gain at the read instant | 1.00015 | 0.99914 | 0.99686 | 1.00293 | 1.01812 |
| offset, mV | -0.875 | -0.580 | -0.737 | -1.070 | -1.039 |
| tau, ns | 0.553 | 0.238 | 0.175 | 0.536 | 0.625 |
| V_lin, mV | 688.7 | 81.9 | 2.3 | 278.5 | 1743.7 |
| settle_time over tau | 5.75 | 8.73 | 1.61 | 5.52 | 3.84 |
| start_fraction | 0 (dropped) | 0 (dropped) | 1.004 | 0.240 | 0 (dropped) |
| start_delay, ps | 0 (dropped) | 0 (dropped) | 141 | 0 (dropped) | 0 (dropped) |
| noise, uV rms | 273.5 | 293.2 | 230.3 | 258.4 | 330.0 |
| jitter (upper bound), fs | 104 | 178 | 131 | 62 | 86 |
| misfit at the read instant, rms uV | 30.9 | 135.4 | 42.4 | 11.1 | 31.8 |

| figure (model) | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| SFDR, 128-sample tone, noiseless, dB | 89.33 | 75.93 | 76.81 | 82.17 | 90.65 |
| transistors' SFDR on the same tone, extracted, dB | 79.79 | 68.06 | 76.33 | 81.30 | 80.45 |
| SNDR, 4096 points, 7-bit quantizer, dB | 43.72 | 43.57 | 43.62 | 43.46 | 43.63 |
| SNDR, 4096 points, before the quantizer, dB | 57.86 | 57.21 | 59.28 | 58.33 | 56.07 |
| SFDR, 4096 points, 7-bit quantizer, dB | 61.93 | 62.67 | 61.84 | 60.93 | 62.00 |

The fit is an effective one (design notes, The behavioural model): V_lin is the error at which the
settling stops being linear at the read instant, not the amplifier's large-signal slew rate, and
where the settling at the read instant is linear the start term is dropped in part or whole. On
this circuit the model misses the transistors by more than 3 dB at typ, slow_hot and fast_hot: the
transistors' HD2 there comes from the drawn core's unequal output and pair-drain wiring, which the
model's odd settling does not carry, and at slow_hot the read values fold back at full scale
(signoff/pending, model_sfdr). Use the model's figures at those corners as an upper bound of the
SFDR, not as the IP's.

To run the model on a corner's parameters:

    python3 -m model.trecho_model --parameters build/signoff/trecho/spec/model/typ/parameters.json

It prints the SFDR and HD2 and HD3 of the 128-sample tone, and the SFDR and SNDR of a 4096-point
tone at 49.24 MHz through an ideal 7-bit quantizer, in well under a second. In Python,
`held_samples(parameters, count, cycles, amplitude)` gives a record of any coherent tone, and
`sweep_frequency` the SFDR over frequency. To take the parameters again at one corner:

    make model CORNER=slow_hot

## Area and layout

The drawn core (sampling network, five bootstrapped switches and the o1 reset, both stages and both
common-mode loops, and the level shift) has an outline of 635.9 x 455.0 um in its GDS; signoff's
area figure is 289,356 um2 (signoff/trecho_core.toml, the README's run): DRC clean, LVS matched. It
is still drawn by a script from the cells' schematics, and is drawn again by hand in a later pass.
The clock generator and the bias are not drawn yet.

![layout](trecho_core_layout.png)
