prairie-lna lna_core: S-parameters of the core with its three inductors into lumped loads (row core_gain)
.include $ROOT/design/ind_q10.spice

* core and its inductors
Xdut g src tank rfout vg vcas vdd 0 lna_core
XLg rfin g ind_q10 l=6.6n
XLs src 0 ind_q10 l=0.8n
XLt vdd tank ind_q10 l=3n

* 50 ohm source, 2 kOhm mixer reference
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 portnum 2 z0 2000

* next stages
Cmix rfout 0 150f
Cdet tank 0 8f

* supply
Vsup vsup 0 {vdd}
Rsup vsup vdd 1

* mirror and cascode bias, a copy of lna_bias
Iref vdd vbmon 100u
Xm3 m3d vbmon 0 0 sg13_lv_nmos w=1.6u l=0.13u ng=2
Xm4 vbmon vcas m3d 0 sg13_lv_nmos w=3.2u l=0.13u ng=4
Xcbm vbmon 0 cap_cmim w=36.5u l=36.5u
Xriso vbmon vg 0 rppd w=0.5u l=48u b=0
Xrcas vdd vcas 0 rppd w=0.5u l=20u b=0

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
