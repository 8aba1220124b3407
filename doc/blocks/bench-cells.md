# Bench-only cells: flash_load and clkdrv

Two cells that every Trecho bench uses around the IP. They are not part of the IP and run from
their own supply `vddl` (the benches tie it to a source of `{vdd}`), so none of their current is
counted as the IP's power. Both may use ideal sources inside; each one used is marked in the cell.

## flash_load (`benches/lib/flash_load.spice`, `.subckt flash_load in vddl vss`)

The load that one output of the sample-and-hold sees from the 7-bit flash ADC: one side of a
differential flash, thresholds across 0.45..0.75 V.

- 8 NMOS preamplifier input pairs (sg13_lv_nmos), every device at m=16: 128 preamps standing
  for the flash's 127 comparators. One gate of each pair on `in`, the other on a ladder tap at
  the centre of its 16 thresholds: 0.46875, 0.50625, ... 0.73125 V (steps of 37.5 mV).
- Input devices 6.1u/0.13u; tails 6u/0.26u; loads rppd 0.5u/20u (10.3 kohm) to vddl.
  Differential gain at balance 2.4 (typical).
- Tail bias: an ideal 480 uA source into a 6u/0.26u m=16 diode (30 uA a preamp); the tails
  carry 23..26 uA at typical and 18..22 uA at slow and cold, where the lowest tap's tail has
  0.07 V across it.
- Ladder: 8 rppd segments of 2u/0.3u (74 ohm), half segments at the ends as two in parallel,
  between ideal 0.45 V and 0.75 V sources (0.5 mA).
- About 36 nodes and 45 devices in each copy.

The input capacitance depends on `in` (gate-to-source partly bootstrapped, Miller, gate-to-body),
as the real flash's does: largest near the middle of the range, least at the top.

## clkdrv (`benches/lib/clkdrv.spice`, `.subckt clkdrv in out vddl vss`)

Two sg13_lv inverters in series (same polarity), sized for the clk pin's 50 fF plus 20 fF of
wire: first stage 1.66u/4u, second 5u/12u (two fingers each), all at L = 0.13u.

## Figures

Bench `benches/blocks/flash_load.sp`: AC analysis, 21 log-spaced points from 1 MHz to 100 MHz,
`cin` = mean of Im(Y)/(2 pi f) at `in`; 10-90 % edges of clkdrv into 70 fF from a pulse source
with 50 ps edges. Made with, from the project's root:

    signoff sim signoff/trecho.toml flash_load --corner typ        (and slow_cold, slow_hot, fast_cold)

| corner | cin_pf (in 0.6 V) | cin_045_pf | cin_075_pf | cin_band_pct | clk_rise_ps | clk_fall_ps |
|---|---|---|---|---|---|---|
| typ       | 1.1984 | 1.0972 | 0.9783  | 0.238 | 58.9 | 57.6 |
| slow_cold | 1.2369 | 1.0339 | 0.96149 | 0.157 | 81.7 | 82.9 |
| slow_hot  | 1.2113 | 1.0902 | 0.99849 | 0.273 | 90.0 | 89.8 |
| fast_cold | 1.1904 | 1.1063 | 0.96174 | 0.219 | 40.0 | 40.1 |

`cin_band_pct` is (max - min) / mean of the capacitance over 1..100 MHz with `in` at 0.6 V.
The bench's capacitance arithmetic was checked once with a plain ngspice run that put an ideal
1 pF capacitor (with 1 Mohm across it) in place of flash_load: it printed 1 pF at all three
biases and a band spread of 0.

Not run: mismatch samples (the m copies share one draw, so the preamps' offsets are not
modelled), `--schematic`, and any bench with the IP in place.
