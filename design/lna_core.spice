* lna_core
.subckt lna_core g src tank rfout vg vcas vdd vss

* signal path
Xcb  g  vg    cap_cmim w=51.6u l=51.6u                ; 4 pF dc block, its 16 ohm taken from Lg
Xm1  x  vg src vss sg13_lv_nmos w=84.8u l=0.13u ng=106 ; IC 12.7, the FoM peak at 5.3 mA; 53x M3's fingers
Xcex vg src   cap_cmim w=17.8u l=17.8u                ; 0.48 pF: the FoM's 0.555 less the drawn wiring
Xm2  tank vcas x vss sg13_lv_nmos w=169.6u l=0.13u ng=212 ; 2x M1: 60 mV less VGS keeps M1 saturated at 1.08 V

* tank
Xrt  tank vdd vss rppd w=4u l=2.45u b=0               ; 180 ohm, R_T = 1.35*Av*w0*Ls with Lt's loss
Xct  tank vdd cap_cmim w=24.9u l=24.9u                ; 0.93 pF: Lt = 3 nH at 2.44 GHz with loads and wiring
Xcc  tank rfout cap_cmim w=36.5u l=36.5u              ; 2 pF, over 10x the mixer's 150 fF

* decoupling
Xcdv vdd vss cap_cmim w=51.6u l=51.6u                 ; 4 pF, the tank's ac ground on chip
Xcdc vcas vss cap_cmim w=36.5u l=36.5u                ; 2 pF, 33 ohm at 2.44 GHz keeps K high

.ends lna_core
