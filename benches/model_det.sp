prairie-lna model_det: lna_det alone, its output against the tank amplitude at 2.44 GHz, for the model's law (bench model)
* device under test
Xdut in vdet vbdet det_en vdd vss lna_det

* detector bias from lna_bias in the test mode
Xbias iref vg vbmon vcas vbdet det_en en bypass byp byp_n vdd vss lna_bias
Iref vdd iref 100u
Rref vdd iref 1meg
Ven en 0 {vdd}
Vbyp bypass 0 0

* tank: vdd plus a 2.44 GHz tone through 50 ohm, stepped every 0.4 us
.param tdw=0.4u a40=23m a35={a40*10**0.25} a30={a40*10**0.5} a25={a40*10**0.75}
Venv env 0 pwl(0 0 {tdw} 0 {tdw+1n} {a40} {2*tdw} {a40} {2*tdw+1n} {a35}
+ {3*tdw} {a35} {3*tdw+1n} {a30} {4*tdw} {a30} {4*tdw+1n} {a25})
Btone emf vdd V = v(env)*sin(2*3.14159265358979*2.44e9*time)
Rs emf in 50

* mux and pad on vdet
Cpad vdet 0 5p
Rpad vdet 0 10meg

* supplies
Vsup vdd 0 {vdd}
Vss vss 0 0
Vden det_en 0 {vdd}

.control
set num_threads=1

save vdet in vdd
tran 10p 2u 0 10p

* each level: mean vdet and the tone's amplitude at in over its last 10 carrier periods (4.1 ns), and mean
* vdet 0.1 us earlier to show that it has settled
set numdgt=12
echo "* detector levels, one a group" > det_law.txt
let tw = 10/2.44e9
let ci = (v(in) - v(vdd))*cos(2*pi*2.44e9*time)
let si = (v(in) - v(vdd))*sin(2*pi*2.44e9*time)
foreach t2 0.4u 0.8u 1.2u 1.6u 2u
  let t1 = $t2 - tw
  let e2 = $t2 - 0.1u
  let e1 = e2 - tw
  meas tran vdet_v avg v(vdet) from=$&t1 to=$t2
  meas tran vdet_early_v avg v(vdet) from=$&e1 to=$&e2
  meas tran ici integ ci from=$&t1 to=$t2
  meas tran isi integ si from=$&t1 to=$t2
  let a_tank_v = 2/tw*sqrt(ici^2 + isi^2)
  print a_tank_v vdet_v vdet_early_v >> det_law.txt
end
.endc
.end
