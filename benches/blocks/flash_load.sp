Trecho block bench: flash ADC load at one S/H output, and the clock driver's edges
* Prints
*   cin_pf, cin_045_pf, cin_075_pf  capacitance at flash_load's `in` (pF) with `in` at 0.6, 0.45
*                                   and 0.75 V: Im(Y)/(2 pi f) with Y = I/V of a 1 V AC source,
*                                   mean over 21 log-spaced points from 1 MHz to 100 MHz
*   cin_band_pct                    (max - min) / mean of that capacitance over the band, `in` at 0.6 V
*   clk_rise_ps, clk_fall_ps        clkdrv's 10-90 % output edges into 70 fF, from 50 ps input edges
*                                   (the same edges in seconds, clk_rise_s and clk_fall_s, are the
*                                   measure lines' own output)
* Sign-off supplies the models, the temperature and the parameter vdd.

.include ../lib/flash_load.spice
.include ../lib/clkdrv.spice

* the bench-only cells' own supply: none of its current is the IP's
Vddl vddl 0 dc {vdd}

* three copies of the load, each with `in` biased through its own small-signal source
Vin060 in060 0 dc 0.6 ac 1
Xload060 in060 vddl 0 flash_load
Vin045 in045 0 dc 0.45 ac 1
Xload045 in045 vddl 0 flash_load
Vin075 in075 0 dc 0.75 ac 1
Xload075 in075 vddl 0 flash_load

* clock driver from a 100 MHz pulse with 50 ps edges; 70 fF stands for the clk pin (50 fF)
* and its wire (20 fF)
Vck ck 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
Xckdrv ck clk vddl 0 clkdrv
Cclk clk 0 70f

.control
set num_threads=1
ac dec 10 1meg 100meg
* current into `in` is minus the current through the source
let c060 = imag(-i(vin060)) / (2*pi*frequency)
let c045 = imag(-i(vin045)) / (2*pi*frequency)
let c075 = imag(-i(vin075)) / (2*pi*frequency)
let cin_pf = mean(c060) * 1e12
let cin_045_pf = mean(c045) * 1e12
let cin_075_pf = mean(c075) * 1e12
let cin_band_pct = (vecmax(c060) - vecmin(c060)) / mean(c060) * 100
echo "cin_pf = $&cin_pf"
echo "cin_045_pf = $&cin_045_pf"
echo "cin_075_pf = $&cin_075_pf"
echo "cin_band_pct = $&cin_band_pct"

tran 1p 8n 0 2p
let vsup = v(vddl)[0]
let v10 = 0.1 * vsup
let v90 = 0.9 * vsup
meas tran clk_rise_s trig v(clk) val=$&v10 rise=1 targ v(clk) val=$&v90 rise=1
meas tran clk_fall_s trig v(clk) val=$&v90 fall=1 targ v(clk) val=$&v10 fall=1
let clk_rise_ps = clk_rise_s * 1e12
let clk_fall_ps = clk_fall_s * 1e12
echo "clk_rise_ps = $&clk_rise_ps"
echo "clk_fall_ps = $&clk_fall_ps"
.endc

.end
