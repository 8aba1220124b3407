# Trecho datasheet

Trecho is a fully differential, flip-around, bottom-plate sample-and-hold for a 7-bit, 100 MS/s
flash ADC on IHP SG13G2. It samples while clk is high and holds while clk is low. The held
differential output equals the differential input at the sampling instant with a gain of +1, and
is valid from 4 ns after the clk edge that starts the hold until the next rising edge.

The sampling instant is set by the bottom-plate switch P1s, which opens first (on the early phase
p1e), while the summing nodes still sit at vcmi. The bootstrapped input switches P1c open after
it. A telescopic first stage and a Miller-compensated common-source second stage, each with its
own continuous-time common-mode loop, hold the sample. The circuit and each block's design are in
the README and in the design notes.

## Pins

| pin | direction | what you connect |
|---|---|---|
| vdd, vss | supply | one supply, 1.08 to 1.32 V |
| inp, inn | in | analog input, common mode 0.6 V, 0.6 Vpp differential full scale (one 7-bit LSB is 4.69 mV) |
| outp, outn | out | held output, common mode 0.6 V, into the flash's comparator preamplifiers |
| clk | in | 100 MHz, 50 % duty, rail to rail: sample while high, hold while low |
| ibias | in | 50 uA into the IP's diode-connected NMOS, from your reference |
| vcm | in | 0.6 V reference (the flash ladder's midpoint), attenuator load only |

## Operating conditions

| condition | range | as simulated |
|---|---|---|
| supply | 1.08 to 1.32 V | corners below |
| temperature | -40 to 105 C | corners below |
| clock | 100 MHz, 50 % duty | 50 ps source edges through two bench inverters, about 60 ps at clk |
| input source | 100 ohm differential | 50 ohm a side |
| output load | 1.2 pF a side | the flash's preamplifier input pairs on transistors |
| vcm source | 0.6 V | through 500 ohm |

Corners: typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, worst-case passives), slow_hot (ss,
1.08 V, 105 C, worst-case passives), fast_cold (ff, 1.32 V, -40 C, best-case passives).

## Performance

Every row of the specification at every corner it names. Each figure reads extracted / schematic,
or carries the label model.

| label | circuit | run |
|---|---|---|
| extracted | the drawn core's C-only extraction, the clock generator and the bias as schematics | the `make check` run of 2026-12-25 that ended at 14:56 UTC (its `signoff run` of signoff/trecho.toml) |
| schematic | every block as its schematic, with the architecture's wire-load estimates | the README's schematic run of the same circuit, 2026-12-25 |
| model | the behavioural model, its parameters from block benches on the extracted circuit | the model bench of the same `make check` run |

"-" is a corner that the specification does not state for that row.

| row | limit | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| SFDR, 63/128 tone, 128 samples, dB | >= 50 | 75.44 / 79.87 | 61.13 / 65.94 | 60.39 / 65.01 | 85.78 / 92.67 |
| SFDR at typ, stretch, dB | >= 60 | 75.44 / 79.87 | - | - | - |
| settling, 4 ns after a full-scale step, mV | <= 2.3 | 0.129 / 0.070 | 1.736 / 1.074 | 1.790 / 1.579 | 0.198 / 0.214 |
| ramp INL, 128 samples, mV | <= 1 | 0.095 / 0.074 | 0.587 / 0.323 | 0.689 / 0.390 | 0.055 / 0.018 |
| phase margin, differential loop, deg | >= 55 | 75.2 / 79.4 | 76.1 / 80.5 | 73.7 / 77.8 | 76.2 / 80.5 |
| phase margin, first CM loop, deg | >= 55 | 61.2 / 63.7 | 60.1 / 62.8 | 63.6 / 66.5 | 58.5 / 60.5 |
| phase margin, second CM loop, deg | >= 55 | 68.7 / 76.1 | 68.8 / 74.8 | 71.8 / 78.0 | 65.4 / 73.4 |
| offset, sigma of 30 fixed-seed samples, untrimmed, mV | <= 2 | 1.524 / 1.592 | 1.981 / 1.776 | 1.581 / 1.511 | 1.645 / 1.744 |
| input-referred noise, estimate, uV rms | <= 300 | 266.3 / 274.9 | - | - | - |
| power, mW | <= 10 | 7.17 / 6.94 | - | - | - |
| function, 16-level staircase, worst error, mV | <= 4.7 | 1.504 / 0.886 | 2.396 / 1.863 | 2.954 / 2.583 | 1.297 / 0.620 |
| start-up, error at the 20th hold, mV | <= 4.7 | 1.362 / 0.547 | 1.956 / 1.086 | 2.416 / 1.579 | 1.215 / 0.363 |
| model against transistors, abs SFDR difference, dB (model) | <= 3 | 0.06 | 0.93 | 1.09 | 0.26 |
| model SNDR, ideal 7-bit quantizer, stretch, dB (model) | >= 42 | 43.69 | 43.79 | 43.65 | 43.63 |

The noise is an estimate: ngspice has no periodic noise analysis, so it is .noise of the amplifier
in hold plus the sampled kT/C. The offset row runs on the extraction, and its schematic figure is
given beside it. The phase margins of the core's differential loop alone (signoff/trecho_core.toml,
extracted) read the same as the whole circuit's.

Figures that no row holds, from the same extracted run:

| figure | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| HD3 on the 63/128 tone, dBc | -75.4 | -61.1 | -60.4 | -85.8 |
| HD2 on the 63/128 tone, dBc | -85.0 | -68.0 | -65.5 | -88.3 |
| P1s off before P1c off, ps | 485.5 | 711.8 | 749.1 | 327.5 |
| P1c off before P2 on, ps | 180.3 | 429.5 | 326.9 | 105.5 |

Two of the project's own rows are not met and stay open (signoff/pending, with their attempts in
the design notes): the headroom of the telescopic stack (schematic, -29.7 mV at slow_hot against a
50 mV margin) and the bootstrapped switch's stress (schematic, up to 80 mV more than vdd across a
device at slow_cold).

## Curves

The held output's spectrum at typ (extracted):

![spectrum](datasheet_spectrum.png)

Settling of a full-scale step in hold at every corner (extracted). The read instant is 4 ns:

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
once more on the transistors to compare. Parameters of the `make check` run (model, each corner):

| parameter | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| gain at the read instant | 0.99832 | 0.99813 | 0.99776 | 0.99864 |
| offset, mV | -0.889 | -0.557 | -0.736 | -0.833 |
| tau, ns | 0.392 | 0.440 | 0.501 | 0.352 |
| V_lin, mV | 8.58 | 2.26 | 2.42 | 86.6 |
| settle_time over tau | 4.49 | 2.20 | 2.18 | 9.85 |
| start_fraction | 0.937 | 0.978 | 0.976 | 0.006 |
| pedestal's slope term c01, ps | 105.4 | 189.0 | 192.8 | 54.6 |
| noise, uV rms | 266.3 | 223.1 | 282.9 | 253.3 |
| jitter (upper bound), fs | 148 | 191 | 255 | 88 |
| misfit at the read instant, rms uV | 10.9 | 52.5 | 77.4 | 8.1 |

| figure (model) | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| SFDR, 128-sample tone, noiseless, dB | 75.37 | 60.20 | 59.30 | 85.53 |
| transistors' SFDR on the same tone, extracted, dB | 75.44 | 61.13 | 60.39 | 85.78 |
| SNDR, 4096 points, 7-bit quantizer, dB | 43.69 | 43.79 | 43.65 | 43.63 |
| SNDR, 4096 points, before the quantizer, dB | 58.01 | 56.28 | 54.59 | 58.54 |
| SFDR, 4096 points, 7-bit quantizer, dB | 60.96 | 59.98 | 60.75 | 61.38 |

The fit is an effective one (design notes, The behavioural model): V_lin is the error at which the
settling stops being linear at the read instant, not the amplifier's large-signal slew rate, and
at fast_cold, where the settling is linear, start_fraction goes to zero.

To run the model on a corner's parameters:

    python3 -m model.trecho_model --parameters build/signoff/trecho/spec/model/typ/parameters.json

It prints the SFDR and HD2 and HD3 of the 128-sample tone, and the SFDR and SNDR of a 4096-point
tone at 49.24 MHz through an ideal 7-bit quantizer, in well under a second. In Python,
`held_samples(parameters, count, cycles, amplitude)` gives a record of any coherent tone, and
`sweep_frequency` the SFDR over frequency. To take the parameters again at one corner:

    make model CORNER=slow_hot

## Area and layout

The drawn core (sampling network, six bootstrapped switches, both stages and both common-mode
loops) is 487 x 333 um, 162,350 um2 (signoff/trecho_core.toml, the same `make check`): DRC clean,
LVS matched. The clock generator and the bias are not drawn yet.

![layout](trecho_core_layout.png)
