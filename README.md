# Trecho

Trecho is a fully differential, flip-around, bottom-plate sample-and-hold for a 7-bit, 100 MS/s
flash ADC, on IHP SG13G2 (sg13_lv devices, cap_cmim capacitors, rppd resistors), for a 1.08 to
1.32 V supply and -40 to 105 C. It samples while clk is high and holds while it is low; the held
differential output is valid from 4 ns after the clk edge that starts the hold.

This is the first circuit on transistors: every block is a hand-written SPICE subcircuit, the
whole circuit does its job at the typical corner, and every row of the specification has its
bench. Nothing is drawn yet; every figure below is from the schematic (with estimated wire loads
and junction areas). What is not met or not built yet is listed in `signoff/pending`.

## Circuit

```
            50 ohm a side, CM 0.6 V                                        2 x flash_load (1.2 pF a side)
 inp --[P1c boot]--+-- Cs 0.8p --+-- sump --+   +------------+ o1n +------------+ outn --+--> outn
                   |             |          +-->|  ota1      |---->|  ota2      |--------+
                   +--[P2 boot]--> outp     |   | telescopic | o1p | PMOS CS,   | outp --+--> outp
 inn --[P1c boot]--+-- Cs 0.8p --+-- sumn --+   | + cmfb1    |---->| Rz, Cc     |        |
                   +--[P2 boot]--> outn         +--[o1 reset]+     | + cmfb2    |--[out reset]
                   P1s (plain, on p1e) to vcmi and across             +------------+
 clk   --> trecho_clkgen --> p1 (P1c, resets), p1e (P1s, falls first), p2 (P2), complements
 ibias --> trecho_bias   --> tail, cascode and load biases; vcm1 (o1 reference); vcmi (summing nodes)
 vcm   --> trecho_cmfb2 (0.6 V reference, attenuator load only)
```

- Sampling (clk high): each Cs tracks its input through a bootstrapped NMOS (P1c); P1s holds the
  summing nodes at vcmi and shorts them together; resets short outp to outn and o1p to o1n.
- Sampling instant: p1e falls first, so P1s opens with both ends at vcmi (bottom-plate sampling);
  then p1 falls and P1c opens.
- Hold (clk low): P2 flips each Cs onto the output of its own side (the inp side's Cs onto outp),
  so outp - outn follows the sampled inp - inn with a gain of +1.

| file | block |
|---|---|
| spice/trecho_clkgen.spice | non-overlapping clock generator (cross-coupled NOR pair), p1, p1e, p2 and complements |
| spice/trecho_bootsw.spice | clock-bootstrapped NMOS switch (P1c, P2, both resets) |
| spice/trecho_sampnet.spice | Cs (8 cap_cmim units a side) and the plain P1s switches |
| spice/trecho_bias.spice | biases from ibias; vcmi from a replica of the input pair, vcm1 from a replica of the second stage |
| spice/trecho_ota1.spice | telescopic first stage, PMOS input pair of 16 instances a side |
| spice/trecho_ota2.spice | PMOS common-source second stage, Miller Cc through Rz |
| spice/trecho_cmfb1.spice | first-stage common-mode feedback (degenerated differential-difference pairs) |
| spice/trecho_cmfb2.spice | second-stage common-mode feedback (attenuators into a mirror-loaded DDA) |
| spice/trecho_amp.spice, trecho_core.spice, trecho.spice | levels: instances and wire-load estimates |

Ports of `trecho`: `vdd vss inp inn outp outn clk ibias vcm` (one supply; 50 uA into ibias; vcm is
the 0.6 V reference of the flash's ladder).

## Benches and measurement

`benches/` holds one plain ngspice deck per figure of the specification (sfdr, settle, ramp,
loop, offset, noise, power, function, startup) and the headroom bench; `benches/lib/` holds the
bench-only cells (the flash load, the clock driver, the hold-state wiring, the rig of 100 ohm
source, 500 ohm vcm source and 50 uA bias) and `benches/blocks/` the block benches used while
designing. `measure/` holds the post scripts (held values, spectra, line fits, settling, loop
margins, headroom), which are product code with pytest cases in `tests/`.

The design's faults and fixes are in docs/design-notes.md; the answers to the plan's design
review, with the run that shows each, are in docs/design-review.md.

## Tools

- ngspice (45 here) and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- `signoff`, the machine's sign-off command, which the project needs: it supplies the kit's
  models, the corners and the cells to every bench, and judges every figure against the
  specification's limits (`signoff/trecho.limits.toml`, an unchanged copy of the locked one,
  included by `signoff/trecho.toml`). Its last line is the verdict, and only `SIGNOFF PASS` is
  signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
- Python 3 with numpy, matplotlib and pytest.

## Running

On a fresh machine with ngspice, the kit and `signoff` (as above), set up and run the main job
(the whole circuit at typical with the 63/128 tone; prints the SFDR and writes the held output and
its spectrum to build/plots/held_output.png):

    python3 -m pip install numpy matplotlib pytest && make sim

and the tests of the measurement code:

    make test

`make check` is what CI runs: `make test`, then `signoff run signoff/trecho.toml` (every row at
every corner), then the open items of `signoff/pending`. `make BENCH CORNER=NAME` runs one bench
at one corner while designing (`signoff sim`), for example `make settle CORNER=slow_cold`. CI
(`.ci/run`) installs what it uses, runs `make check` and prints its wall time.

## Results

Every figure is from the schematic (every analog block on transistors, kit devices, estimated
wire loads), from `signoff run signoff/trecho.toml` on 2026-12-25 (23 min on 8 cores). A clean
clone's `.ci/run` of the same circuit the same day printed the same failing figures, verdict
SIGNOFF OPEN (every failure is in `signoff/pending`), in 1358 s of wall time. Offset is the sigma of 30 fixed-seed mismatch samples at each corner; noise is an
estimate from .noise in hold plus the sampled kT/C (ngspice has no periodic noise analysis).

| row | figure | limit | typ | slow_cold | slow_hot | fast_cold | source | status |
|---|---|---|---|---|---|---|---|---|
| sfdr | sfdr.sfdr_db | >= 50 dB | 80.29 | 67.55 | 66.39 | 89.87 | schematic | met |
| sfdr_typ_stretch | sfdr.sfdr_db | >= 60 dB | 80.29 | - | - | - | schematic | stretch, met |
| settle | settle.err_mv | <= 2.3 mV | 0.075 | 0.633 | 0.819 | 0.232 | schematic | met |
| inl | ramp.inl_mv | <= 1 mV | 0.065 | 0.216 | 0.281 | 0.040 | schematic | met |
| pm_dm | loop.pm_dm_deg | >= 55 deg | 75.95 | 77.06 | 74.69 | 76.83 | schematic | met |
| pm_cm1 | loop.pm_cm1_deg | >= 55 deg | 55.00 | 56.09 | 57.68 | 51.99 | schematic | missed at fast_cold (pending) |
| pm_cm2 | loop.pm_cm2_deg | >= 55 deg | 60.73 | 62.59 | 63.29 | 57.63 | schematic | met |
| offset | offset.vos_mv, sigma | <= 2 mV | 1.42 | 1.74 | 1.42 | 1.52 | schematic | met |
| noise | noise.vn_in_uv | <= 300 uV rms | 273.7 | - | - | - | schematic | met (estimate) |
| power | power.p_mw | <= 10 mW | 6.34 | - | - | - | schematic | met |
| function_typ | function.err_mv | <= 4.7 mV | 0.762 | - | - | - | schematic | met |
| function | function.err_mv | <= 4.7 mV | 0.762 | 1.450 | 1.785 | 0.680 | schematic | met |
| startup | startup.err_mv | <= 4.7 mV | 0.530 | 0.969 | 1.195 | 0.446 | schematic | met |
| model_sfdr | model.sfdr_delta_db | <= 3 dB | - | - | - | - | none | no model bench yet (pending) |
| model_sndr_stretch | model.sndr_db | >= 42 dB | - | - | - | - | none | stretch, not measured: no model bench yet |
| early_gap (own) | function.early_gap_ps | >= 50 ps | 299.8 | 408.2 | 447.1 | 214.9 | schematic | met |
| nonoverlap (own) | function.nonoverlap_ps | >= 50 ps | 158.0 | 342.0 | 279.4 | 89.3 | schematic | met |
| headroom (own) | headroom.min_margin_mv | >= 50 mV | -5.9 | 32.4 | -18.0 | -7.7 | schematic | missed (pending) |
| p1s_ron (own) | headroom.p1s_rdm_ohm | <= 100 ohm | 58.4 | 45.5 | 58.3 | 62.5 | schematic | met |

In the rows sfdr_typ_stretch, noise, power and function_typ, "-" is a corner that the
specification does not state; the two model rows have no figure at any corner yet. The startup bench's t = 0 operating point (supply at
0 V, bench supply up) is found by ngspice's transient fallback, which `signoff` notes; the other
transient benches converge by gmin stepping. Not built yet, and listed in `signoff/pending`: the
behavioural model and its bench, the drawn core (DRC, LVS, extraction, area), the three planted
faults and the datasheet.
