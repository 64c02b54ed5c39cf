prairie-lna twotone: IM3 of lna_afe in high gain, tones at 2.44 and 2.46 GHz from 50 ohm (rows iip3_transistors, model_iip3)
* device under test behind the chip's pad
.include $ROOT/design/lna_afe.spice
.include $ROOT/benches/rf_pad.spice
Xdut rfin rfout dcout iref en bypass det_en sel_bias sel_det vdd vss lna_afe
Xpad rfin vdd vss rf_pad

* two equal tones behind 50 ohm, EMF 2*sqrt(2*50*P) each
.param pin_dbm=-30
.param asrc='2*sqrt(2*50*1e-3*10**(pin_dbm/10))'
Vt1 src mid dc 0 sin(0 {asrc} 2.44e9)
Vt2 mid 0 dc 0 sin(0 {asrc} 2.46e9)
Rs src rfin 50

* mission mode, high gain
Xben en       vdd vdd vss sg13g2_buf_1
Xbby bypass   0   vdd vss sg13g2_buf_1
Xb1  det_en   0   vdd vss sg13g2_buf_1
Xb2  sel_bias 0   vdd vss sg13g2_buf_1
Xb3  sel_det  0   vdd vss sg13g2_buf_1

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
set wr_singlescale
set wr_vecnames
save src rfout
* rfpost.twotone prints iip3_dbm = Pin + (Pfund - Pim3)/2 at -30 dBm, the larger product against its
* nearer tone, from a correlation over the last 100 ns (two periods of the 20 MHz beat), and IM3's slope
* from -30 to -25 dBm. M1's gate has settled through Riso by 150 ns: a 600 ns run at typical moved
* IIP3 by 0.002 dB.
foreach p -30 -25
  alterparam pin_dbm = $p
  reset
  tran 2p 250n 140n 2p
  wrdata twotone{$p}.txt v(src) v(rfout)
end
.endc
.end
