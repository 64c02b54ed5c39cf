* lna_core: inductively degenerated cascode common-source LNA core (sg13_lv nMOS), sized by the gm*fT/ID
* figure of merit with velocity saturation (sizing/fom.py, `python -m sizing.fom`).
* ports (in order):
*   g      in   RF from Lg (ind_q10 outside the core); DC-blocked here by Cb
*   src    io   M1 source, to Ls (ind_q10 to vss, outside the core); 0 V DC
*   tank   io   output tank node: M2 drain, Rt and Ct to vdd here, Lt to vdd outside; vdd DC
*   rfout  out  AC-coupled RF out to the mixer (150 fF || 2 kOhm); the mixer sets its DC
*   vg     in   M1 gate: DC bias from lna_bias through Riso (~0.77 V at typical); RF from Cb
*   vcas   in   cascode gate bias from lna_bias (vdd through a resistor); decoupled here
*   vdd vss     supply, 1.2 V nominal (1.08 to 1.32 V)
* Budgets carried (architecture, Budgets): core 5.0 to 5.5 mA; Ls 0.75 to 0.9 nH; R_T ~ 1.35*Av*w0*Ls with
* loaded Q <= 3; gain 17 dB typical; NF <= 2.5 dB typical; S11 <= -12 dB typical; K >= 1.5 (0.1 to 10 GHz).
* Measured by benches sp (gain_db, s11_max_db, k_min) and noise (nf_max_db) on lna_afe.
.subckt lna_core g src tank rfout vg vcas vdd vss

* --- signal path -----------------------------------------------------------------------------------------
Xcb  g  vg    cap_cmim w=51.6u l=51.6u   ; Cb = 4.0 pF (fom cb_f): input DC block, its 16 ohm reactance taken from Lg (fom lg_h)
Xm1  x  vg src vss sg13_lv_nmos w=84.8u l=0.13u ng=106
*                                        ; M1: W = 84.8 um = ID*L/(IC*I0) at IC = 12.7, the FoM peak (fom m1_w_m, ic_fom_peak);
*                                        ; 106 fingers of 0.8 um = 53 x M3's 2 fingers (fom m1_fingers, mirror_n); L = 0.13 um (fom)
Xcex vg src   cap_cmim w=19.2u l=19.2u   ; Cex = 0.555 pF (fom c_ex_f): C_G + Cex = gm/wT,eff so that Re Zin = wT,eff*Ls = Rs - R_loss
Xm2  tank vcas x vss sg13_lv_nmos w=169.6u l=0.13u ng=212
*                                        ; M2 cascode: 2 x M1 (212 fingers of 0.8 um): VGS2 ~60 mV lower than at M1's size, so M1
*                                        ; keeps VDS = vcas - VGS2 = 0.34 V > VDSAT 0.28 V at ss_85C_1v08 (0.25 V and triode at 1 x)

* --- tank (review R4: Rt and Ct belong to the core) ----------------------------------------------------------
Xrt  tank vdd vss rppd w=4u l=2.45u b=0  ; Rt ~ 180 ohm: R_T = Rt || Lt loss (460 ohm) || load ~ 117 ohm (fom r_t_ohm, 1.35*Av*w0*Ls); 17.2 dB in sp
Xct  tank vdd cap_cmim w=27.1u l=27.1u   ; Ct = 1.10 pF: with M2's drain, the load through Cc and the detector, tunes Lt = 3 nH to 2.44 GHz
Xcc  tank rfout cap_cmim w=36.5u l=36.5u ; Cc = 2.0 pF >= 10 x 150 fF: the mixer load divider costs 0.6 dB

* --- decoupling ---------------------------------------------------------------------------------------------
Xcdv vdd vss cap_cmim w=51.6u l=51.6u    ; vdd decoupling 4 pF: the tank's AC ground on chip (K >= 1.5)
Xcdc vcas vss cap_cmim w=36.5u l=36.5u   ; cascode gate decoupling 2 pF: 33 ohm at 2.44 GHz, M2's gate an AC ground (K)

.ends lna_core
