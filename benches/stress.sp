prairie-lna stress: peak terminal voltages of lna_core's devices under a strong tone in each mode (rows stress_hg, stress_bypass, stress_pd and their junction rows)
* device under test
.include $ROOT/design/lna_afe.spice
.include $ROOT/benches/rf_pad.spice
Xdut rfin rfout dcout iref en bypass det_en sel_bias sel_det vdd vss lna_afe
Xpad rfin vdd vss rf_pad

* tone behind 50 ohm, EMF 2*sqrt(2*50*P); the mode from the radio's controller through kit cells
.param pin_dbm=-10 en_on=1 byp_on=0
.param asrc='2*sqrt(2*50*1e-3*10**(pin_dbm/10))'
Vsrc src 0 dc 0 sin(0 {asrc} 2.44e9)
Rs src rfin 50
Ven c_en 0 {vdd*en_on}
Vby c_byp 0 {vdd*byp_on}
Xben en c_en vdd vss sg13g2_buf_1
Xbby bypass c_byp vdd vss sg13g2_buf_1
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
save xdut.vg xdut.src xdut.tank xdut.vcas xdut.xbias.enb xdut.xcore.x xdut.xcore.a xdut.xcore.b xdut.xcore.c
+ xdut.xcore.gs1 xdut.xcore.gs2 xdut.xcore.nw
* Each mode: 120 ns for vg, vcas and the well to settle under the tone, then 96 whole periods. Printed
* for each mode (MODE_...): gate_v, the largest |VGS|, |VGD| or |VGB| of any device of lna_core;
* junction_v, the largest forward bias of any of its n+ over the substrate, p+ over S2's well or the
* well over the substrate; vds_v and vdb_v, the largest |VDS| and |VDB|, which carry no gate oxide.
let tstop = 120n + 96/2.44e9
foreach k 1 2 3
  if $k = 1
    set mode = hg
    alterparam pin_dbm = -10
    alterparam en_on = 1
    alterparam byp_on = 0
  end
  if $k = 2
    set mode = bypass
    alterparam pin_dbm = 0
    alterparam en_on = 1
    alterparam byp_on = 1
  end
  if $k = 3
    set mode = pd
    alterparam pin_dbm = 10
    alterparam en_on = 0
    alterparam byp_on = 0
  end
  reset
  tran 4p $&tstop 120n 4p

  * terminals: M1 (vg; src, x), M2 (vcas; x, tank), S1 (gs1; a, b), S2 (gs2; c, tank; well nw),
  * the power-down shunt in lna_bias (enb; vg, vss); nMOS bodies are the substrate
  let vg = xdut.vg
  let src = xdut.src
  let x = xdut.xcore.x
  let vcas = xdut.vcas
  let tank = xdut.tank
  let gs1 = xdut.xcore.gs1
  let a = xdut.xcore.a
  let b = xdut.xcore.b
  let gs2 = xdut.xcore.gs2
  let c = xdut.xcore.c
  let nw = xdut.xcore.nw
  let pd = xdut.xbias.enb

  let gate_v = 0
  foreach pair vg-src vg-x vg vcas-x vcas-tank vcas gs1-a gs1-b gs1 gs2-c gs2-tank gs2-nw pd pd-vg
    let peak = vecmax(abs($pair))
    echo "$mode gate $pair $&peak"
    if peak > gate_v
      let gate_v = peak
    end
  end
  let junction_v = -10
  foreach pair -src -x -tank -a -b -vg c-nw tank-nw -nw
    let peak = vecmax($pair)
    echo "$mode junction $pair $&peak"
    if peak > junction_v
      let junction_v = peak
    end
  end
  let vds_v = 0
  foreach pair x-src tank-x a-b c-tank vg
    let peak = vecmax(abs($pair))
    if peak > vds_v
      let vds_v = peak
    end
  end
  let vdb_v = 0
  foreach pair src x tank a b vg nw-c nw-tank
    let peak = vecmax(abs($pair))
    if peak > vdb_v
      let vdb_v = peak
    end
  end
  set sfx = _gate_v
  echo $mode$sfx = $&gate_v
  set sfx = _junction_v
  echo $mode$sfx = $&junction_v
  set sfx = _vds_v
  echo $mode$sfx = $&vds_v
  set sfx = _vdb_v
  echo $mode$sfx = $&vdb_v
end
.endc
.end
