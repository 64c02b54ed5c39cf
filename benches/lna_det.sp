prairie-lna lna_det: the detector's transfer alone, vdet against the tank amplitude at 2.44 GHz (row det_law_fit)
* device under test
Xdut in vdet vbdet det_en vdd vss lna_det

* detector bias from lna_bias in the test mode
Xbias iref vg vbmon vcas vbdet det_en en bypass byp byp_n vdd vss lna_bias
Iref vdd iref 100u
Rref vdd iref 1meg
Ven en 0 {vdd}
Vbyp bypass 0 0

* tank: vdd plus a 2.44 GHz tone through 50 ohm, stepped every 0.4 us
* levels stand for -40, -35, -30 and -25 dBm at the antenna with about 17 dB from rfin to the tank
.param tdw=0.4u a40=23m a35={a40*10**0.25} a30={a40*10**0.5} a25={a40*10**0.75}
Venv env 0 pwl(0 0 {tdw} 0 {tdw+1n} {a40} {2*tdw} {a40} {2*tdw+1n} {a35}
+ {3*tdw} {a35} {3*tdw+1n} {a30} {4*tdw} {a30} {4*tdw+1n} {a25})
Btone emf vdd V = v(env)*sin(2*3.14159265358979*2.44e9*time)
Rs emf in 50

* mux and pad on vdet
Cpad vdet 0 5p
Rpad vdet 0 10meg

* supplies
Vsup vdd 0 {vdd}
Vss vss 0 0
Vden det_en 0 {vdd}

.control
set num_threads=1
save vdet
tran 10p 2u 0 10p

* each reading is the mean of vdet over the last 10 carrier periods (4.1 ns) of its level; levels end at
* 0.4, 0.8, 1.2, 1.6 and 2 us
meas tran vzero avg v(vdet) from=0.395902u to=0.4u
meas tran vs40 avg v(vdet) from=0.795902u to=0.8u
meas tran vs35 avg v(vdet) from=1.195902u to=1.2u
meas tran vs30 avg v(vdet) from=1.595902u to=1.6u
meas tran vs25 avg v(vdet) from=1.995902u to=2u

* the same 0.1 us earlier: dsettle_uv is the worst change over that last 0.1 us, in uV
meas tran wzero avg v(vdet) from=0.295902u to=0.3u
meas tran ws40 avg v(vdet) from=0.695902u to=0.7u
meas tran ws35 avg v(vdet) from=1.095902u to=1.1u
meas tran ws30 avg v(vdet) from=1.495902u to=1.5u
meas tran ws25 avg v(vdet) from=1.895902u to=1.9u
let dv = vector(5)
let dv[0] = abs(vzero - wzero)
let dv[1] = abs(vs40 - ws40)
let dv[2] = abs(vs35 - ws35)
let dv[3] = abs(vs30 - ws30)
let dv[4] = abs(vs25 - ws25)
let dsettle_uv = vecmax(dv)*1e6

* zeroed readings in mV, positive because vdet falls with power
let offset_v = vzero
let zeroed_m40_mv = (vzero - vs40)*1e3
let zeroed_m35_mv = (vzero - vs35)*1e3
let zeroed_m30_mv = (vzero - vs30)*1e3
let zeroed_m25_mv = (vzero - vs25)*1e3

* least-squares line through 10*log10(zeroed V) against input power in dB
let pin_db = vector(4)*5 - 40
let law_db = vector(4)
let law_db[0] = 10*log10(zeroed_m40_mv*1e-3)
let law_db[1] = 10*log10(zeroed_m35_mv*1e-3)
let law_db[2] = 10*log10(zeroed_m30_mv*1e-3)
let law_db[3] = 10*log10(zeroed_m25_mv*1e-3)
let dx = pin_db - mean(pin_db)
let slope_db_per_db = mean(dx*law_db)/mean(dx*dx)
let residual_db = law_db - mean(law_db) - slope_db_per_db*dx
let fit_err_db = vecmax(abs(residual_db))

echo "offset_v = $&offset_v"
echo "zeroed_m40_mv = $&zeroed_m40_mv"
echo "zeroed_m35_mv = $&zeroed_m35_mv"
echo "zeroed_m30_mv = $&zeroed_m30_mv"
echo "zeroed_m25_mv = $&zeroed_m25_mv"
echo "slope_db_per_db = $&slope_db_per_db"
echo "fit_err_db = $&fit_err_db"
echo "dsettle_uv = $&dsettle_uv"
.endc
.end
