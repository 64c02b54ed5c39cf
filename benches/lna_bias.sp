prairie-lna lna_bias: mirror current into lna_core's M1 and M2, and the mirror's state in bypass and power-down

* dut
Xdut iref vg vbmon vcas vbdet det_en en bypass byp byp_n vdd 0 lna_bias

* load: lna_core with Ls a dc short, the tank held at vdd through the ammeter, g on its own bleed
Xcore g 0 tank rfout vg vcas byp byp_n vdd 0 lna_core
Vid vdd tank 0
Rmix rfout 0 2k

* operating point hints, as in the lna_core bench
.nodeset v(vbmon)=0.8 v(vg)=0.8 v(xcore.x)=0.4

* 100 uA reference
Iref vdd iref 100u
Rref vdd iref 1meg

* supply
Vsup sup 0 {vdd}
Rsup sup vdd 1

* mode pins through 1k from the rails, high gain first
Renh vdd en 1k
Renl en 0 1e12
Rbyh vdd bypass 1e12
Rbyl bypass 0 1k
Rden det_en 0 1k

.control
set num_threads=1

* high gain
op
let id_ma = i(vid)*1e3
let vbmon_v = v(vbmon)
echo "id_ma = $&id_ma"
echo "vbmon_v = $&vbmon_v"

* bypass
alter rbyh = 1k
alter rbyl = 1e12
op
let id_bypass_ma = i(vid)*1e3
let vbmon_bypass_v = v(vbmon)
let vcas_bypass_v = v(vcas)
echo "id_bypass_ma = $&id_bypass_ma"
echo "vbmon_bypass_v = $&vbmon_bypass_v"
echo "vcas_bypass_v = $&vcas_bypass_v"
* vbmon_shift_mv: the mirror's gate moves by less than a millivolt when bypass opens M2's gate, as M4
* keeps a gate of its own; with M4 on M2's gate the reference has no path and vbmon rises past vdd
let vbmon_shift_mv = 1e3*abs(vbmon_bypass_v - op1.vbmon_v)
echo "vbmon_shift_mv = $&vbmon_shift_mv"

* power-down with the reference off. an ideal source left on would lift the opened pin to about
* vdd + 0.6 V and turn Xmen back on, which a reference fed from vdd cannot do.
alter rbyh = 1e12
alter rbyl = 1k
alter renh = 1e12
alter renl = 1k
alter iref dc = 0
op
let id_pd_ua = i(vid)*1e6
let vbmon_pd_v = v(vbmon)
echo "id_pd_ua = $&id_pd_ua"
echo "vbmon_pd_v = $&vbmon_pd_v"
.endc
.end
