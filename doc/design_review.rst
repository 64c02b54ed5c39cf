Design review
=============

Each finding of the design reviews, with its severity, its fix or the reason for none, and the test or
run that covers it. "Sign-off run" means ``signoff run signoff/prairie_lna.toml`` on this revision, with
lna_core, lna_bias and lna_det extracted from their layouts (fingers merged) and the inductors and the mux
as schematics, at the five locked corners. Commands run from the project's root.

Review of the plan (R1 to R11)
------------------------------

Three readers of the plan, each hunting one kind of failure across the design.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 20

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - result
   * - R1
     - The S-parameter file loses port 2's 2 kOhm reference: read as 50/50 ohm the gain is 16 dB low
     - high
     - sp writes Touchstone 2.0 with [Reference] 50 2000; rfpost refuses a file that states no reference or another one
     - tests/test_rfpost.py (test_version1_labelled_50_with_true_port2_2k_is_refused, test_version1_read_as_50_50_would_be_16_db_low); sp prints each port's z0
     - passed; z0_port1_ohm = 50 and z0_port2_ohm = 2000 at every corner
   * - R2
     - The ZERO reading is taken before dcout settles from BIAS
     - high
     - readings settle to 0.1 mV with the pad and the previous state counted; vdet through a follower; the datasheet's dwells
     - det and chain read ZERO right after BIAS with the datasheet's dwell; det prints dsettle_uv; mux prints settle_5p_us
     - sign-off run: detector fit error 0.033 to 0.233 dB at the five corners; settle_5p_us 0.05 to 0.06 us
   * - R3
     - The transmission gates have a dead band at ss_m40C_1v08
     - high
     - vdet at 0.1 to 0.3 V through the nMOS half with 0.2 V or more of overdrive; each gate sized for its level
     - mux bench, rows mux_ron_vbmon, mux_ron_vdet
     - sign-off run: Ron 9.98 kOhm worst at vbmon's levels (bound 20), 0.69 kOhm at vdet's (bound 2)
   * - R4
     - The tank's Rt and Ct belonged to no block
     - high
     - Rt (rppd) and Ct (cap_cmim) are in lna_core, drawn and extracted
     - signoff run signoff/lna_core.toml (drc, lvs)
     - SIGNOFF PASS: zero DRC errors, LVS match with Rt and Ct
   * - R5
     - The tank rule left out the losses
     - medium
     - R_T = 1.35*Av*w0*Ls (make fom), loaded Q under 3
     - sp gain at every corner, extracted
     - sign-off run: 16.27 (ss_85C_1v08) to 18.02 dB (ff_m40C_1v32), 17.57 dB at typical
   * - R6
     - The NF split left out the tank and undersized Riso
     - high
     - Ls 0.8 nH with 5.3 mA; Riso 24.5 kOhm with M3's gate bypassed by 2 pF
     - noise at every corner, extracted
     - sign-off run: NF 2.90 dB at ss_85C_1v08 (limit 4.0), 2.07 dB at typical; ``make noise-split`` (bench noise_split): at 2.44 GHz Lg's loss 0.71, M1 0.66, Rt 0.38, Lt's loss 0.14, Riso 0.031 dB of 2.05 dB at typical; M1 1.07 of 2.85 dB at ss_85C_1v08 (the datasheet's noise contributions)
   * - R7
     - The model's agreement row could not fail
     - high
     - the model bench fits the model on lna_core with its three ind_q10 alone into lumped loads (the detector's capacitance measured on lna_det alone) and on lna_det alone, then holds the model's tone gain against the whole lna_afe by the gain row's definition; the circuit fault rt_width_length_swapped moves the gain of both
     - model bench, row model_gain at every corner; the faults check
     - sign-off run: 0.002 to 0.099 dB (limit 1); rt_width_length_swapped caught by row gain (22.0 dB at typical)
   * - R8
     - The detector's window could not hold the gain window
     - high
     - a window from 1 mV or more at the weakest corner to the law's top at the strongest
     - det at every corner; lna_det alone at the crossings
     - sign-off run: fit error 0.033 dB at ss_85C_1v08, 0.141 dB at ff_m40C_1v32 (limit 1.5)
   * - R9
     - The locked corners paired resistors the easy way
     - medium
     - low R with ss_85C_1v08, high R with ff_m40C_1v32 and ss_m40C_1v08 (locked)
     - every row at the five locked corners
     - sign-off run: every built row met at every corner except mux_ioff (F2)
   * - R10
     - The gain screen depends on the die's corner
     - medium
     - the datasheet's screen limits guard-banded by the worst error of the gain predicted from the reading
     - ``make screen``: 9 corners at 27 °C and 1.2 V (tt, ss, ff, sf, fs and the resistor and capacitor corners), 20 mismatch samples each, extracted
     - limits 17.25 to 40.93 mV; worst error 1.12 dB over all runs, 0.49 dB over the process corners alone; 4 of 20 samples lost at the high-resistance corner (Design failures)
   * - R11
     - The chain bench cannot run in time with the sequencer as transistors
     - medium
     - the sequencer through d_cosim; the carrier only where a figure is taken
     - make times in the CI log
     - chain with the synthesised sequencer in Icarus: 98 to 110 s a corner, det 135 to 154 s, p1db 83 s (sign-off run, corners side by side)

Second review of the plan (cases 1 to 4)
----------------------------------------

Concrete cases worked through the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 20

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - result
   * - 1
     - No figure judges the BIAS reading or the chain's test readings; a dead state or swapped selects pass every row
     - high
     - chain prints its gain only when dcout is undriven in mission mode, BIAS reads vbmon within 5 mV and the zeroed reading follows the law within 0.25 to 4 times
     - rows chain_idle_dcout, chain_bias_read, chain_law
     - sign-off run: idle 1.27 to 20.1 mV, BIAS error 0.038 to 0.055 mV, law ratio 0.52 to 1.61
   * - 2
     - The datasheet's dwell holds for the 5 pF pad, not for a tester on the pin
     - medium
     - a tester of up to 100 pF is stated; the BIAS to ZERO settling into 100 pF is measured from the mux closing
     - row tester_settle (2 us)
     - sign-off run: 0.99 to 1.29 us
   * - 3
     - The gain screen's guard band leaves out input mismatch
     - medium
     - screen limits from the spread of the reading against the gain row over corners and mismatch; each screen run takes the gain row's figure and the zeroed reading from one draw, through the 50 ohm source
     - ``make screen`` (doc/screen.md)
     - S11 -17.5 to -19.9 dB at typical under mismatch; its share is inside the 1.12 dB worst error that the limits take as guard band
   * - 4
     - Test mode stays on if the clock stops when test_en falls
     - high
     - det_en, sel_bias and sel_det gated combinationally by test_en, rst_n asynchronous, a stopped-clock exit in the bench
     - seq bench (stopped-clock exits from BIAS, ZERO and SIGNAL, clockless power-up), row sequencer; the reset test, row sequencer_reset
     - 0 failures, 0 unknown outputs (RTL and synthesised netlist)

Review of the first cut (F1 to F6)
----------------------------------

The schematic first cut, read and run at the five corners and at crossings.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 20

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - result
   * - F1
     - The BIAS reading with a tester: gate A closing onto a pad at 0 V drags the mirror gate
     - medium
     - measured rather than mended: 3.1 us at worst is short for a production tester, so the datasheet states a 4 us BIAS dwell with a tester
     - bench bias_read (100 pF from 0 V, entering BIAS), row tester_bias_settle (4 us)
     - sign-off run: 2.26 (ff_m40C_1v32) to 3.08 us (ss_85C_1v08); 3.05 us worst at the crossings
   * - F2
     - The test mux leaks 20.6 nA at ff_85C_1v08 against its 1 nA budget
     - low
     - none: four attempts (long channels, stacks, an hv gate B with a smaller gate A, hv gates behind a follower on vbmon) failed the Ron rows, the budget or the BIAS reading (495 to 678 mV below vbmon against 5 mV); a gate that passes vbmon itself needs about 7 um of lv device at the pin
     - mux at every corner and crossing; the attempts in Design failures
     - unmet, out of reach: 20.6 nA best, prairie_lna:spec:mux_ioff in signoff/pending
   * - F3
     - A row printed in mV can be read as unmeasured
     - medium
     - as_printed for idle_dcout_mv and bias_err_mv (chain, bias_read), fit_err_db (det, lna_det) and ioff_na (mux)
     - the sign-off run, chain at every corner
     - chain_idle_dcout judged at every corner: 1.35 mV at typical, 1.27 mV at ff_m40C_1v32
   * - F4
     - The files do not read as the specification's Style asks
     - low
     - block files, benches and Python modules rewritten: short labels, one-line reasons beside devices, no headers, no pointers to the reviews; ports in the README's pin table
     - reading design/, benches/, rfpost/, sizing/
     - done for those folders
   * - F5
     - The review table is not where the specification puts it
     - low
     - one documentation folder, doc/, with this table, the failure notes, the crossings, fom.png and the layout pictures
     - the files
     - done
   * - F6
     - A legal ideal network is refused: S12 = 0 gives an unbounded K, a perfect match S11 = -inf dB
     - medium
     - a unilateral two-port is judged stable exactly when the magnitudes of S11 and S22 are under 1 and printed as K = 1e6 (or -1e6 when unstable); magnitudes of zero print as -300 dB
     - tests/test_rfpost.py (test_unilateral_*, test_k_of_a_bilateral_network_is_unchanged_by_the_unilateral_case, test_zero_gain_prints_the_floor_and_fails_a_gain_row)
     - passed

Review of the layout, model and logic stages (G1 to G5)
-------------------------------------------------------

The plan for the drawn blocks, the model and the sequencer, read with three short runs.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 20

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - result
   * - G1
     - Extraction makes the transients too slow for CI
     - high
     - the sign-off simulates the extracted netlists with alike fingers merged by m (layout/merge_fingers.py, tests/test_merge_fingers.py); a merge by summed widths was tried first and lost 33 fF of M1's gate
     - det on the per-finger and on the merged core; make times in the CI log
     - det 15 min 48 s a corner per finger, 1 min 29 s merged; the merged and per-finger netlists give the same sp figures
   * - G2
     - Circuit faults in drawn blocks go blind
     - high
     - the first circuit fault is aimed at lna_afe's Ls, which stays schematic (ls_decade); the second, Rt's width and length swapped in the drawn lna_core, has a build that redraws, extracts and merges the core; the layout fault in lna_core has a build that redraws the GDS
     - the faults check of signoff/prairie_lna.toml and signoff/lna_core.toml
     - ls_decade caught by row s11, rt_width_length_swapped by row gain and layout_ct_vdd_via_missing by lvs, in the faults checks of the sign-off run
   * - G3
     - After a stopped-clock exit the sequencer re-enters in the wrong state
     - high
     - test_en and rst_n clear the state and the synchronisers asynchronously, with a synchronised release
     - the seq bench and the logic fault seq_test_en_clear_dropped (test_en no longer clears the state and the synchronisers)
     - 0 failures on lna_seq; the fault caught by row sequencer (14 failures) in the faults check
   * - G4
     - Estimated wire loads vanish from the schematic rows and between the blocks
     - medium
     - lna_afe carries estimated loads on the nets between the blocks; sp_schematic puts each drawn block's estimates (design/wires) back before its .ends
     - the netlists that sp_schematic and the sign-off simulate
     - k_schematic 31.5 to 43.2 with the estimates; the drawn blocks' extracted wiring is 333 fF (lna_core), 32 fF (lna_bias), 35 fF (lna_det)
   * - G5
     - The slack rows' derate is nowhere stated
     - medium
     - set_timing_derate for 5 % in the sequencer's SDC
     - the flow bench times 6_final.odb with its SPEF at the slow and fast Liberty under the flow's final SDC, and fails unless that SDC holds the derates
     - setup slack 39.5 ns, hold slack 0.119 ns, 0 routing violations

Review of the signed-off design and of the plan beyond the specification (H1 to H8, J1 to J5)
--------------------------------------------------------------------------------------------

The landed design read and run again (H), and the plan for the modes, the pad and the macro read by hand
calculation (J). H3 to H5, H7, H8 and J1 to J4 give the sign-off run of the revision that added the pad
and redrew lna_core and lna_bias. H1, H2, H6 and J5 give the runs of the revision that redrew lna_det
and reran the gain screen, whose Md switch also lowered the power-down current at ff_85C_1v08 from 0.211
to 0.127 uA (J3). The macro's own findings come with its assembly.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 20

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - result
   * - H1
     - The model's IIP3 reads 1.5 to 3.5 dB above a two-tone run on the transistors
     - high
     - a two-tone deck on the whole lna_afe (benches/twotone.sp, rfpost/twotone.py with its tests), run inside the model bench; the model's a3 from two tones on the core alone, its pin at half the EMF times |1 + S11| at the corner
     - rows iip3_transistors and model_iip3 at every corner (model bench, which runs the twotone deck; signoff sim on the revision with the redrawn lna_det)
     - transistors 0.55 to 5.31 dBm (IM3 slope 3.00 to 3.07 dB/dB); model within 0.060 to 0.151 dB of them (it read 0.9 to 2.2 dB high before)
   * - H2
     - Md and Mbd in lna_det are not unit-matched
     - medium
     - Md and Mbd drawn as 10 um by 0.3 um unit fingers, Md 8 and Mbd 16, in one row mirrored about its centre with a dummy at each end; layout/lna_det.py refuses sizes that are not whole units
     - signoff run signoff/lna_det.toml (DRC, LVS, the detector's row); row detector at every corner; make screen
     - SIGNOFF PASS; detector fit error 0.028 to 0.045 dB (limit 1.5); screen worst error 0.473 dB at high gain and 0.412 dB in bypass over nine corners
   * - H3
     - The schematic rows describe a circuit that is not drawn
     - high
     - M1 and M2 drawn as one row sharing the x diffusion; design/wires/*.spice generated from the extractions by design/wires/from_extraction.py (make wires), coupling terms included
     - tests/test_wires_from_extraction.py; sp_schematic against sp at typical in the sign-off run
     - x's wiring 30.9 fF (112.6 before); sp_schematic 17.77 dB and -14.05 dB S11 against sp's 17.77 dB and -14.14 dB; k_schematic 8.8 to 12.6
   * - H4
     - M1's gate feed has about 8 ohm that a capacitance-only extraction cannot see
     - medium
     - M1's gate bars fed from both ends through 2 x 2 TopVia1 stacks, a Metal3 strap along them and a TopMetal1 strap from Cex's top plate
     - one extraction of lna_core with resistance, outside CI
     - 1.18 ohm from Cex's top plate and 1.38 ohm from Cb's bottom plate to the lumped gates (5.64 and 5.84 ohm in the first drawing); NF 2.20 dB at typical with the pad
   * - H5
     - No guard ring around M1 and M2, Cb over untied substrate
     - medium
     - contacted ptap rings around the transistor row, Cb, Cex and Cblk with its resistors, tied to Cdv's bottom plate in Metal4
     - signoff run signoff/lna_core.toml (DRC, LVS, core_gain)
     - SIGNOFF PASS; LU.b 2.48 um; core_gain 17.82, 16.36 and 18.56 dB
   * - H6
     - Merging fingers by m overstates mismatch, and the merge's docstring claims otherwise
     - low
     - the merge's docstring and the screen's record state the mechanism (m copies share one draw of w and l) and the measured difference
     - sp at tt_27C_1v20 with 60 fixed-seed samples on the merged and on the per-finger extraction (a copy of the configuration pointing at build/extracted/, outside CI)
     - gain sigma 0.087 dB merged and 0.091 dB per finger, equal within the samples' spread on the redrawn blocks; nominal gain, S11 and K agree to five digits
   * - H7
     - The README's reason for the lower extracted K is wrong
     - low
     - the cause found and stated: 0.5 fF between rfout's run and M1's gate net vg in the first drawing; the redraw keeps them 0.16 fF apart
     - sp at typical on the first drawing's merged netlist with single couplings removed (outside CI)
     - removing rfout-vg alone raised K's minimum from 10.5 (at 0.1 GHz) to 66.8; on the redrawn core K's minimum is 9.6 at 1.76 GHz, 7.9 to 12.1 over the corners
   * - H8
     - Benches carry copies of neighbouring blocks
     - medium
     - model_core.sp, model_det.sp, model_det_load.sp and lna_det.sp instantiate lna_bias; lna_bias.sp instantiates the drawn lna_core (both drawn cells in signoff/lna_bias.toml); lna_core.sp includes lna_bias's schematic, since signoff judges a drawn block's row only with every listed cell drawn
     - the benches' netlists; the model and block rows in the sign-off runs
     - model_gain 0.005 to 0.033 dB; mirror_current 5.41 to 5.45 mA into the drawn lna_core
   * - J1
     - The mirror stops in bypass if M4 shares M2's switched gate
     - high
     - M4 on a gate node of its own (vcr, fed through Rcr); only M2's gate is switched
     - row bypass_mirror (lna_bias bench in the sign-off), and the planted fault m4_gate_on_vcas (schematic and drawing, rebuilt, extracted and merged)
     - vbmon moves 0.20 to 0.59 mV into bypass; the fault moves it 1044 to 1532 mV at the five corners and is caught by bypass_mirror; bypass_step 0.036 to 0.095 us
   * - J2
     - An L-match through Lg cannot meet bypass S11 into the tank
     - high
     - 100 ohm of rppd in series, switches S1 and S2 either side of a 1.5 pF Cblk, the block floating on 50 kOhm rhigh; Lg retuned to 6.0 nH for the pad and the drawn core
     - rows bypass_s11, bypass_gain, bypass_nf at every corner; Rt +-10 % at typical on the schematic
     - bypass S11 -11.1 to -20.9 dB, gain -2.07 to -1.03 dB, NF 8.55 to 11.13 dB; at Rt +-10 % S11 -15.3 and -16.3 dB
   * - J3
     - The power-down current fails as benched (the 1 MOhm and an iref left on)
     - high
     - a series pMOS between the iref pin and Rin, opened in power-down; the bench's reference left on is a kit pMOS source from vdd
     - rows pd_current and pd_current_iref_on at every corner
     - 0.005 to 0.211 uA and 0.005 to 0.213 uA (limit 1)
   * - J4
     - A large input in bypass pushes the switches out of their states
     - medium
     - Rser between g and S1; the switch gates fed through 20 kOhm, so they follow the channel at RF
     - row bypass_p1db at typical
     - 10.4 dBm (limit -5, aim 0)
   * - J5
     - The weak-inversion detector cannot stay well below n*UT over the corners
     - medium
     - Md in weak inversion behind a 0.145 capacitive divider (Cd 65 fF over Cg 0.29 pF), a near 0.9 at ff_m40C_1v32 and -25 dBm; Mbd biased by (vdd - vbdet)/Rbd so that the law is a ratio of rhigh resistors
     - row detector at every corner (the det bench at ss_85C_1v08 and ff_m40C_1v32 among them); make screen over nine corners
     - fit error 0.042 dB at ss_85C_1v08 and 0.032 dB at ff_m40C_1v32, where the zeroed reading steps 3.14, 3.12 and 3.07 times for each 5 dB (a square law gives 3.16); screen worst error 0.473 dB (was 1.12)

Review of the modes, the model and the screen, and of the plan to the macro (K1 to K12, L1 to L5)
-------------------------------------------------------------------------------------------------

The modes read and run again with tone transients at every mode (K), and the plan to the macro read by
hand calculation and one run at typical (L). Results are from the sign-off run of the revision that added
the ratings and redrew lna_core and lna_bias for assembly, on the extracted blocks at the five corners.
K9, K10 and L3 to L5 belong to the mux's fifth attempt and the macro's assembly and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 20

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - result
   * - K1
     - Bypass overstresses M1 and M2 well below its quoted P1dB
     - high
     - vg stays biased in bypass; M2's gate near 0.2 V in bypass (Mch and Rch pull vcas up against Rcas); Cg1 from S1's gate to vss; the bypass rated at 0 dBm in the datasheet
     - row stress_bypass and stress_bypass_junction at every corner (bench stress)
     - largest gate pair 1.265 to 1.486 V (S1's gate to a at ff_m40C_1v32), largest forward bias 0.325 to 0.340 V (S1's a)
   * - K2
     - In high gain a blocker forward-biases S2's source into its n-well
     - high
     - S2's well on a node of its own, nw, held at vdd by Rnw (50 kOhm) and tied to the tank by Cnw (0.35 pF); Ct retuned from 0.93 to 0.89 pF
     - rows stress_hg and stress_hg_junction at every corner
     - largest gate pair 1.101 to 1.362 V, largest forward bias 0.244 to 0.351 V (c's p+ over the well at ff_m40C_1v32)
   * - K3
     - In power-down a strong signal overstresses M1's gate and injects into the substrate
     - high
     - Msh, 64 um of sg13_lv nMOS from vg to vss with its gate on enb; a power-down rating at +10 dBm
     - rows stress_pd and stress_pd_junction at every corner; planted fault msh_gate_on_en (the shunt's gate on en, schematic and drawing)
     - largest gate pair 1.203 to 1.411 V, largest forward bias 0.222 to 0.285 V; with the fault stress_pd reads 2.60 to 3.08 V and 0.86 to 0.99 V, and the faults check holds it by bypass_s11 (−2.4 dB at ss_85C_1v08), a shorter bench
   * - K4
     - The datasheet said rfin is DC-blocked inside
     - medium
     - the pin tables and the ratings state that rfin takes a grounded or AC-coupled antenna side and no DC
     - the datasheet's pins and Absolute maximum ratings
     - stated
   * - K5
     - All of M2's current climbed to TopMetal1 through four TopVia1 at 97 % of the kit's limit
     - high
     - the tank riser's foot 2.2 by 6 um with 12 TopVia1 and 48 cuts each of Via4 and Via3; 6 um buses; the via-array helper rounds up, so each 2 × 2 stack holds four cuts; the layout scripts print every DC path's cuts or width, current and limit (the kit's technology LEF) and assert at most half the limit
     - ``make layouts`` (lna_core.py and lna_bias.py print dc_* lines)
     - tank TopVia1 12 cuts for 5.5 mA against 16.8 mA; the heaviest line is Metal3 and Metal2 at 6 um, 5.5 mA against 12 mA; the vg feed, g and Cdv stacks now hold four TopVia1 each (1, 2, 1 and 1 before)
   * - K6
     - M1's source run added inductance that no row saw
     - medium
     - the source bus tapped down to the src pin under the middle of the row; ``layout/run_inductance.py`` (Grover's straight bar) sums each run's boxes, and lna_afe carries the g, src and tank runs in series with the inductors, whose outside parts are retuned to keep 0.8 and 3 nH
     - tests/test_run_inductance.py; rows gain, nf, s11 with the runs in place
     - runs 0.004 nH (g), 0.038 nH (src, 0.124 nH for the old drawing by the same function) and 0.144 nH (tank); Ls outside 0.762 nH, Lt outside 2.856 nH
   * - K7
     - Abutted, lna_core and lna_bias connected none of their shared nets
     - high
     - the edge's nets, layers and heights in layout/floorplan.py (EDGE_PINS), drawn by both scripts
     - tests/test_abutment.py places the two GDS as the floorplan says; the macro's LVS comes with its assembly
     - every shared net (vg, vcas, byp, byp_n, vdd, vss) touches across the edge and no other net does
   * - K8
     - M3 and M4 matched M1's fingers but not their surroundings, and the mirror row had 0.9 % headroom
     - medium
     - M3 and M4 drawn as one period of the core's row (M4 with M2's 1.6 um fingers) between ten dummies a side, M3's gates 5.44 um from its active's edges; a 0.15/3 um bleed on vbmon takes 2.5 uA of the reference
     - row mirror_current in signoff/lna_bias.toml; the lna_bias bench at five corners in the sign-off run
     - 5.243 to 5.247 mA at its three corners, 5.18 to 5.25 mA at the five (row 5.0 to 5.5)
   * - K9
     - The sequencer would share the tank's supply with clock harmonics in the band
     - high
     - the clock gated at its root by test_en and en in the kit's clock-gate cell
     - comes with the mux's fifth attempt
     - not built yet
   * - K10
     - No fill, so the foundry's fill would load RF nets unseen
     - medium
     - fill on lna_top outside nofill halos, extracted with the RF rows
     - comes with the macro's assembly
     - not built yet
   * - K11
     - The P1dB benches referred compression to the pin's voltage
     - low
     - p1db and p1db_bypass write the source's available amplitude, sqrt(2·50·P), and rfpost.p1db refers the gain to it
     - rows p1db and bypass_p1db; tests/test_rfpost_commands.py (a file with the old column is refused)
     - −7.25 dBm in high gain, +9.21 dBm in bypass at typical
   * - K12
     - The documents overstate the screen limits and the safe operating area, and omit the supply and ground assumed
     - medium
     - conditions stated in the datasheet and README
     - none; documents only
     - the screen law stays unrefitted
   * - L1
     - stress_bypass with all six pairs judged cannot be met with the tank's DC at vdd
     - high
     - the rows judge the gate pairs of every lv device and the junctions; VDS and VDB are printed and stated in the datasheet; vg stays biased; M2's gate 0.15 to 0.27 V in bypass
     - stress_bypass at ff_m40C_1v32; bypass_power at typical
     - M2's gate to drain 1.417 V at ff_m40C_1v32; largest VDS 1.67 V and VDB 1.60 V in bypass, 2.04 V VDB (the tank's junction) in high gain, both stated; bypass power 0.142 mW
   * - L2
     - A 0.3 V forward-bias limit fails where no current flows, and an extracted body is the substrate
     - medium
     - 0.4 V of forward bias read from node voltages; Cnw ties the well to the tank; S1's diffusions stay within the limit, so no isolbox
     - the three junction rows
     - 0.351 V at most (c over the well in high gain at ff_m40C_1v32); S1's a 0.340 V in bypass. The extraction carries no well-to-substrate junction (4.8 fF of wiring on nw); on the schematic with 60 fF assumed for it, ff_m40C_1v32 reads 0.294 V in high gain (S1's b; c over the well 0.278 V)
   * - L3
     - A charge pump on hv devices breaks the hv area at its own boosted node
     - high
     - comes with the mux's fifth attempt
     - the mux's rows
     - not built yet
   * - L4
     - Fill as planned places nothing, and a macro cannot meet the kit's density alone
     - medium
     - comes with the macro's assembly
     - the RF rows on the filled lna_top
     - not built yet
   * - L5
     - A separate digital supply leaves the selects undriven
     - high
     - one supply; comes with the mux's fifth attempt and the macro
     - the sequencer bench's count of clock edges; the chain
     - not built yet
