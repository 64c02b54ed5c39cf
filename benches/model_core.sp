prairie-lna model_core: the core with its three inductors alone into lumped loads, for the model's bandpass, a3 and NF (bench model)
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
.param pin_dbm=-30 tones=1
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

* mirror and cascode bias, high gain
Xbias iref vg vbmon vcas vbdet det_en en bypass byp byp_n vdd 0 lna_bias
Iref vdd iref 100u
Rref vdd iref 1meg
Ven en 0 {vdd}
Vbyp bypass 0 0
Vden det_en 0 0

* operating point hints, as in the lna_core bench
.nodeset v(vbmon)=0.8 v(vg)=0.8 v(xdut.x)=0.4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames=false
set numdgt=12
let tw = 40/2.44e9
let t2 = 60n
let t1 = t2 - tw

* mirror gate for the BIAS state
op
let vbmon_v = v(vbmon)
print vbmon_v > core_op.txt

* bandpass: rfout and tank over the rfin pin, 1 to 4 GHz in 10 MHz steps
ac lin 301 1e9 4e9
let g = v(rfout)/v(rfin)
let t = v(tank)/v(rfin)
wrdata core_ac.txt g t

* added input noise, as the noise bench takes it
noise v(rfout) Vin lin 9 2.40e9 2.48e9
setplot noise1
wrdata core_noise.txt inoise_spectrum

* single tone at 2.44 GHz: the fundamental at the pin and at rfout over the last 40 periods of 60 ns, which
* lets M1's gate settle through Riso as in the p1db bench. print keeps 12 digits where echo keeps 6: the
* compression at -40 dBm is a few parts in 1e6.
echo "* single-tone sweep, one level a group" > core_tone.txt
foreach p -40 -36 -33 -30 -27 -24 -21 -18 -15
  alterparam pin_dbm = $p
  reset
  save rfin rfout
  tran 4p 60n 40n 4p
  let ci = v(rfin)*cos(2*pi*2.44e9*time)
  let si = v(rfin)*sin(2*pi*2.44e9*time)
  let co = v(rfout)*cos(2*pi*2.44e9*time)
  let so = v(rfout)*sin(2*pi*2.44e9*time)
  meas tran ici integ ci from=$&t1 to=$&t2
  meas tran isi integ si from=$&t1 to=$&t2
  meas tran ico integ co from=$&t1 to=$&t2
  meas tran iso integ so from=$&t1 to=$&t2
  let pin_dbm = $p
  let a_in_v = 2/tw*sqrt(ici^2 + isi^2)
  let a_out_v = 2/tw*sqrt(ico^2 + iso^2)
  print pin_dbm a_in_v a_out_v >> core_tone.txt
end

* two tones at 2.44 and 2.46 GHz, -30 dBm each: the pin and rfout over the last 100 ns, two periods of the
* beat, for a3 from IM3 (the single-tone gain misses the AM-PM); M1's gate has settled by 90 ns
alterparam pin_dbm = -30
alterparam tones = 2
reset
save rfin rfout
tran 2p 200n 90n 2p
set wr_vecnames
wrdata core_twotone.txt v(rfin) v(rfout)
.endc
.end
