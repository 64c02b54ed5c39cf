prairie-lna model_det_load: lna_det's input admittance at 2.44 GHz, the load that it puts on the tank (bench model)
* mission mode: det_en low, vbdet held at vss as lna_bias holds it
Xoff in_off vdet_off vss vss vdd vss lna_det
Voff in_off vdd dc 0 ac 1
Cpad_off vdet_off 0 5p
Rpad_off vdet_off 0 10meg

* test mode: vbdet from lna_bias with det_en high
Xon in_on vdet_on vbdet vdd vdd vss lna_det
Von in_on vdd dc 0 ac 1
Xbias iref vg vbmon vcas vbdet vdd vdd vss byp byp_n vdd vss lna_bias
Iref vdd iref 100u
Rref vdd iref 1meg
Cpad_on vdet_on 0 5p
Rpad_on vdet_on 0 10meg

* supplies
Vsup vdd 0 {vdd}
Vss vss 0 0

.control
set num_threads=1

* Y = -i(V) at each copy's input, in S
ac lin 1 2.44e9 2.44e9
let y_off = -i(voff)
let y_on = -i(von)
set wr_singlescale
set wr_vecnames=false
wrdata det_y.txt y_off y_on
.endc
.end
