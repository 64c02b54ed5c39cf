prairie-lna lna_core: S-parameters of the core with its three inductors into lumped loads (row core_gain)
.include $ROOT/design/ind_q10.spice
.include $ROOT/benches/rf_pad.spice
* lna_bias from its schematic: a listed cell is simulated only with its layout, and this
* configuration judges the drawn core alone
.include $ROOT/design/lna_bias.spice

* core, its inductors and its bias, behind the chip's pad
Xdut g src tank rfout vg vcas byp byp_n vdd 0 lna_core
Xbias iref vg vbmon vcas vbdet det_en en bypass byp byp_n vdd 0 lna_bias
XLg rfin g ind_q10 l=6.0n
XLs src 0 ind_q10 l=0.8n
XLt vdd tank ind_q10 l=3n
Xpad rfin vdd 0 rf_pad

* 50 ohm source at the pad, 2 kOhm mixer reference
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 portnum 2 z0 2000

* next stages
Cmix rfout 0 150f
Cdet tank 0 8f

* supply, 100 uA reference
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Iref vdd iref 100u
Rref vdd iref 1meg

* high gain: en high, bypass and det_en low
Vlo lo 0 0
Vhi hi 0 {vdd}
Ren hi en 1k
Rbyp lo bypass 1k
Rden lo det_en 1k

* operating point hints: on the extracted core at ss_85C_1v08 the operating point otherwise falls back
* to gmin stepping, which takes a minute; the solution is the same
.nodeset v(vbmon)=0.8 v(vg)=0.8 v(xdut.x)=0.4

.control
set num_threads=1
sp lin 991 0.1e9 10e9 0

* lna.s2p in Touchstone 2.0, which carries both reference impedances
echo "! lna_core sp bench: S-parameters of the core, port 1 rfin 50 ohm, port 2 rfout 2000 ohm" > lna.s2p
echo "[Version] 2.0" >> lna.s2p
echo "# HZ S RI R 50" >> lna.s2p
echo "[Number of Ports] 2" >> lna.s2p
echo "[Two-Port Data Order] 21_12" >> lna.s2p
echo "[Number of Frequencies] 991" >> lna.s2p
echo "[Reference] 50 2000" >> lna.s2p
echo "[Network Data]" >> lna.s2p
set appendwrite
set wr_singlescale
set wr_vecnames=false
wrdata lna.s2p S_1_1 S_2_1 S_1_2 S_2_2
echo "[End]" >> lna.s2p
.endc
.end
