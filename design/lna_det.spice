* lna_det
.subckt lna_det in vdet vbdet det_en vdd vss

* Md and Mbd are unit fingers in weak inversion, and Mbd carries (vdd - vbdet)/Rbd from lna_bias, so
* the step on RL is (RL/Rbd)*(vdd - vbdet)*(I0(a) - 1)/2 with a = A/(n*UT). That is a ratio of rhigh
* resistors, and the law does not follow rhigh's absolute value. The divider sets a near 0.9 at the
* strongest corner (ff_m40C_1v32, -25 dBm).

* gate divider
XCd in gd cap_cmim w=6.6u l=6.6u                      ; 65 fF, 20 fF on the tank
XCg vss gd cap_cmim w=14u l=14u                       ; 0.29 pF with Md's 0.1 pF: 0.145 of the tank on Md's gate
XRb gd vbdet vss rhigh w=0.5u l=7u b=0                ; 19 kOhm: 9 ns, so the gate's rectified offset settles in the dwell

* square-law pair, 10 um units
XMbd vbdet vbdet vss vss sg13_lv_nmos w=160u l=0.3u ng=16 ; 16 units sharing Rbd's 10 uA from lna_bias, about 0.6 uA each
XMd dd gd ds vss sg13_lv_nmos w=80u l=0.3u ng=8       ; 8 units: 6 uA, and 11 uA with DIBL at 0.6 V drain
XMsw ds det_en vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ; opens Md's source with det_en low (Md leaked 1.2 uA off); about 50 ohm by hand, under 2 % of Md's law
XRL1 vdd dl vss rhigh w=0.5u l=9u b=0                 ; RL 50 kOhm in two bars: 0.6 V drop
XRL2 dl dd vss rhigh w=0.5u l=9u b=0

* filter
XCdd dd vss cap_cmim w=8u l=8u                        ; 0.1 pF, 16 ns with RL
XRf dd df vss rhigh w=0.5u l=10u b=0                  ; 30 kOhm
XCf df vss cap_cmim w=10u l=10u                       ; 0.15 pF, 4.5 ns: the carrier 170x down

* follower
XMf vdd df vdet vss sg13_lv_nmos w=36u l=0.3u ng=6    ; weak inversion, vdet near 0.23 V
XMs vdet det_en vss vss sg13_lv_nmos w=10u l=6u ng=2  ; 120 uA sink in triode, off with det_en low

.ends lna_det
