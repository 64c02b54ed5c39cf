* lna_bias
.subckt lna_bias iref vg vbmon vcas vbdet det_en en bypass byp byp_n vdd vss

* mirror
Xmen ir enb iref vdd sg13_lv_pmos w=4u l=0.13u ng=2   ; opens the reference pin in power-down, 30 mV at 100 uA
Xrin ir vbmon vss rppd w=2u l=1.5u b=0                ; 220 ohm from the reference pin
Xm3  m3d vbmon vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2 ; 2 of M1's 0.8 um fingers: 53x 100 uA = 5.3 mA
Xm4  vbmon vcr m3d vss sg13_lv_nmos w=3.2u l=0.13u ng=2 ; replica of M2 on a gate of its own, biased in bypass too
Xrcr vdd vcr vss rppd w=0.5u l=20u b=0                ; as Rcas, no current
Xcbm vbmon vss cap_cmim w=36.5u l=36.5u               ; 2 pF: M3 and iref noise shorted above 3 MHz
Xmbl vbmon vbmon vss vss sg13_lv_nmos w=0.15u l=3u ng=1 ; 2.5 uA of iref: M4's VDS sits 0.55 V below M2's, so the mirror ran 2 % high
Xmpv vbmon enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; M1 off through Riso in power-down
Xriso vbmon vg vss rppd w=0.5u l=48u b=0              ; 24.5 kOhm, 0.05 dB of NF at M1's gate

* power-down only: M1's gate held at vss under a transmitter's tone on the pin. Never in bypass, where Cb
* to vss would short the bypass path's input.
Xmsh vg enb vss vss sg13_lv_nmos w=64u l=0.13u ng=32 ; 12 ohm at 1.08 V: vg within 0.35 V of vss at +10 dBm; its drain costs 0.9 dB of S11 at ss_85C_1v08

* cascode gate, vdd in high gain and vss otherwise
Xrcas casf vcas vss rppd w=0.5u l=20u b=0             ; 10 kOhm, with lna_core's 2 pF a 20 ns filter

* mode logic
Xmi3 enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xmi4 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xmn1 nor1 enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; casf = en and not bypass
Xmn2 casf bypass nor1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xmn3 casf enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xmn4 casf bypass vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xmch ch byp_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; in bypass M2's gate sits at vdd/6, about 0.2 V, so its
Xrch ch vcas vss rhigh w=0.5u l=18u b=0               ; gate-drain stays inside 1.6 V with the tank above vdd
Xma1 byp_n en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; byp_n = not (en and bypass)
Xma2 byp_n bypass vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xma3 byp_n en nand1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Xma4 nand1 bypass vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Xmi5 byp byp_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; drives the 40 um shunt switch's gate
Xmi6 byp byp_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* detector bias
Xmi1 denb det_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xmi2 denb det_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xmbs nbs denb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; 2 kOhm on, 3 % of Rbd; no current when off
Xrbd nbs vbdet vss rhigh w=0.5u l=25u b=0             ; 74 kOhm: 10 uA, a ratio of rhigh with the load
Xmpd vbdet denb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds vbdet at vss when off

.ends lna_bias
