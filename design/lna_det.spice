* lna_det: square-law envelope detector on the LNA tank, with an nMOS source follower that drives vdet low
* into the test mux (architecture, Blocks: lna_det).
* ports (in order):
*   in     in   the tank node (vdd DC, the carrier on it); AC-coupled here by Cd
*   vdet   out  detector output to lna_mux input b: 0.17 to 0.25 V DC over the corners with no tone (det
*               bench, ZERO), output resistance 0.47 to 0.56 kOhm at the slow corners (<= 1 kOhm); FALLS with input power (dcout falls with input power in SIGNAL;
*               the zeroed reading V(ZERO) - V(SIGNAL) is positive). With det_en = 0 nothing pulls it
*               down: it floats up to about vdd - Vt through the off follower, drawing no current.
*   vbdet  in   bias from lna_bias: the gate of a diode-connected sg13_lv_nmos w=1u l=0.3u fed from vdd
*               through an rhigh (~0.46 V at typical, ~10 uA); pulled to vss with det_en = 0
*   det_en in   detector enable (0 / vdd); here only the bias at vbdet switches the block on and off
*   vdd vss     supply, 1.08 to 1.32 V
* Direction: DCOUT FALLS WITH INPUT POWER (the square-law current of Md drops the voltage on RL).
* Budgets carried (architecture, Budgets; review R2, R3, R8): test-mode extra current <= 0.3 mA (this block
* with its bias branch in lna_bias 75 to 153 uA over the four corners, from an op with det_en on and off); <= 30 fF on the tank, on and off within 5 fF
* (8.2 fF on, 6.3 fF off at ss_m40C_1v08, 2 fF of it wire; AC at 2.44 GHz on the block alone); zeroed reading >= 1 mV at -40 dBm at 14 dB of tank gain and within the square law
* at ~180 mV peak on the tank; (R_out + Ron)(C_f + 5 pF) <= 125 ns at ss_m40C_1v08.
* Measured by benches det (on lna_afe, as the tester runs it) and mux (Ron of the path behind it).
*
* Why the bias comes from vdd through an rhigh (lna_bias, detector bias branch): Md's current is
* m*(vdd - vbdet)/Rb, so the drop on RL is (m*RL/Rb)*(vdd - vbdet) = alpha*(vdd - vbdet) with alpha ~0.7
* set by a ratio of rhigh resistors: the rhigh corner and its temperature coefficient (together 2.2x
* between ss_85C_1v08 and ff_m40C_1v32) cancel, and the follower's gate sits at (1 - alpha)*vdd +
* alpha*vbdet, which tracks the follower's own gate-source voltage (same L = 0.3 um as the bias diode).
.subckt lna_det in vdet vbdet det_en vdd vss

* --- square-law detector ------------------------------------------------------------------------------------
XCd in gd cap_cmim w=6u l=6u            ; Cd ~54 fF: 0.9 of the tank swing reaches Md's ~6 fF gate; in series
*                                       ; with it the tank sees ~8 fF on, ~6 fF off (det_en = 0, gate at 0)
XRb gd vbdet vss rhigh w=0.5u l=30u b=0 ; Rb ~89 kOhm: gate DC = vbdet; 40x the 2.2 kOhm of 30 fF at 2.44 GHz
XMbd vbdet vbdet vss vss sg13_lv_nmos w=1u l=0.3u ng=1   ; bias diode beside Md: their gate voltages track for the law
XMd dd gd vss vss sg13_lv_nmos w=2u l=0.3u ng=1
*                                       ; Md: 2x the bias diode (20 uA at typical), IC ~6: the law stays square
*                                       ; (fit error <= 0.2 dB on the drain) up to ~0.16 V peak at its gate;
*                                       ; small gate (0.6 um^2) keeps the tank loading near 6 fF
XRL vdd dd vss rhigh w=0.5u l=8.5u b=0  ; RL ~25 kOhm: alpha = 2*RL/Rb(lna_bias) ~0.7, a 0.5 V drop at typical:
*                                       ; alone, at 14 dB of tank gain and -40 dBm: 1.5 mV at typical,
*                                       ; 0.86 mV at ss_85C_1v08 (1.05 mV there on lna_afe, bench det)
* --- filter: RL || Cdd, then Rf, Cf (rhigh + cap_cmim) -----------------------------------------------------
XCdd dd vss cap_cmim w=14u l=14u        ; Cdd ~0.3 pF: 0.2 kOhm at 2.44 GHz holds the drain ripple to ~10 mV so
*                                       ; that Md stays saturated at the top; RL*Cdd ~8 ns
XRf dd df vss rhigh w=0.5u l=10u b=0    ; Rf ~30 kOhm and Cf: second pole, 9 ns; the carrier is 300x down at df
XCf df vss cap_cmim w=14u l=14u         ; Cf ~0.3 pF: settling to 0.1 mV of a 0.3 V step in ~0.25 us
* --- follower -----------------------------------------------------------------------------------------------
XMf vdd df vdet vss sg13_lv_nmos w=36u l=0.3u ng=6
*                                       ; Mf: weak to moderate inversion at 50 to 130 uA: gm >= 1.8 mS (R_out 0.56
*                                       ; kOhm at ss_m40C_1v08) and a gate-source drop below vbdet, which puts vdet
*                                       ; at 0.17 to 0.25 V
XMs vdet vbdet vss vss sg13_lv_nmos w=10u l=0.3u ng=2
*                                       ; Ms: follower sink, 10x the bias diode; off with vbdet at vss

.ends lna_det
