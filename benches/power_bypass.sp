prairie-lna power_bypass: supply power in bypass, from a supply ramp (row bypass_power)
* device under test in bypass, test mode off
.include $ROOT/design/lna_afe.spice
.include $ROOT/benches/rf_pad.spice
Xdut rfin rfout dcout iref en bypass det_en sel_bias sel_det vdd vss lna_afe
Xpad rfin vdd vss rf_pad

* rf input terminated
Rs rfin 0 50
* test controls low
Xb1 det_en   0 vdd vss sg13g2_buf_1
Xb2 sel_bias 0 vdd vss sg13g2_buf_1
Xb3 sel_det  0 vdd vss sg13g2_buf_1
Xben en   vdd vdd vss sg13g2_buf_1
Xbby bypass vdd vdd vss sg13g2_buf_1
* mixer and pad loads
Cl rfout 0 150f
Rl rfout 0 2k
Cpad dcout 0 5p
Rpad dcout 0 10Meg
* supplies, ramped
Vsup vsup 0 pwl(0 0 200n {vdd})
Rsup vsup vdd 1
Iref vdd iref 100u
Rref vdd iref 1Meg
Vss vss 0 0

.control
set num_threads=1
save vsup i(vsup)
tran 1n 3u 0 2n uic
* p_mw: mean supply power over 2 to 3 us, iref and the kit cells included
let p_w = -v(vsup)*i(vsup)
meas tran p_avg avg p_w from=2u to=3u
let p_mw = p_avg*1e3
echo "p_mw = $&p_mw"
.endc
.end
