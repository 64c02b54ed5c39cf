prairie-lna step: the tone gain after bypass's edges, high gain to bypass and back, with a -30 dBm tone (row bypass_step)
* device under test
.include $ROOT/design/lna_afe.spice
.include $ROOT/benches/rf_pad.spice
Xdut rfin rfout dcout iref en bypass det_en sel_bias sel_det vdd vss lna_afe
Xpad rfin vdd vss rf_pad

* -30 dBm tone behind 50 ohm, EMF 2*sqrt(2*50*P)
.param asrc='2*sqrt(2*50*1e-3*10**(-30/10))'
Vsrc src 0 sin(0 {asrc} 2.44e9)
Rs src rfin 50

* bypass rises at 50 ns and falls at 700 ns, from the radio's controller through a kit cell
Vbyp c_byp 0 pwl(0 0 50n 0 50.1n {vdd} 700n {vdd} 700.1n 0)
Xbby bypass c_byp vdd vss sg13g2_buf_1
Xben en     vdd   vdd vss sg13g2_buf_1
Xb1 det_en   0 vdd vss sg13g2_buf_1
Xb2 sel_bias 0 vdd vss sg13g2_buf_1
Xb3 sel_det  0 vdd vss sg13g2_buf_1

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
save rfin rfout
* 41 points a period: the gain reads about 0.1 dB off a 5 ps run, which moves no settling time
* rfpost.settle prints, for each edge, the time after it that the tone gain stays within 0.5 dB of its
* value at the end of the state, and the worse of the two as settle_us
tran 10p 1350n 0 10p
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(rfin) v(rfout)
echo "edges_ns = 50 700" > settle.edges
.endc
.end
