* lna_mux
.subckt lna_mux a b sel_a sel_b out vdd vss

* At 1.08 V and -40 C the two halves of a gate barely overlap (Vtn + |Vtp| near 1.1 V), so each gate is
* sized for the level that it passes.

* gate a, vbmon
XMna out sel_a a vss sg13_lv_nmos w=4u l=0.13u ng=2   ; carries 0.5 V: 10 kOhm at ss_m40C_1v08
XMpa out sel_a_n a vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; carries 0.7 V and up: 1.7 kOhm
XMia_p sel_a_n sel_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMia_n sel_a_n sel_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* gate b, vdet
XMnb out sel_b b vss sg13_lv_nmos w=4u l=0.13u ng=2   ; 0.2 V overdrive at 0.3 V: 0.7 kOhm
XMpb out sel_b_n b vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, halves the charge injection
XMib_p sel_b_n sel_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMib_n sel_b_n sel_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends lna_mux
