prairie-lna lna_bias: mirror output current into a replica of M1 and its cascode, and the mirror gate voltage

* dut
Xdut iref vg vbmon vcas vbdet det_en vdd 0 lna_bias

* load: M1 and M2 of lna_core, Ls a DC short, the tank held at vdd through the ammeter
Xm1 x vg 0 0 sg13_lv_nmos w=84.8u l=0.13u ng=106
Xm2 tank vcas x 0 sg13_lv_nmos w=169.6u l=0.13u ng=212
Vid vdd tank 0

* reference and detector enable
Iref vdd iref 100u
Rref vdd iref 1meg
Vden den 0 0
Rden den det_en 1k

* supply
Vsup sup 0 {vdd}
Rsup sup vdd 1

.control
set num_threads=1
op

* measures
let id_ma = i(vid)*1e3
let vbmon_v = v(vbmon)
echo "id_ma = $&id_ma"
echo "vbmon_v = $&vbmon_v"
.endc
.end
