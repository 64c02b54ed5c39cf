prairie-lna noise_split: each device's share of the added noise of lna_afe at 2.44 GHz (datasheet noise contributions)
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
noise v(rfout) Vin lin 1 2.44e9 2.44e9 1
setplot noise1
* one line a contributor, output noise density in V/sqrt(Hz), with the gain to refer it to the input
let gain = onoise_spectrum/inoise_spectrum
print gain > split.txt
print all >> split.txt
.endc
.end
