prairie-lna pd: supply current in power-down from a supply ramp, the reference off and then left on (rows pd_current, pd_current_iref_on)
* device under test
.include $ROOT/design/lna_afe.spice
.include $ROOT/benches/rf_pad.spice
Xdut rfin rfout dcout iref en bypass det_en sel_bias sel_det vdd vss lna_afe
Xpad rfin vdd vss rf_pad

* rf input terminated
Rs rfin 0 50

* controls low, from kit cells on the controller's own supply, so that vdd carries the macro alone
Vctl vctl 0 {vdd}
Xben en       0 vctl vss sg13g2_buf_1
Xbby bypass   0 vctl vss sg13g2_buf_1
Xb1  det_en   0 vctl vss sg13g2_buf_1
Xb2  sel_bias 0 vctl vss sg13g2_buf_1
Xb3  sel_det  0 vctl vss sg13g2_buf_1

* mixer and pad loads
Cl rfout 0 150f
Rl rfout 0 2k
Cpad dcout 0 5p
Rpad dcout 0 10Meg

* The reference is a kit pMOS current source from vdd, its gate held by the radio's bias generator: at
* vgp = 0 it is off, at 0.72 V below vdd it gives about 100 uA into the pin at typical. Rref is its output
* resistance and sits on vdd too, so both draws count.
.param vgp=0
Vsup vsup 0 pwl(0 0 200n {vdd})
Rsup vsup vdd 1
Vgp vdd gref {vgp}
Xmref iref gref vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2
Rref vdd iref 1Meg
Vss vss 0 0

.control
set num_threads=1
save vsup i(vsup)
* i_off_ua, i_on_ua: mean supply current over 1.8 to 2 us with the reference off and on
tran 1n 2u 0 2n uic
meas tran i_off avg i(vsup) from=1.8u to=2u
let i_off_ua = -i_off*1e6
echo "i_off_ua = $&i_off_ua"
alterparam vgp = 0.72
reset
tran 1n 2u 0 2n uic
meas tran i_on avg i(vsup) from=1.8u to=2u
let i_on_ua = -i_on*1e6
echo "i_on_ua = $&i_on_ua"
.endc
.end
