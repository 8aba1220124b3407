trecho_wake block bench: the bias detector's release and the power-down clamp
* Sign-off supplies the models, the temperature and the parameter vdd; the default below is
* only for a run by hand. The detector's gate comes from a bench copy of trecho_bias's reference
* diode (XMNB0, 4/0.5 um), as in trecho.
* Figures printed (name = number):
*   release_ua   ibias at which awake rises through vdd/2, pd low, ibias swept up from 0 to 45 uA
*                in 0.1 uA steps (DC)
*   clamp_mv     the ibias pin's voltage with pd high and 50 uA into it (DC)
.param vdd=1.2
.include ../../spice/trecho_wake.spice

Vdd vdd 0 {vdd}
Iib vdd ibias 0
XMNB0 ibias ibias 0 0 sg13_lv_nmos w=4u l=0.5u
Vpd pd 0 0
XDUT ibias pd awake sleep vdd 0 trecho_wake

.control
* sweep ibias up with pd low
dc Iib 0 45u 0.1u
let half = 0.5 * v(vdd)[0]
meas dc release_a when v(awake)=$&half rise=1
let release_ua = release_a * 1e6
print release_ua
* raise pd with 50 uA into the pin
let high = v(vdd)[0]
alter vpd dc = $&high
alter iib dc = 50u
op
let clamp_mv = v(ibias) * 1e3
print clamp_mv
* CPU time of this run, for the CI's table
rusage time
.endc
.end
