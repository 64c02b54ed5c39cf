prairie-lna noise: input-referred added noise of lna_afe in mission mode over 2.40 to 2.48 GHz (rows nf, nf_typical)
* device under test
.include $ROOT/design/lna_afe.spice
.include $ROOT/benches/rf_pad.spice
Xdut rfin rfout dcout iref en bypass det_en sel_bias sel_det vdd 0 lna_afe
Xpad rfin vdd 0 rf_pad
* noiseless 50 ohm source, so inoise_spectrum is the added noise
Vin src 0 dc 0 ac 1
Rs src rfin 50 noisy=0
* mixer load, noiseless, and the pad
Cmix rfout 0 150f
Rmix rfout 0 2k noisy=0
Cpad dcout 0 5p
Rpad dcout 0 10meg
* supplies, 100 uA reference
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Iref vdd iref 100u
Rref vdd iref 1meg
* mission mode
Vlo lo 0 0
Rden lo det_en 1k
Rsbi lo sel_bias 1k
Rsde lo sel_det 1k
Vhi hi 0 {vdd}
Ren hi en 1k
Rbyp lo bypass 1k
.control
set num_threads=1
noise v(rfout) Vin lin 9 2.40e9 2.48e9
* rfpost.noise prints
* prints nf_max_db = max over 2.40-2.48 GHz of 10*log10(1 + vn^2/(4k*290K*50 ohm))
setplot noise1
set wr_singlescale
set wr_vecnames=false
wrdata noise.txt inoise_spectrum
.endc
.end
