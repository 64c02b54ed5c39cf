* lna_core
.subckt lna_core g src tank rfout vg vcas byp byp_n vdd vss

* signal path
Xcb  g  vg    cap_cmim w=51.6u l=51.6u                ; 4 pF dc block, its 16 ohm taken from Lg
Xm1  x  vg src vss sg13_lv_nmos w=84.8u l=0.13u ng=106 ; IC 12.7, the FoM peak at 5.3 mA; 53x M3's fingers
Xcex vg src   cap_cmim w=17.8u l=17.8u                ; 0.48 pF: the FoM's 0.555 less the drawn wiring
Xm2  tank vcas x vss sg13_lv_nmos w=169.6u l=0.13u ng=212 ; 2x M1: 60 mV less VGS keeps M1 saturated at 1.08 V

* bypass path, g to the tank
Xrbl  g vss vss rhigh w=0.5u l=18u b=0                 ; 50 kOhm: g at vss when the board AC-couples the pin
Xrser g a vss rppd w=4u l=1.5u b=0                    ; 100 ohm: g sees about 250 ohm, the L-match's load
Xs1   b gs1 a vss sg13_lv_nmos w=60u l=0.13u ng=30    ; 17 ohm on at 1.08 V
Xrg1  byp gs1 vss rhigh w=0.5u l=7.2u b=0             ; 20 kOhm: the gate follows the channel at RF, so the driver's noise stays out
Xcg1  gs1 vss cap_cmim w=8u l=8u                      ; 0.1 pF, about S1's gate capacitance: half the swing on each of VGS and VGB
Xcblk b c cap_cmim w=31.6u l=31.6u                    ; 1.5 pF dc block, g at vss and the tank at vdd
Xs2   c gs2 tank nw sg13_lv_pmos w=120u l=0.13u ng=60 ; 20 ohm on; off, the tank sees its drain alone
Xrg2  byp_n gs2 vss rhigh w=0.5u l=7.2u b=0           ; 20 kOhm, as Xrg1
Xrbb  b vss vss rhigh w=0.5u l=18u b=0                 ; 50 kOhm: b and c pinned when both switches are open
Xrbc  vdd c vss rhigh w=0.5u l=18u b=0

* S2's well follows the tank, so its p+ stays reverse biased under a blocker
Xrnw  vdd nw vss rhigh w=0.5u l=18u b=0               ; 50 kOhm: the well's dc at vdd, 18 ns with Cnw
Xcnw  tank nw cap_cmim w=15.3u l=15.3u                ; 0.35 pF: with about 60 fF of well junction (estimated)
*                                                      the well follows the tank by 0.8, balancing its p+ on the tank against c's

* tank
Xrt  tank vdd vss rppd w=4u l=2.45u b=0               ; 180 ohm, R_T = 1.35*Av*w0*Ls with Lt's loss
Xct  tank vdd cap_cmim w=24.3u l=24.3u                ; 0.89 pF: Lt = 3 nH at 2.44 GHz with loads, wiring and Cnw
Xcc  tank rfout cap_cmim w=36.5u l=36.5u              ; 2 pF, over 10x the mixer's 150 fF

* decoupling
Xcdv vdd vss cap_cmim w=51.6u l=51.6u                 ; 4 pF, the tank's ac ground on chip
Xcdc vcas vss cap_cmim w=36.5u l=36.5u                ; 2 pF, 33 ohm at 2.44 GHz keeps K high

.ends lna_core
