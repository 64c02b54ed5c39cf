* lna_bias
.subckt lna_bias iref vg vbmon vcas vbdet det_en vdd vss

* mirror
Xrin iref vbmon vss rppd w=2u l=1.5u b=0              ; 220 ohm from the reference pin
Xm3  m3d vbmon vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2 ; 2 of M1's 0.8 um fingers: 53x 100 uA = 5.3 mA
Xm4  vbmon vcas m3d vss sg13_lv_nmos w=3.2u l=0.13u ng=4 ; replica of M2, so M3 sees M1's VDS
Xcbm vbmon vss cap_cmim w=36.5u l=36.5u               ; 2 pF: M3 and iref noise shorted above 3 MHz
Xriso vbmon vg vss rppd w=0.5u l=48u b=0              ; 24.5 kOhm, 0.05 dB of NF at M1's gate

* cascode gate
Xrcas vdd vcas vss rppd w=0.5u l=20u b=0              ; 10 kOhm, with lna_core's 2 pF a 20 ns filter

* detector bias
Xmi1 denb det_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xmi2 denb det_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xmbs nbs denb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; 2 kOhm on, 3 % of Rbd; no current when off
Xrbd nbs vbdet vss rhigh w=0.5u l=25u b=0             ; 74 kOhm: 10 uA, a ratio of rhigh with the load
Xmpd vbdet denb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds vbdet at vss when off

.ends lna_bias
