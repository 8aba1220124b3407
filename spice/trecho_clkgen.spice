* trecho_clkgen: non-overlapping clock generator
.subckt trecho_clkgen clk awake sleep p1 p1b p1e p2 p2b vdd vss
* Input gate: while asleep a transmission gate cuts clk off and cki is held at vdd, so the
* generator rests in the sampling state (p1 and p1e high, p2 low) and no node after the pin
* toggles while clk runs. A NOR in place of the first inverter left a node of its PMOS stack
* floating while asleep, and sleep's or clk's edges pushed it 0.16 to 0.28 V over vdd.
XMGN cki awake clk vss sg13_lv_nmos w=4u l=0.13u            ; with the PMOS about 0.5 kohm: 10 ps into the first stage
XMGP cki sleep clk vdd sg13_lv_pmos w=8u l=0.13u
XMGH cki awake vdd vdd sg13_lv_pmos w=1u l=0.13u            ; cki high while asleep
* input buffer: about 7 um of gate on cki (the pin sees the gate's 12 um of junction and channel)
XMI0N ckb cki vss vss sg13_lv_nmos w=2u l=0.13u
XMI0P ckb cki vdd vdd sg13_lv_pmos w=5u l=0.13u
XMI1N ck ckb vss vss sg13_lv_nmos w=2u l=0.13u
XMI1P ck ckb vdd vdd sg13_lv_pmos w=5u l=0.13u
* NOR1: n1 = NOR(ckb, p2), high while sampling
* pull-down 4 um: n1 falling starts the hold, into a1's 13 um
XMA1 n1 ckb vss vss sg13_lv_nmos w=4u l=0.13u
XMA2 n1 p2 vss vss sg13_lv_nmos w=2u l=0.13u
XMA3 na ckb vdd vdd sg13_lv_pmos w=8u l=0.13u
XMA4 n1 p2 na vdd sg13_lv_pmos w=8u l=0.13u
* NOR2: n2 = NOR(ck, p1), high while holding; wider than NOR1, it drives the p2b driver and b1
XMB1 n2 ck vss vss sg13_lv_nmos w=3u l=0.13u
XMB2 n2 p1 vss vss sg13_lv_nmos w=3u l=0.13u
XMB3 nb ck vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
XMB4 n2 p1 nb vdd sg13_lv_pmos w=20u l=0.13u ng=4
* ---- sampling phases ----
* a1 = /n1; it drives the p1e driver and the a4 stage (fan-out about 3)
* PMOS 10 um: a1 rising starts the hold
XMC1N a1 n1 vss vss sg13_lv_nmos w=3u l=0.13u
XMC1P a1 n1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
* p1e driver: about 60 ps into 100 fF
XMC2N p1e a1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMC2P p1e a1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
* a4 = /a1, one stage, into the p1b driver and a5. The early gap needs no more: P1c's own
* turn-off from p1 falling gives most of it. Two more stages would move P2 later, and at typical
* a p2 fed back from p1e would no longer overlap P1c clearly.
XMC6N a4 a1 vss vss sg13_lv_nmos w=3u l=0.13u
XMC6P a4 a1 vdd vdd sg13_lv_pmos w=8u l=0.13u
* p1b driver (a4 is high while sampling): about 150 fF of gate, three bootstrapped switches' xmb,
* xmg2 and xmk1p (23 um each) and the o1 reset's 24 um PMOS, and about 175 fF of the drawn core's
* wiring; p1b rising turns P1c off, so its edge sets the nonoverlap at fast_hot
XMC7N p1b a4 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMC7P p1b a4 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4
* p1: one stage later than p1b (a5 = /a4), about 160 fF of gate: three bootstrapped switches'
* xmkick, xmz and xmk1 (20 um each), the o1 reset's 24 um NMOS and the level shift's two 8 um
* refresh switches, and about 230 fF of the drawn core's wiring
* p1 falling releases NOR2 and so starts P2: both stages wide, for hold time at the slow corners
XMC8N a5 a4 vss vss sg13_lv_nmos w=5u l=0.13u
XMC8P a5 a4 vdd vdd sg13_lv_pmos w=14u l=0.13u
XMC9N p1 a5 vss vss sg13_lv_nmos w=24u l=0.13u ng=12
XMC9P p1 a5 vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12
* ---- hold phase ----
* p2b = /n2 directly, about 60 fF of gate (two bootstrapped switches' xmb, xmg2 and 14 um xmk1p)
* and about 110 fF of the drawn core's wiring; p2 two stages after n2 (short path: every stage here
* is taken from the hold time). On the extracted core p2b falls about 250 ps after p2 rises, yet a
* driver three times as wide loads n2 and made the settling at 4 ns 0.17 mV worse (slow_hot_bcs).
XMD1N p2b n2 vss vss sg13_lv_nmos w=2u l=0.13u
XMD1P p2b n2 vdd vdd sg13_lv_pmos w=5u l=0.13u
* b1 at fan-out 2.5 into the p2 driver
XMD2N b1 n2 vss vss sg13_lv_nmos w=5u l=0.13u
XMD2P b1 n2 vdd vdd sg13_lv_pmos w=14u l=0.13u
* p2 driver: PMOS 36 um into about 130 fF of the drawn core's wiring, a fast p2 edge turns P2 on
* sooner; larger takes nonoverlap at fast_hot
XMD3N p2 b1 vss vss sg13_lv_nmos w=14u l=0.13u ng=8
XMD3P p2 b1 vdd vdd sg13_lv_pmos w=36u l=0.13u ng=8
.ends trecho_clkgen
