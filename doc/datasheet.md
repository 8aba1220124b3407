# Trecho datasheet

Trecho is a fully differential, flip-around, bottom-plate sample-and-hold for a 7-bit, 100 MS/s
flash ADC on IHP SG13G2. It samples while clk is high and holds while clk is low. The held
differential output equals the differential input at the sampling instant with a gain of +1, and
is valid from 4 ns after the clk edge that starts the hold until the next rising edge.

The sampling instant is set by the bottom-plate switch P1s, which opens first (on the early phase
p1e), while the summing nodes still sit at vcmi. The bootstrapped input switches P1c open after
it. A telescopic first stage and a Miller-compensated common-source second stage, each with its
own continuous-time common-mode loop, hold the sample. Each stage's fixed current sinks follow a
replica of the devices that source its current, the first stage's on the summing nodes and the
second's on o1, so that the common mode holds where the supply, temperature and mismatch move those
currents. The circuit and each block's design are in the README and in the design notes.

## Pins

| pin | direction | what you connect |
|---|---|---|
| vdd, vss | supply | one supply, 1.08 to 1.32 V |
| inp, inn | in | analog input, common mode 0.6 V, 0.6 Vpp differential full scale (one 7-bit LSB is 4.69 mV) |
| outp, outn | out | held output, common mode 0.6 V, into the flash's comparator preamplifiers |
| clk | in | 100 MHz, 50 % duty, rail to rail: sample while high, hold while low |
| ibias | in | 50 uA into the IP's diode-connected NMOS, from your reference |
| vcm | in | 0.6 V reference (the flash ladder's midpoint); its load is one attenuator, 40 kohm of rppd to vss with 120 fF across each half, so behind the bench's 500 ohm it sits about 7 mV under 0.6 V, which the outputs' common mode follows |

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
reads extracted / schematic, or carries the label model or schematic.

| label | circuit | run |
|---|---|---|
| extracted | the drawn core's C-only extraction, the clock generator and the bias as schematics | `signoff run signoff/trecho.toml` of 2026-12-25 at commit 06f0717, the README's run |
| schematic | every cell as its schematic, the clock wires at the top level at their 20 fF estimates | `signoff sim signoff/trecho.toml BENCH --schematic` of every bench, the same circuit and day |
| model | the behavioural model, its parameters from block benches on the extracted circuit | the model bench of the extracted run |

"-" is a corner that the row does not name.

| row | limit | typ | slow_hot | slow_cold | fast_cold | fast_hot | status |
|---|---|---|---|---|---|---|---|
| sfdr | >= 50 dB | 82.32 / 82.88 | 65.11 / 68.94 | 70.05 / 71.23 | 90.65 / 91.66 | 85.60 / 88.12 | met |
| sfdr_typ_stretch | >= 60 dB, stretch | 82.32 / 82.88 | - | - | - | - | stretch, met |
| settle | <= 2.3 mV | 0.315 / 0.187 | 0.230 / 0.876 | 0.497 / 0.592 | 0.145 / 0.029 | 0.309 / 0.173 | met |
| inl | <= 1 mV | 0.070 / 0.059 | 0.302 / 0.223 | 0.207 / 0.182 | 0.031 / 0.019 | 0.035 / 0.028 | met |
| pm_dm | >= 55 deg | 74.78 / 79.38 | 73.18 / 77.68 | 75.11 / 80.07 | 75.81 / 80.47 | 75.97 / 80.13 | met |
| pm_cm1 | >= 55 deg | 72.64 / 75.50 | 74.99 / 77.90 | 75.45 / 78.46 | 70.09 / 72.84 | 71.55 / 73.89 | met |
| pm_cm2 | >= 55 deg | 61.68 / 74.13 | 64.56 / 76.81 | 61.96 / 74.82 | 58.87 / 71.37 | 65.25 / 75.54 | met |
| core_pm_dm | >= 55 deg, core alone | 74.78 / - | 73.18 / - | 75.11 / - | 75.81 / - | 75.97 / - | met |
| offset | <= 2 mV, sigma of 30 | 1.364 / 1.374 | 1.333 / 1.274 | 1.719 / 1.589 | 1.510 / 1.558 | 1.832 / 1.885 | met |
| noise | <= 300 uV rms, estimate | 270.0 / 276.1 | - | - | - | - | met |
| power | <= 10 mW | 6.986 / 6.834 | - | - | - | - | met |
| function_typ | <= 4.7 mV | 1.710 / 0.970 | - | - | - | - | met |
| function | <= 4.7 mV | 1.710 / 0.970 | 1.708 / 1.805 | 1.654 / 1.276 | 1.683 / 0.778 | 4.005 / 3.063 | met |
| startup | <= 4.7 mV | 1.574 / 0.751 | 1.374 / 1.447 | 1.422 / 1.003 | 1.575 / 0.556 | 3.642 / 2.615 | met |
| model_sfdr | <= 3 dB | 1.222 (model) | 0.229 (model) | 0.837 (model) | 1.904 (model) | 0.705 (model) | met |
| model_sndr_stretch | >= 42 dB, stretch | 43.78 (model) | 43.73 (model) | 43.83 (model) | 43.69 (model) | 43.51 (model) | stretch, met |
| early_gap | >= 50 ps, own | 303.3 / 201.5 | 456.3 / 290.8 | 419.1 / 261.3 | 212.0 / 150.5 | 249.9 / 183.2 | met |
| nonoverlap | >= 50 ps, own | 181.3 / 159.4 | 327.3 / 287.6 | 400.2 / 343.7 | 104.3 / 86.7 | 81.9 / 63.5 | met |
| out_cm | <= 30 mV, own | 5.943 / 0.669 | 5.809 / 2.387 | 5.025 / 1.478 | 2.584 / 1.717 | 14.340 / 9.493 | met |
| out_cm_mismatch | <= 30 mV every sample of 30, own | 9.860 / 6.032 | 10.663 / 9.430 | 8.393 / 9.329 | 10.509 / 9.257 | 26.852 / 22.536 | met |
| settle_mismatch | <= 2.3 mV, 3 sigma of 30, own | - | 1.462 / 1.591 | 1.383 / 1.140 | - | - | met |
| ibias_low | <= 2.3 mV at 42.5 uA, own | 0.304 / 0.279 | 0.108 / 1.144 | 0.198 / 0.823 | 0.218 / 0.066 | 0.391 / 0.251 | met |
| ibias_high | <= 2.3 mV at 57.5 uA, own | 0.272 / 0.126 | 0.453 / 0.711 | 0.576 / 0.441 | 0.090 / 0.009 | 0.243 / 0.123 | met |
| headroom | >= 50 mV, own | -39.6 (schematic) | -64.7 (schematic) | 9.2 (schematic) | -28.2 (schematic) | -154.1 (schematic) | missed, pending |
| p1s_ron | <= 100 ohm, own | 58.0 (schematic) | 55.1 (schematic) | 50.5 (schematic) | 66.0 (schematic) | 73.2 (schematic) | met |
| bootsw_stress | >= 0 mV, own | -7.6 (schematic) | -8.5 (schematic) | -59.1 (schematic) | -3.2 (schematic) | -4.0 (schematic) | missed, pending |

The noise is an estimate: ngspice has no periodic noise analysis, so it is .noise of the amplifier
in hold plus the sampled kT/C. The offset row runs on the extraction, and its schematic figure is
given beside it. headroom, p1s_ron and bootsw_stress read device operating points, which exist on
the schematic only.

Figures that no row holds, from the same extracted run:

| figure | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| HD3 on the 63/128 tone, dBc | -82.3 | -65.1 | -70.0 | -90.7 | -85.6 |
| HD2 on the 63/128 tone, dBc | -88.2 | -82.7 | -83.4 | -91.3 | -92.1 |
| output common mode at the read instant, largest distance from 0.6 V, mV | 5.9 | 5.8 | 5.0 | 2.6 | 14.3 |
| common mode after a 50 mV step of the outputs' common mode at the start of hold, 3 ns later, rising / falling, mV | 7.6 / 11.1 | 4.0 / 7.2 | 6.5 / 10.0 | 7.4 / 10.5 | 8.0 / 10.9 |

What is not met, or not built yet, stays open in signoff/pending, with its attempts in the design
notes:

| item | figure | where |
|---|---|---|
| headroom of every amplifier, CMFB and bias device, >= 50 mV | -39.6, -64.7, 9.2, -28.2, -154.1 mV (schematic; typ, slow_hot, slow_cold, fast_cold, fast_hot); -146.1 mV at ff, 1.08 V, 105 C | the worst devices are diode cascodes and, at fast_hot, the PMOS cascodes (o1 = vdd - Vsg2 leaves the PMOS half about 0.55 V) |
| bootstrapped switch's stress, >= 0 mV | -7.6, -8.5, -59.1, -3.2, -4.0 mV (schematic block bench) | bp below vss at turn-on at low input, slow_cold |
| common-mode loops' DC gain, 30 dB (the plan's budget) | cmfb1 27.3 to 34.2 dB, cmfb2 21.9 to 25.6 dB (extracted) | the replicas hold the common mode instead |
| common-mode step recovery, 3 mV within 3 ns (the plan's aim) | 4.0 to 11.1 mV (extracted, cmstep bench) | the flip's own common-mode transient is 5.9 to 9.4 mV at 3 ns |
| offset_systematic, core floorplan, supply drop, power-down, model's unseen tone and parameter files | not built yet | the next passes of the plan |

Crossings of the specification's ranges (`make crossings`, schematic leaf cells, 2026-12-25):

| row | slow_cold | fast_hot_low (ff, 1.08 V, 105 C) | slow_hot_bcs | fast_cold_wcs |
|---|---|---|---|---|
| function, mV | 1.28 | 3.06 | 1.34 | 0.83 |
| SFDR, dB | - | 78.27 | - | - |
| settle, mV | - | 0.233 | - | - |
| INL, mV | - | 0.076 | - | - |
| phase margins dm / cm1 / cm2, deg | 80.1 / 78.5 / 74.8 | 76.5 / 74.3 / 73.3 | 71.5 / 73.8 / 69.0 | 88.2 / 77.7 / 77.1 |
| early gap / nonoverlap, ps | 261.3 / 343.7 | 211.5 / 144.1 | 280.0 / 299.9 | 157.4 / 79.6 |
| headroom, mV (pending) | 9.2 | -146.1 | -64.7 | -28.2 |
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
again. Parameters of the extracted run (model, each corner):

| parameter | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| gain at the read instant | 0.99711 | 0.99824 | 0.99711 | 0.99823 | 0.99102 |
| offset, mV | -0.791 | -0.624 | -0.621 | -0.935 | -0.968 |
| tau, ns | 0.303 | 0.436 | 0.368 | 0.482 | 0.400 |
| V_lin, mV | 100.7 | 15.9 | 52.5 | 325.5 | 434.5 |
| settle_time over tau | 7.06 | 6.46 | 8.64 | 7.48 | 6.49 |
| start_fraction | 0.434 | 0.789 | 0.251 | 0 (dropped) | 0 (dropped) |
| start_delay, ps | 0 (dropped) | 149 | 0 (dropped) | 0 (dropped) | 0 (dropped) |
| noise, uV rms | 270.0 | 286.3 | 225.9 | 257.7 | 333.0 |
| jitter (upper bound), fs | 104 | 178 | 131 | 62 | 86 |
| misfit at the read instant, rms uV | 8.8 | 49.0 | 19.3 | 5.5 | 4.5 |

| figure (model) | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| SFDR, 128-sample tone, noiseless, dB | 83.54 | 65.34 | 70.88 | 92.55 | 86.30 |
| transistors' SFDR on the same tone, extracted, dB | 82.32 | 65.11 | 70.05 | 90.65 | 85.60 |
| SNDR, 4096 points, 7-bit quantizer, dB | 43.78 | 43.73 | 43.83 | 43.69 | 43.51 |
| SNDR, 4096 points, before the quantizer, dB | 57.98 | 56.80 | 59.23 | 58.40 | 56.16 |
| SFDR, 4096 points, 7-bit quantizer, dB | 62.04 | 62.53 | 63.37 | 61.09 | 61.53 |

The fit is an effective one (design notes, The behavioural model): V_lin is the error at which the
settling stops being linear at the read instant, not the amplifier's large-signal slew rate, and
where the settling at the read instant is linear (typ, fast_cold, fast_hot) the start term is
dropped in part or whole.

To run the model on a corner's parameters:

    python3 -m model.trecho_model --parameters build/signoff/trecho/spec/model/typ/parameters.json

It prints the SFDR and HD2 and HD3 of the 128-sample tone, and the SFDR and SNDR of a 4096-point
tone at 49.24 MHz through an ideal 7-bit quantizer, in well under a second. In Python,
`held_samples(parameters, count, cycles, amplitude)` gives a record of any coherent tone, and
`sweep_frequency` the SFDR over frequency. To take the parameters again at one corner:

    make model CORNER=slow_hot

## Area and layout

The drawn core (sampling network, five bootstrapped switches and the o1 reset, both stages and both
common-mode loops) has an outline of 474.5 x 430.6 um in its GDS; signoff's area figure is 204,350
um2 (signoff/trecho_core.toml, 2026-12-25): DRC clean, LVS matched. The clock generator and the
bias are not drawn yet.

![layout](trecho_core_layout.png)
