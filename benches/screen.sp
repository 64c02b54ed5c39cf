prairie-lna screen: the gain at 2.44 GHz and the zeroed dcout reading in both gain steps from one draw (make screen, row screen_law)
* device under test
.include $ROOT/design/lna_afe.spice
.include $ROOT/benches/rf_pad.spice
Xdut rfin rfout dcout iref en bypass det_en sel_bias sel_det vdd vss lna_afe
Xpad rfin vdd vss rf_pad

* timing, the datasheet's test procedure
* Test mode is entered at 0.2 us. BIAS is read at tb, ZERO a dead clock and a dwell later, then SIGNAL
* 0.4 us after the tone starts with the ZERO reading. At ts bypass goes high and the tone steps to -11 dBm,
* which puts the tank near the amplitude that -30 dBm gives at high gain; SIGNAL_BYPASS is read a dwell later.
.param ten=0.2u tb=1.4u tsel={tb+0.1u} tz={tsel+1.2u} ts={tz+0.4u}
.param byp_on=0

* -30 and -11 dBm tones behind 50 ohm, EMF 2*sqrt(2*50*P); Vac carries the .ac stimulus
.param a30={2*sqrt(2*50*1e-6)} a11={2*sqrt(2*50*10**(-4.1))}
Venv env 0 pwl(0 0 {tz} 0 {tz+1n} {a30} {ts} {a30} {ts+1n} {a11})
Btone tone 0 V = v(env)*sin(2*3.14159265358979*2.44e9*time)
Vac emf tone dc 0 ac 1
Rs emf rfin 50

* test controls through kit cells, low in the operating point (mission mode)
Vden den_in 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
Vsbi sbi_in 0 pwl(0 0 {ten} 0 {ten+100p} {vdd} {tb} {vdd} {tb+100p} 0)
Vsde sde_in 0 pwl(0 0 {tsel} 0 {tsel+100p} {vdd})
Xb1 det_en   den_in vdd vss sg13g2_buf_1
Xb2 sel_bias sbi_in vdd vss sg13g2_buf_1
Xb3 sel_det  sde_in vdd vss sg13g2_buf_1
Xben en   vdd vdd vss sg13g2_buf_1
Vbyp byp_in 0 pwl(0 {byp_on*vdd} {ts} {byp_on*vdd} {ts+100p} {vdd})
Xbby bypass byp_in vdd vss sg13g2_buf_1

* mixer and pad loads
Cl rfout 0 150f
Rl rfout 0 2k
Cpad dcout 0 5p
Rpad dcout 0 10meg

* supplies
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Iref vdd iref 100u
Rref vdd iref 1meg
Vss vss 0 0

.control
set num_threads=1
save rfin rfout dcout

* gain_db: 20*log10|V(rfout)/V(rfin)| at 2.44 GHz in mission mode, the gain row's definition
* s11_db: input reflection at 2.44 GHz, V(rfin) = (1 + S11)/2 with 1 V behind 50 ohm
ac lin 1 2.44e9 2.44e9
let gain_db = db(v(rfout)/v(rfin))
let s11_db = db(2*v(rfin) - 1)
echo "gain_db = $&gain_db"
echo "s11_db = $&s11_db"
echo "gain_db = $&gain_db" > screen_figures.txt

* gain_bypass_db: the same with bypass high; the run keeps its mismatch draw across the reset
alterparam byp_on = 1
reset
ac lin 1 2.44e9 2.44e9
let gain_bypass_db = db(v(rfout)/v(rfin))
echo "gain_bypass_db = $&gain_bypass_db"
echo "gain_bypass_db = $&gain_bypass_db" >> screen_figures.txt
alterparam byp_on = 0
reset

* trtol = 3.5 keeps steps near 10 ps with the tone on, as in the det bench
option trtol=3.5
tran 1n 3.5u 0 1n

* readings, the mean over the last 10 carrier periods of each dwell
meas tran vzero avg v(dcout) from=2.695902u to=2.7u
meas tran vsignal avg v(dcout) from=3.095902u to=3.1u
meas tran vsignal_bypass avg v(dcout) from=3.495902u to=3.5u

* zeroed_mv: V(ZERO) - V(SIGNAL), positive because dcout falls with input power
let zeroed_mv = 1e3*(vzero - vsignal)
let zero_v = vzero
echo "zero_v = $&zero_v"
echo "zeroed_mv = $&zeroed_mv"
echo "zeroed_mv = $&zeroed_mv" >> screen_figures.txt

* zeroed_bypass_mv: V(ZERO) - V(SIGNAL_BYPASS), the same ZERO reading
let zeroed_bypass_mv = 1e3*(vzero - vsignal_bypass)
echo "zeroed_bypass_mv = $&zeroed_bypass_mv"
echo "zeroed_bypass_mv = $&zeroed_bypass_mv" >> screen_figures.txt
.endc
.end
