* clkdrv: the clock driver in front of the Trecho clk pin. Bench-only cell, not part of the IP.
* Two sg13_lv inverters in series (in -> out, same polarity) from vddl, the bench's own supply, so
* its current is not counted as the IP's. Sized for the clk pin's 50 fF plus 20 fF of wire:
* 10-90 % edges about 60 ps into 70 fF at the typical corner, from a source with 50 ps edges
* (40 ps at fast and cold, 90 ps at slow and hot: benches/blocks/flash_load.sp).

.subckt clkdrv in out vddl vss
* first stage: a third of the second (fan-out 3)
XMn1 mid in vss vss sg13_lv_nmos w=1.66u l=0.13u
XMp1 mid in vddl vddl sg13_lv_pmos w=4u l=0.13u
* second stage: 5u/12u (PMOS 2.4x for equal rise and fall) gives about 60 ps into 70 fF;
* two fingers each: a shared drain keeps the junction at out small
XMn2 out mid vss vss sg13_lv_nmos w=5u l=0.13u ng=2
XMp2 out mid vddl vddl sg13_lv_pmos w=12u l=0.13u ng=2
.ends clkdrv
