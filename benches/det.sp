prairie-lna det: the test mode as the tester runs it, BIAS, ZERO, then SIGNAL at -40 to -25 dBm read at dcout (row detector)
* device under test
.include $ROOT/design/lna_afe.spice
.include $ROOT/benches/rf_pad.spice
Xdut rfin rfout dcout iref en bypass det_en sel_bias sel_det vdd vss lna_afe
Xpad rfin vdd vss rf_pad

* timing, the datasheet's test procedure
* Test mode is on from power-up. BIAS is read at tb, ZERO a dead clock and a dwell later, then
* each SIGNAL level 0.4 us after its step, the tone starting at -40 dBm with the ZERO reading.
.param tb=1.4u tdw=1.2u tsel={tb+0.1u} tz={tsel+tdw}
.param tds=0.4u t40={tz+tds} t35={t40+tds} t30={t35+tds} t25={t30+tds}

* tone behind 50 ohm, EMF 2*sqrt(2*50*P)
.param a40={2*sqrt(2*50*1e-7)} a35={2*sqrt(2*50*10**(-6.5))} a30={2*sqrt(2*50*1e-6)} a25={2*sqrt(2*50*10**(-5.5))}
Venv env 0 pwl(0 0 {tz} 0 {tz+1n} {a40} {t40} {a40} {t40+1n} {a35} {t35} {a35} {t35+1n} {a30} {t30} {a30} {t30+1n} {a25})
Btone emf 0 V = v(env)*sin(2*3.14159265358979*2.44e9*time)
Rs emf rfin 50

* test controls through kit cells
Vden den_in 0 pwl(0 0 0.2u {vdd})
Vsbi sbi_in 0 pwl(0 0 0.2u {vdd} {tb} {vdd} {tb+100p} 0)
Vsde sde_in 0 pwl(0 0 {tsel} 0 {tsel+100p} {vdd})
Xb1 det_en   den_in vdd vss sg13g2_buf_1
Xb2 sel_bias sbi_in vdd vss sg13g2_buf_1
Xb3 sel_det  sde_in vdd vss sg13g2_buf_1
Xben en   vdd vdd vss sg13g2_buf_1
Xbby bypass 0 vdd vss sg13g2_buf_1

* mixer and pad loads
Cl rfout 0 150f
Rl rfout 0 2k
Cpad dcout 0 5p
Rpad dcout 0 10meg

* supplies, ramped
Vsup vsup 0 pwl(0 0 0.2u {vdd})
Rsup vsup vdd 1
Iref vdd iref 100u
Rref vdd iref 1meg
Vss vss 0 0

.control
set num_threads=1
save dcout
* The default trtol left steps of 12.4 ps with the tone on and read -40 dBm 3.5 % low against fixed
* 10 ps steps. trtol = 3.5 brings the mean step to about 10 ps (tone_step_ps).
option trtol=3.5
tran 1n 4.3u 0 1n uic
* readings, the mean over the last 10 carrier periods of each dwell
meas tran vbias avg v(dcout) from=1.395902u to=1.4u
meas tran vzero avg v(dcout) from=2.695902u to=2.7u
meas tran vs40 avg v(dcout) from=3.095902u to=3.1u
meas tran vs35 avg v(dcout) from=3.495902u to=3.5u
meas tran vs30 avg v(dcout) from=3.895902u to=3.9u
meas tran vs25 avg v(dcout) from=4.295902u to=4.3u
* dsettle_uv: worst change of a reading over the 0.1 us before it
meas tran wbias avg v(dcout) from=1.295902u to=1.3u
meas tran wzero avg v(dcout) from=2.595902u to=2.6u
meas tran ws40 avg v(dcout) from=2.995902u to=3.0u
meas tran ws35 avg v(dcout) from=3.395902u to=3.4u
meas tran ws30 avg v(dcout) from=3.795902u to=3.8u
meas tran ws25 avg v(dcout) from=4.195902u to=4.2u
let dv = abs(vector(6))
let dv[0] = abs(vbias - wbias)
let dv[1] = abs(vzero - wzero)
let dv[2] = abs(vs40 - ws40)
let dv[3] = abs(vs35 - ws35)
let dv[4] = abs(vs30 - ws30)
let dv[5] = abs(vs25 - ws25)
let dsettle_uv = vecmax(dv) * 1e6
* dcout_bias_v, dcout_zero_v: the BIAS and ZERO readings; tone_step_ps: mean time step with the tone on
let dcout_bias_v = vbias
let n_tone = mean(time gt 2.7u) * length(time)
let tone_step_ps = 1.6u / n_tone * 1e12
echo "tone_step_ps = $&tone_step_ps"
let dcout_zero_v = vzero
echo "dcout_bias_v = $&dcout_bias_v"
echo "dcout_zero_v = $&dcout_zero_v"
echo "dsettle_uv = $&dsettle_uv"
echo "state,pin_dbm,v_dcout_v" > det.csv
echo "BIAS,,$&vbias" >> det.csv
echo "ZERO,,$&vzero" >> det.csv
echo "SIGNAL,-40,$&vs40" >> det.csv
echo "SIGNAL,-35,$&vs35" >> det.csv
echo "SIGNAL,-30,$&vs30" >> det.csv
echo "SIGNAL,-25,$&vs25" >> det.csv
.endc
.end
