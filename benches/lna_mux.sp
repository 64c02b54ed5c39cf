prairie-lna lna_mux: on-resistance of the mux alone at vdet's levels (row ron_vdet)
* device under test, gate b closed and gate a open
Xdut a b sel_a sel_b out vdd vss lna_mux

* supplies and selects
Vsup vdd 0 {vdd}
Vss vss 0 0
Vsa sel_a 0 0
Vsb sel_b 0 {vdd}

* a at a vbmon-like level, b across vdet's window, out held 5 mV below b
Va a 0 0.6
Vb b 0 0.2
Vo out 0 0.195

.control
set num_threads=1
* ron_vdet_kohm: worst over b = 0.10, 0.20 and 0.30 V of 5 mV over the current into out
set ron_vdet = 0
foreach level 0.1 0.2 0.3
  alter Vb dc = $level
  alter Vo dc = $level - 0.005
  op
  let ron = 0.005 / abs(i(Vo)) / 1000
  echo "* b at $level V: $&ron kOhm"
  if ron > $ron_vdet
    set ron_vdet = "$&ron"
  end
end
echo "ron_vdet_kohm = $ron_vdet"
.endc
.end
