prairie-lna model_core_bypass: the core with its three inductors alone in bypass, for the model's bypass bandpass, a3 and NF (bench model)
* core and its inductors
Xdut g src tank rfout vg vcas byp byp_n vdd 0 lna_core
XLg rfin g_pin ind_q10 l=6.0n
XLs src_pin 0 ind_q10 l=0.762n
XLt vdd tank_pin ind_q10 l=2.856n
* the core's own runs to its pins, as in lna_afe
Lrg g_pin g 0.004n
Lrs src src_pin 0.038n
Lrt tank_pin tank 0.144n

* 50 ohm source, noiseless so that inoise_spectrum is the added noise; the second tone is off but in
* the two-tone run
.param pin_dbm=-20 tones=1
.param asrc='2*sqrt(2*50*1e-3*10**(pin_dbm/10))'
Vin emf 0 dc 0 ac 1 sin(0 {asrc} 2.44e9)
Vin2 emf emf2 dc 0 sin(0 {asrc*(tones-1)} 2.46e9)
Rs emf2 rfin 50 noisy=0

* mixer input, noiseless, and the detector's input capacitance (c_det, from model_det at this corner)
Cmix rfout 0 150f
Rmix rfout 0 2k noisy=0
Cdet tank 0 {c_det}

* supply
Vsup vsup 0 {vdd}
Rsup vsup vdd 1

* mirror and switches, bypass
Xbias iref vg vbmon vcas vbdet det_en en bypass byp byp_n vdd 0 lna_bias
Iref vdd iref 100u
Rref vdd iref 1meg
Ven en 0 {vdd}
Vbyp bypass 0 {vdd}
Vden det_en 0 0

.nodeset v(vbmon)=0.8 v(vg)=0.8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames=false
set numdgt=12

* bandpass: the path through the tank is broader than high gain's, so the sweep is wider
ac lin 551 0.5e9 6e9
let g = v(rfout)/v(rfin)
let t = v(tank)/v(rfin)
wrdata bypass_ac.txt g t

noise v(rfout) Vin lin 9 2.40e9 2.48e9
setplot noise1
wrdata bypass_noise.txt inoise_spectrum

* two tones at -20 dBm each: the switches' IM3 at -30 dBm lies too near the run's numerical floor
alterparam tones = 2
reset
save rfin rfout
tran 2p 200n 90n 2p
set wr_vecnames
wrdata bypass_twotone.txt v(rfin) v(rfout)
.endc
.end
