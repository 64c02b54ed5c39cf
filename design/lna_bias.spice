* lna_bias: current-mirror bias of the LNA core, fed from the 100 uA bench/chip reference at iref.
* ports (in order):
*   iref   in   100 uA reference current into the mirror diode M3 (from a source tied to vdd)
*   vg     out  M1's gate bias through Riso (~0.77 V DC at typical, high impedance at RF)
*   vbmon  out  M3's gate (the mirror's diode node through M4), shown at dcout in BIAS
*   vcas   out  cascode gate bias (vdd through Rcas; decoupled in lna_core)
*   vbdet  out  detector bias: the diode Mbd fed from vdd through the rhigh Rbd with det_en = vdd (see
*               lna_det), pulled to vss with det_en = 0
*   det_en in   detector enable (0 / vdd) from the sequencer
*   vdd vss     supply, 1.2 V nominal (1.08 to 1.32 V)
* Budgets carried (architecture, Budgets): core 5.0 to 5.5 mA (N = 53 x 100 uA = 5.3 mA); mission-mode
* supply current <= 5.7 mA with iref; Riso >= 20 kOhm with M3's gate bypassed (review R6); test mode extra
* <= 0.3 mA. Measured by benches sp and noise (the core current) and power.
.subckt lna_bias iref vg vbmon vcas vbdet det_en vdd vss

* --- mirror ------------------------------------------------------------------------------------------------
Xrin iref vbmon vss rppd w=2u l=1.5u b=0     ; Rin ~ 220 ohm: joins the reference pin to the mirror node (22 mV drop)
Xm3  m3d vbmon vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
*                                            ; M3: 2 fingers of M1's 0.8 um finger (fom m3_fingers, m1_finger_w_m):
*                                            ; M1/M3 = 106/2 = 53, 100 uA -> 5.3 mA (fom mirror_n, id_a)
Xm4  vbmon vcas m3d vss sg13_lv_nmos w=3.2u l=0.13u ng=4
*                                            ; M4: replica of the cascode M2 (2 x M3, as M2 = 2 x M1), gate at vcas: M3's VDS = M1's
*                                            ; (~0.48 V); as a bare diode M3 sat at 0.75 V and DIBL left M1 at 4.36 mA
Xcbm vbmon vss cap_cmim w=36.5u l=36.5u      ; M3 gate bypass 2 pF: M3's noise and the iref pin's noise shorted below 1/(2pi*Riso*C) = 3 MHz
Xriso vbmon vg vss rppd w=0.5u l=48u b=0     ; Riso ~ 24.5 kOhm >= 20 kOhm (review R6): NF budget 0.05 dB for its noise at M1's gate

* --- cascode gate bias ---------------------------------------------------------------------------------------
Xrcas vdd vcas vss rppd w=0.5u l=20u b=0     ; Rcas ~ 10 kOhm: vcas = vdd (no DC load), with lna_core's 2 pF a 20 ns filter on vdd

* detector bias branch (vbdet)
Xmi1 denb det_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; inverter: denb = not det_en, no static current
Xmi2 denb det_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xmbs nbs denb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; switch: the branch draws nothing with det_en = 0;
*                                                           ; ~2 kOhm on, 3 % of Rbd
Xrbd nbs vbdet vss rhigh w=0.5u l=25u b=0                   ; Rbd ~74 kOhm from vdd: ~10 uA at typical, (vdd - vbdet)/Rbd,
*                                                           ; so that the detector's RL drop is a ratio of rhigh
*                                                           ; resistors times (vdd - vbdet) (see lna_det's header)
Xmpd vbdet denb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; pulls vbdet to vss with det_en = 0
* end of detector bias branch (vbdet)

.ends lna_bias
