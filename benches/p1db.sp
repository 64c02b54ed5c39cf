prairie-lna p1db bench: input 1 dB compression at 2.44 GHz from tone transients, -30 to 0 dBm (row p1db)
* device under test
.include $ROOT/design/lna_afe.spice
.include $ROOT/benches/rf_pad.spice
Xdut rfin rfout dcout iref en bypass det_en sel_bias sel_det vdd vss lna_afe
Xpad rfin vdd vss rf_pad

* tone behind 50 ohm, EMF 2*sqrt(2*50*P)
.param pin_dbm=-30
.param asrc='2*sqrt(2*50*1e-3*10**(pin_dbm/10))'
Vsrc src 0 dc 0 sin(0 {asrc} 2.44e9)
Rs src rfin 50
* mission mode
Xb1 det_en   0 vdd vss sg13g2_buf_1
Xb2 sel_bias 0 vdd vss sg13g2_buf_1
Xb3 sel_det  0 vdd vss sg13g2_buf_1
Xben en   vdd vdd vss sg13g2_buf_1
Xbby bypass 0 vdd vss sg13g2_buf_1
* mixer and pad loads
Cl rfout 0 150f
Rl rfout 0 2k
Cpad dcout 0 5p
Rpad dcout 0 10Meg
* supplies, 100 uA reference
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Iref vdd iref 100u
Rref vdd iref 1Meg
Vss vss 0 0

.control
set num_threads=1
save rfout
* rfpost.p1db prints
* ip1db_dbm = the available input power where 20*log10(a_out/a_avail) has fallen 1 dB below its value at -30 dBm;
* a_avail is the amplitude that the source would put on a matched 50 ohm load, sqrt(2*50*P)
echo "pin_dbm,a_avail_v,a_out_v" > p1db.csv
let tw = 40/2.44e9
let t2 = 60n
let t1 = t2 - tw
foreach p -30 -20 -14 -10 -7 -4 -2 0
  alterparam pin_dbm = $p
  reset
  * 60 ns lets M1's gate settle to the tone's rectified level through Riso
  tran 4p 60n 40n 4p
  * fundamental over the last 40 periods
  let co = v(rfout)*cos(2*pi*2.44e9*time)
  let so = v(rfout)*sin(2*pi*2.44e9*time)
  meas tran ico integ co from=$&t1 to=$&t2
  meas tran iso integ so from=$&t1 to=$&t2
  let a_avail = sqrt(2*50*1e-3*10^($p/10))
  let a_out = 2/tw*sqrt(ico^2 + iso^2)
  echo "$p,$&a_avail,$&a_out" >> p1db.csv
end
.endc
.end
