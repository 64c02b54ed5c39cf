* lna_afe
.subckt lna_afe rfin rfout dcout iref en bypass det_en sel_bias sel_det vdd vss

* inductors, outside the drawn core
XLg rfin g_pin ind_q10 l=6.0n                         ; 6.53 nH by the FoM, 6.0 with the pad, ESD and the drawn core
XLs src_pin vss ind_q10 l=0.762n                      ; (Rs - R_loss)/wT,eff = 0.8 nH with the source run
XLt vdd tank_pin ind_q10 l=2.856n                     ; 46 ohm at 2.44 GHz, loaded Q 2.5: 3 nH with the tank run

* the core's runs from its pins to Cb, M1's sources and M2's drains, as its layout script prints them
Lrg g_pin g 0.004n
Lrs src src_pin 0.038n
Lrt tank_pin tank 0.144n

* blocks
Xcore g src tank rfout vg vcas byp byp_n vdd vss lna_core
Xbias iref vg vbmon vcas vbdet det_en en bypass byp byp_n vdd vss lna_bias
Xdet  tank vdet vbdet det_en vdd vss lna_det
Xmux  vbmon vdet sel_bias sel_det dcout vdd vss lna_mux

* estimated wire loads between the blocks
Xwtank tank  vss cparasitic c=5f                      ; core to the detector's tap
Xwvg   vg    vss cparasitic c=3f                      ; abutted core and bias
Xwvcas vcas  vss cparasitic c=3f
Xwbyp  byp   vss cparasitic c=3f
Xwbypn byp_n vss cparasitic c=3f
Xwbmon vbmon vss cparasitic c=15f                     ; bias to the mux at the pad
Xwvdet vdet  vss cparasitic c=15f                     ; detector to the mux
Xwdc   dcout vss cparasitic c=20f                     ; the mux to the dcout pin
Xwout  rfout vss cparasitic c=10f                     ; core to the macro pin

.ends lna_afe
