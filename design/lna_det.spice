* lna_det
.subckt lna_det in vdet vbdet det_en vdd vss

* Md's current is (vdd - vbdet)*2/Rbd, so the drop on RL is a ratio of rhigh resistors times
* (vdd - vbdet). The rhigh corner and its temperature coefficient cancel, and Md, Mbd and Mf share
* L = 0.3 um so that their gate voltages track.

* square-law device
XCd in gd cap_cmim w=6u l=6u                          ; 54 fF: 0.9 of the tank swing on Md's gate
XRb gd vbdet vss rhigh w=0.5u l=30u b=0               ; 89 kOhm, 40x Cd's reactance
XMbd vbdet vbdet vss vss sg13_lv_nmos w=1u l=0.3u ng=1 ; bias diode, matched to Md
XMd dd gd vss vss sg13_lv_nmos w=2u l=0.3u ng=1       ; 2x Mbd, IC 6: square up to 0.16 V peak
XRL vdd dd vss rhigh w=0.5u l=8.5u b=0                ; 25 kOhm: 0.5 V drop, 1.5 mV at -40 dBm

* filter
XCdd dd vss cap_cmim w=14u l=14u                      ; 0.3 pF: 10 mV of carrier ripple on the drain
XRf dd df vss rhigh w=0.5u l=10u b=0                  ; 30 kOhm
XCf df vss cap_cmim w=14u l=14u                       ; 0.3 pF, 9 ns: the carrier 300x down

* follower
XMf vdd df vdet vss sg13_lv_nmos w=36u l=0.3u ng=6    ; weak inversion: gm 1.8 mS, vdet near 0.25 V
XMs vdet vbdet vss vss sg13_lv_nmos w=10u l=0.3u ng=2 ; 10x Mbd; off with vbdet at vss

.ends lna_det
