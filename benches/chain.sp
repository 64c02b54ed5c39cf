prairie-lna chain bench: the whole analog chain from power-up, tone gain and the test states (rows chain_typical, chain)
* device under test
.include $ROOT/design/lna_afe.spice
Xdut rfin rfout dcout iref det_en sel_bias sel_det vdd vss lna_afe

* The tone runs from 900 to 1000 ns in mission mode, after M1's gate has settled through Riso and Cb
* (110 ns). Then BIAS 1.0 to 2.2 us, a dead clock, ZERO 2.3 to 3.5 us and SIGNAL 3.5 to 3.9 us, each
* read at the end of the datasheet's dwell.
.param pin_dbm=-30
.param asrc='2*sqrt(2*50*1e-3*10**(pin_dbm/10))'
* -30 dBm tone behind 50 ohm
Bsrc src 0 V = asrc*sin(2*pi*2.44e9*time)*(u(time-900n)*u(1000n-time) + u(time-3500n))
Rs src rfin 50
* test controls through kit cells
Vten c_en 0 pwl(0 0 1000n 0 1000.1n {vdd})
Vsb  c_sb 0 pwl(0 0 1000n 0 1000.1n {vdd} 2200n {vdd} 2200.1n 0)
Vsd  c_sd 0 pwl(0 0 2300n 0 2300.1n {vdd})
Xb1 det_en   c_en vdd vss sg13g2_buf_1
Xb2 sel_bias c_sb vdd vss sg13g2_buf_1
Xb3 sel_det  c_sd vdd vss sg13g2_buf_1
* mixer and pad loads
Cl rfout 0 150f
Rl rfout 0 2k
Cpad dcout 0 5p
Rpad dcout 0 10Meg
* supplies, ramped
Vsup vsup 0 pwl(0 0 200n {vdd})
Rsup vsup vdd 1
Iref vdd iref pwl(0 0 200n 100u)
Rref vdd iref 1Meg
Vss vss 0 0

.control
set num_threads=1
save rfin rfout dcout xdut.vbmon xdut.tank
* trtol = 3.5 keeps steps near 10 ps with the tone on, as in the det bench
option trtol=3.5
tran 1n 3900n 0 1n uic
* fundamental over the 40 periods before 999 ns
let tw = 40/2.44e9
let t2 = 999n
let t1 = t2 - tw
let ci = v(rfin)*cos(2*pi*2.44e9*time)
let si = v(rfin)*sin(2*pi*2.44e9*time)
let co = v(rfout)*cos(2*pi*2.44e9*time)
let so = v(rfout)*sin(2*pi*2.44e9*time)
let ct = v(xdut.tank)*cos(2*pi*2.44e9*time)
let st = v(xdut.tank)*sin(2*pi*2.44e9*time)
meas tran ici integ ci from=$&t1 to=$&t2
meas tran isi integ si from=$&t1 to=$&t2
meas tran ico integ co from=$&t1 to=$&t2
meas tran iso integ so from=$&t1 to=$&t2
meas tran ict integ ct from=$&t1 to=$&t2
meas tran ist integ st from=$&t1 to=$&t2
let a_in   = 2/tw*sqrt(ici^2 + isi^2)
let a_out  = 2/tw*sqrt(ico^2 + iso^2)
let a_tank = 2/tw*sqrt(ict^2 + ist^2)
* readings, the mean over the last 10 ns of each dwell
meas tran v_idle  max v(dcout) from=300n to=1000n
meas tran v_bias  avg v(dcout) from=2190n to=2200n
meas tran v_vbmon avg v(xdut.vbmon) from=2190n to=2200n
meas tran v_zero  avg v(dcout) from=3490n to=3500n
meas tran v_sig   avg v(dcout) from=3890n to=3900n
* test states
* idle_dcout_mv: the highest dcout in mission mode. Undriven, it keeps what the pass gates leave on the
* pad during the supply ramp (up to 20 mV at ss_m40C_1v08). A closed gate would pull it to vdet
* (0.16 V or more) or vbmon (0.7 V or more).
let idle_dcout_mv = 1e3*abs(v_idle)
* bias_err_mv: |dcout - vbmon| in BIAS
let bias_err_mv = 1e3*abs(v_bias - v_vbmon)
* zeroed_mv: V(ZERO) - V(SIGNAL) at -30 dBm, positive because dcout falls with input power
let zeroed_mv = 1e3*(v_zero - v_sig)
* law_ratio: the zeroed reading over k*A_tank^2, with the tank's amplitude in mission mode and k = 6 /V,
* the law at typical (det bench, 3.2 mV at 23 mV of tank amplitude). Over the corners the ratio spans
* 0.54 to 1.69, so a ratio outside 0.25 to 4 is a dead, stuck or swapped state.
let law_ratio = zeroed_mv/(1e3*6*a_tank^2)
* gain_db: V(rfout) over V(rfin) at the fundamental in mission mode, printed only when every test
* state above holds; tone_gain_db is the same figure, always printed
let gain_db = 20*log10(a_out/a_in)
echo "idle_dcout_mv = $&idle_dcout_mv"
echo "bias_err_mv = $&bias_err_mv"
echo "zeroed_mv = $&zeroed_mv"
echo "law_ratio = $&law_ratio"
echo "tone_gain_db = $&gain_db"
if idle_dcout_mv < 50
  if bias_err_mv < 5
    if law_ratio > 0.25
      if law_ratio < 4
        echo "gain_db = $&gain_db"
      end
    end
  end
end
.endc
.end
