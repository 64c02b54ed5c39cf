prairie-lna bias_read: the BIAS reading at dcout with a production tester, entered from a pad at 0 V (row tester_bias_settle)
.include $ROOT/design/lna_afe.spice
.include $ROOT/benches/rf_pad.spice
Xdut rfin rfout dcout iref en bypass det_en sel_bias sel_det vdd vss lna_afe
Xpad rfin vdd vss rf_pad

* rf input terminated, no tone
Rs rfin 0 50

* test mode from power-up, BIAS selected at 1 us
Vten c_en 0 pwl(0 0 200n {vdd})
Vsb  c_sb 0 pwl(0 0 1000n 0 1000.1n {vdd})
Vsd  c_sd 0 0
Xb1 det_en   c_en vdd vss sg13g2_buf_1
Xb2 sel_bias c_sb vdd vss sg13g2_buf_1
Xb3 sel_det  c_sd vdd vss sg13g2_buf_1
Xben en   vdd vdd vss sg13g2_buf_1
Xbby bypass 0 vdd vss sg13g2_buf_1

* loads: mixer input; pad, bus and a 100 pF tester, discharged to 0 V before BIAS
Cl rfout 0 150f
Rl rfout 0 2k
Cpad dcout 0 105p
Rpad dcout 0 10Meg

* supplies
Vsup vsup 0 pwl(0 0 200n {vdd})
Rsup vsup vdd 1
Iref vdd iref pwl(0 0 200n 100u)
Rref vdd iref 1Meg
Vss vss 0 0

.control
set num_threads=1
save dcout xdut.vbmon sel_bias vdd
tran 2n 20u 0 10n
let vhalf = v(vdd)[length(v(vdd)) - 1] / 2
meas tran tsel when v(sel_bias)=vhalf rise=1
let vend = dcout[length(dcout) - 1]
let err = abs(dcout - vend)
meas tran tset when err=1e-4 fall=last
let bias_settle_us = (tset - tsel) * 1e6
let bias_err_mv = abs(vend - xdut.vbmon[length(dcout) - 1]) * 1e3
echo "bias_settle_us = $&bias_settle_us"
echo "bias_final_v = $&vend"
echo "bias_err_mv = $&bias_err_mv"
.endc
.end
