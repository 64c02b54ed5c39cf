prairie-lna sp: S-parameters of lna_afe in bypass from the 50 ohm antenna side into the mixer (rows bypass_gain, bypass_s11, bypass_k)
* device under test behind the chip's pad
.include $ROOT/design/lna_afe.spice
.include $ROOT/benches/rf_pad.spice
Xdut rfin rfout dcout iref en bypass det_en sel_bias sel_det vdd 0 lna_afe
Xpad rfin vdd 0 rf_pad
* 50 ohm source at the pad, 2 kOhm mixer reference
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 portnum 2 z0 2000
* mixer and pad loads
Cmix rfout 0 150f
Cpad dcout 0 5p
Rpad dcout 0 10meg
* supplies, 100 uA reference
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Iref vdd iref 100u
Rref vdd iref 1meg
* mission mode, bypass
Vlo lo 0 0
Vhi hi 0 {vdd}
Ren hi en 1k
Rbyp hi bypass 1k
Rden lo det_en 1k
Rsbi lo sel_bias 1k
Rsde lo sel_det 1k
.control
set num_threads=1
sp lin 991 0.1e9 10e9 0
* Touchstone 2.0 keeps both reference impedances, which version 1 cannot hold. rfpost.sp prints
* gain_db = 20*log10|S21*sqrt(Z02/Z01)/(1+S11)| at 2.44 GHz, s11_max_db over 2.40-2.48 GHz and k_min over 0.1-10 GHz
echo "! prairie-lna sp bench: S-parameters of lna_afe, port 1 rfin 50 ohm, port 2 rfout 2000 ohm" > lna.s2p
echo "[Version] 2.0" >> lna.s2p
echo "# HZ S RI R 50" >> lna.s2p
echo "[Number of Ports] 2" >> lna.s2p
echo "[Two-Port Data Order] 21_12" >> lna.s2p
echo "[Number of Frequencies] 991" >> lna.s2p
echo "[Reference] 50 2000" >> lna.s2p
echo "[Network Data]" >> lna.s2p
set appendwrite
set wr_singlescale
set wr_vecnames=false
wrdata lna.s2p S_1_1 S_2_1 S_1_2 S_2_2
echo "[End]" >> lna.s2p
.endc
.end
