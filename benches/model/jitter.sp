Trecho jitter: aperture jitter of the sampling edge, estimated from .noise of the clock path
* An estimate, labelled as one: ngspice has no periodic noise analysis and its devices are silent
* in a transient. The sampling instant is p1e's falling edge, which clk's falling edge starts
* through four stages of trecho_clkgen: ckb (input inverter XMI0, behind the input gate, awake),
* n1 (NOR1, with p2 low), a1 (XMC1) and p1e (driver XMC2). Figures for each stage k of ckb, n1, a1, p1e:
*   slope_k_v_ns  slope of the stage's output at its vdd/2 crossing on this edge, from a 1.2 ns
*                 transient with 2 ps steps, signed (ckb and a1 rise, n1 and p1e fall)
*   trip_k_v      the stage's input level that puts its output at vdd/2 (DC sweeps, 5 mV steps
*                 and then 0.5 mV steps)
*   noise_k_v     rms .noise of the stage's output at that point, 10 kHz to 100 GHz
*   jitter_k_fs   noise_k_v / |slope_k_v_ns|
* and jitter_fs = sqrt(sum of jitter_k_fs^2), since each stage passes its input's timing error on
* as a delay and adds its own, uncorrelated.
* In the DC and noise runs a stage's input is held at trip_k_v from a source through a noiseless
* 1 ohm. That shorts the upstream stages' noise, so each stage's noise counts once, in its own
* term, and not again after the next stage's DC gain. It also leaves out the bench's clock
* driver: the clock's own jitter belongs to the clock source and adds in power at system level.
* The band starts below the 24 kHz bin of a 4096-sample record at 100 MS/s (slower noise wanders
* the sampling instant from record to record) and ends well above every stage's bandwidth: 10 kHz
* to 1 THz adds under 2 % at typical.
* An upper bound. At a static trip point a stage's DC gain (17 to 25 at typical) turns slow noise
* into a large output noise, while on the edge its output moves about as fast as its input (slope
* ratios 0.6 to 1.3 here). A slow noise, such as the flicker noise that dominates this band,
* shifts the edge by its input-referred value over the input's slope, so the figure over-states
* it by the DC gain over the slope ratio, 13 to 31 times at typical. White noise builds up over the
* edge's transition time, not over the output time constant, and comes out too large by roughly
* the square root of half that ratio, 3 to 4 times.
* Left out: supply and ground noise (ideal supplies here), the clock source's jitter, and the
* place on the edge where P1s opens: p1e crosses vcmi plus P1s's threshold at 72 to 83 % of vdd
* across the corners, where its slope is 77 to 90 % of the slope at vdd/2 (the method needs the
* driver at its trip point).
* Loads: p1e carries a bench-only trecho_sampnet (its P1s gates, channels at vcmi from
* trecho_bias) and every phase its 20 fF of wire, as in trecho. The switch loads of p1, p1b, p2
* and p2b are left out: those phases move only after p1e has fallen, so they do not act on this
* edge, and p2's state is set below.
* p2 holds NOR1's second input low during this edge (p1 has not fallen yet, so NOR2 keeps n2
* low). A static point cannot keep that order: at a DC level p1 follows n1 at once, and the latch
* of NOR1 and NOR2 flips in the sweep of n1. The DC and noise runs therefore hold p2 low through a
* noiseless 1 ohm to ground. The transient runs free and checks that p2 is low at the edge.
* If a step fails (a measurement, an analysis, a stage more than 10 mV off vdd/2, p2 not low) the
* deck prints no figure, and lines that start with "jitter:" say why.
* Simulated time: 1.2 ns.
.include ../../spice/trecho_sampnet.spice
.include ../lib/clkdrv.spice

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vhalf half 0 {vdd/2}
* clk high (sampling) at DC, falling edge at 0.3 ns
Vck ck0 0 dc {vdd} pulse({vdd} 0 0.3n 50p 50p 5n 10n)
XCK ck0 clk vddl 0 clkdrv
XDUT clk vdd 0 p1 p1b p1e p2 p2b vdd 0 trecho_clkgen
* vcmi for P1s's channels
Iib vddl ibias 50u
XBIAS ibias cm vbtp vbcp vbcn vcmi vcm1 vbias2 vdd 0 vdd 0 trecho_bias
* sampling network on p1e, bottom plates at the input common mode
Vcm cm 0 0.6
XS cm cm sump sumn vcmi p1e 0 trecho_sampnet
* DC paths for the summing nodes, which touch only capacitors and gates once P1s is off
RSP sump vcmi 10meg noisy=0
RSN sumn vcmi 10meg noisy=0
* wire load estimates
CW1 p1 0 20f
CW2 p1b 0 20f
CW3 p1e 0 20f
CW4 p2 0 20f
CW5 p2b 0 20f
* each stage's input hold, open (1 Tohm) in the transient
VHCKB hckb 0 dc 0 ac 1
RHCKB hckb clk 1e12 noisy=0
VHN1 hn1 0 dc 0 ac 1
RHN1 hn1 xdut.ckb 1e12 noisy=0
VHA1 ha1 0 dc 0 ac 1
RHA1 ha1 xdut.n1 1e12 noisy=0
VHP1E hp1e 0 dc 0 ac 1
RHP1E hp1e xdut.a1 1e12 noisy=0
* p2 hold, open in the transient
RP2 p2 0 1e12 noisy=0
* A first guess for the operating point in sampling (a guess only). Without it the operating point
* needs source stepping, about 1 s a run.
.nodeset v(sump)=0.45 v(sumn)=0.45 v(clk)={vdd} v(xdut.ckb)=0 v(xdut.ck)={vdd} v(xdut.n1)={vdd}
+ v(xdut.a1)=0 v(p1e)={vdd} v(xdut.a4)={vdd} v(p1b)=0
+ v(xdut.a5)=0 v(p1)={vdd} v(xdut.n2)=0 v(p2b)={vdd} v(xdut.b1)={vdd} v(p2)=0

.control
set num_threads=1
set ok = 1
* measure the stages' slopes on the edge
set before = $curplot
tran 1p 1.2n 0 2p
strcmp same $curplot $before
if $same = 0
  set ok = 0
  echo "jitter: the transient failed"
end
set tran_plot = $curplot
let t_clk = -1
let t_p1e = -1
meas tran t_clk when v(clk)=v(half) fall=1
meas tran t_p1e when v(p1e)=v(half) fall=1
if t_clk < 0 or t_p1e < t_clk
  set ok = 0
  echo "jitter: no falling clk and p1e edges in the transient"
end
let p2_edge = 1
meas tran p2_edge find v(p2) at=t_p1e
if p2_edge > 0.1 * v(half)[0]
  set ok = 0
  echo "jitter: p2 is not low at the p1e edge"
end
let d_ckb = deriv(v(xdut.ckb))
let d_n1 = deriv(v(xdut.n1))
let d_a1 = deriv(v(xdut.a1))
let d_p1e = deriv(v(p1e))
let s_ckb = 0
let s_n1 = 0
let s_a1 = 0
let s_p1e = 0
meas tran s_ckb find d_ckb when v(xdut.ckb)=v(half) rise=1
meas tran s_n1 find d_n1 when v(xdut.n1)=v(half) fall=1
meas tran s_a1 find d_a1 when v(xdut.a1)=v(half) rise=1
meas tran s_p1e find d_p1e when v(p1e)=v(half) fall=1
if s_ckb = 0 or s_n1 = 0 or s_a1 = 0 or s_p1e = 0
  set ok = 0
  echo "jitter: a stage's slope was not measured"
end
* sweep the holds from 0.2 vdd to 0.8 vdd
let sweep_low = 0.4 * v(half)[0]
let sweep_high = 1.6 * v(half)[0]
set sweep_low = "$&sweep_low"
set sweep_high = "$&sweep_high"
alter rp2 resistance = 1
* take each stage to its trip point, then its noise
set nodes = ( xdut.ckb xdut.n1 xdut.a1 p1e )
set index = 0
foreach stage ckb n1 a1 p1e
  let index = $index + 1
  set index = "$&index"
  set node = $nodes[$index]
  alter rh$stage resistance = 1
  set before = $curplot
  dc vh$stage $sweep_low $sweep_high 5m
  strcmp same $curplot $before
  if $same = 0
    set ok = 0
    echo "jitter: the DC sweep of stage $stage failed"
  end
  let trip = -1
  meas dc trip when v($node)=v(half) fall=1
  if trip < 0
    set ok = 0
    echo "jitter: stage $stage does not cross vdd/2 in the DC sweep"
  end
  * sweep again within 10 mV in 0.5 mV steps: at slow_cold 5 mV steps leave n1 11 mV off vdd/2
  let fine_low = trip - 10m
  let fine_high = trip + 10m
  set before = $curplot
  dc vh$stage $&fine_low $&fine_high 0.5m
  strcmp same $curplot $before
  if $same = 0
    set ok = 0
    echo "jitter: the fine DC sweep of stage $stage failed"
  end
  set sweep_$stage = $curplot
  let trip = -1
  meas dc trip when v($node)=v(half) fall=1
  if trip < 0
    set ok = 0
    echo "jitter: stage $stage does not cross vdd/2 in the fine DC sweep"
  end
  alter vh$stage dc = $&trip
  set before = $curplot
  op
  strcmp same $curplot $before
  if $same = 0
    set ok = 0
    echo "jitter: the operating point of stage $stage failed"
  end
  if abs(v($node) - v(half)) > 10m
    set ok = 0
    echo "jitter: stage $stage is more than 10 mV off vdd/2 at its trip point"
  end
  if v(p2) > 10m
    set ok = 0
    echo "jitter: p2 is not held low at the trip point of stage $stage"
  end
  set before = $curplot
  noise v($node) vh$stage dec 20 10k 100g
  strcmp same $curplot $before
  if $same = 0
    set ok = 0
    echo "jitter: the noise run of stage $stage failed"
  end
  set noise_$stage = $curplot
  alter rh$stage resistance = 1e12
end
* gather the figures
setplot $tran_plot
let trip_ckb_v = {$sweep_ckb}.trip
let trip_n1_v = {$sweep_n1}.trip
let trip_a1_v = {$sweep_a1}.trip
let trip_p1e_v = {$sweep_p1e}.trip
let noise_ckb_v = {$noise_ckb}.onoise_total
let noise_n1_v = {$noise_n1}.onoise_total
let noise_a1_v = {$noise_a1}.onoise_total
let noise_p1e_v = {$noise_p1e}.onoise_total
let slope_ckb_v_ns = 1e-9 * s_ckb
let slope_n1_v_ns = 1e-9 * s_n1
let slope_a1_v_ns = 1e-9 * s_a1
let slope_p1e_v_ns = 1e-9 * s_p1e
let jitter_ckb_fs = 1e6 * noise_ckb_v / abs(slope_ckb_v_ns)
let jitter_n1_fs = 1e6 * noise_n1_v / abs(slope_n1_v_ns)
let jitter_a1_fs = 1e6 * noise_a1_v / abs(slope_a1_v_ns)
let jitter_p1e_fs = 1e6 * noise_p1e_v / abs(slope_p1e_v_ns)
let jitter_fs = sqrt(jitter_ckb_fs^2 + jitter_n1_fs^2 + jitter_a1_fs^2 + jitter_p1e_fs^2)
if $ok = 1
  print trip_ckb_v trip_n1_v trip_a1_v trip_p1e_v
  print slope_ckb_v_ns slope_n1_v_ns slope_a1_v_ns slope_p1e_v_ns
  print noise_ckb_v noise_n1_v noise_a1_v noise_p1e_v
  print jitter_ckb_fs jitter_n1_fs jitter_a1_fs jitter_p1e_fs jitter_fs
else
  echo "jitter: no figures printed"
end
* CPU time of this run, for the CI's table
rusage time
.endc
.end
