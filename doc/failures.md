# Design failures

Each failure met while building prairie-lna: what failed, its cause, its fix. Figures name the run that
showed them (`signoff sim signoff/prairie_lna.toml BENCH --corner CORNER` unless another command is named).

## lna_bias: core current 4.36 mA instead of 5.3 mA
- **What:** with M3 a plain diode (1/53 of M1), M1 carried 4.36 mA at typical (operating point of the sp
  deck), below the 5.0 to 5.5 mA budget.
- **Cause:** the diode sat at VDS = VGS = 0.75 V while M1 sits at about 0.45 V under the cascode; at
  L = 0.13 um the drain-induced barrier lowering makes the two currents differ by that much.
- **Fix:** M4, a replica of the cascode M2 with its gate on vcas, in series with M3, so that M3 sees M1's
  VDS; the ratio set to 53 (M3's two fingers lose about 3 % at their edges). M1 now carries 5.14 mA.

## lna_core: M1 at the edge of saturation at 1.08 V
- **What:** with the cascode M2 the same size as M1, M1's VDS was 0.25 V against VDSAT 0.29 V at
  ss_85C_1v08 (gain 15.3 dB, NF 3.39 dB) and 0.22 V against 0.27 V at ss_m40C_1v08.
- **Cause:** two gate-source voltages at IC of about 13 stacked under a 1.08 V supply.
- **Fix:** M2 twice M1's width, which lowers its VGS by about 60 mV: M1's VDS is 0.34 V at ss_85C_1v08,
  gain 15.8 dB and NF 3.03 dB there.

## lna_bias: detector bias branch 15.4 uA instead of 10 uA
- **What:** the mirror copy of M3 at the narrowest width gave 15.4 uA for the detector's bias diode.
- **Cause:** the narrow-width effect of a 0.16 um device against M3's 0.8 um fingers.
- **Fix:** a 3:2 pMOS mirror after it (10.8 uA). The branch was later redesigned with the detector (see
  "lna_det: vdet out of its window at the slow cold corner").

## rfpost: scikit-rf accepts garbled Touchstone files
- **What:** scikit-rf 2.3.0 read a wrong [Number of Frequencies], NaN data and a missing option line
  (frequencies then taken as GHz) without an error, and a one-value `[Reference] 50` gave port 2 a
  reference of 1e9 ohm taken from the first frequency.
- **Cause:** scikit-rf checks little of a file's structure.
- **Fix:** rfpost reads the option line and the keywords itself, then checks what scikit-rf read: the
  count of frequencies, finite values, rising frequencies, and that the reference impedances are the
  stated ones (tests `test_touchstone_refuses_*` in tests/test_rfpost.py).

## rfpost tests: two test cases that could not show what they claimed
- **What:** the first K-minimum case raised S12 at 0.1 GHz, but its network's K was least at 10 GHz
  anyway; the first compression case took its expected 1 dB point from the true small-signal gain and
  swept to 0 dBm, where the cubic's output turned negative.
- **Cause:** test data not designed for the check.
- **Fix:** a network with S12 chosen at each frequency so that K is least exactly where intended (and a
  lower K outside the band that must be ignored); the compression case computes its answer from the gain at
  the lowest power, as the definition does, and stops at -10 dBm.

## chain: tone gain 0.28 dB low, taken before the gate bias settled
- **What:** the first chain run measured 16.90 dB at typical against 17.18 dB from sp.
- **Cause:** the mission-mode tone came 200 ns after the supply ramp; M1's gate settles through Riso
  (24.5 kOhm) with Cb (4 pF), a time constant of about 110 ns, so M1's current was still low.
- **Fix:** the tone starts 700 ns after the ramp (about 6 time constants): 17.07 dB.

## lna_mux: gate A's on-resistance too high at the bottom of vbmon's window
- **What:** at ss_m40C_1v08 and a = 0.5 V, Ron was 26 kOhm against the 20 kOhm budget; widening the pMOS
  from 8 to 16 um only brought it to 24 kOhm (mux bench).
- **Cause:** at 0.5 V the pMOS is still below its threshold there, so the nMOS half carries the signal.
- **Fix:** nMOS of gate A widened from 2 to 4 um, pMOS kept at 8 um: 10 kOhm worst at ss_m40C_1v08.

## lna_det: vdet out of its window at the slow cold corner
- **What:** with a fixed 10 uA bias mirrored from iref, vdet was 5 mV at ss_m40C_1v08 against 0.24 V at
  typical (the 0.1 to 0.3 V window lets the mux's nMOS half pass it).
- **Cause:** the drop on the rhigh load follows rhigh (2.2x between corners with its temperature
  coefficient) and vdd moves by 0.12 V.
- **Fix:** the detector's bias comes from vdd through an rhigh into a diode (lna_bias), so the drop on
  the load is a ratio of rhigh resistors times (vdd - vbdet); the square-law device, the follower and the
  bias diode share L = 0.3 um so that their gate voltages track. vdet is 0.17 to 0.25 V over the corners.

## lna_det: too little reading at the weak corner, compression at the strong one
- **What:** on the detector alone, the zeroed reading at ss_85C_1v08 (14 dB of gain, -40 dBm) was
  0.67 mV against the 1 mV budget, and at ff_m40C_1v32 the follower's output clipped near 0 V at -25 dBm
  (fit error 0.86 dB).
- **Cause:** the law spreads about 5 dB over the corners, mostly with temperature; the follower's sink was
  in triode, for a follower gain of 0.75 and too little headroom.
- **Fix:** a wider follower in weak inversion (36 um) raises vdet's zero level to about 0.25 V and its gain
  to about 0.85; Cd from 37 to 54 fF. In the whole chain the -40 dBm reading is 1.05 mV at ss_85C_1v08.

## det bench: too slow and 3.5 % low
- **What:** a first det bench with 1.2 us SIGNAL dwells took 5 min 21 s at one corner, and with a mean
  step of 12.4 ps the -40 dBm reading was 3.5 % below that of a run with every step at 10 ps.
- **Cause:** 4.8 us of carrier, and the default truncation-error control too loose for the carrier.
- **Fix:** SIGNAL dwells of 0.4 us (each reading moves by under 3 uV over its last 0.1 us: the deck's
  `dsettle_uv`), and trtol = 3.5, which matches the 10 ps run within 0.4 % in 2.5 minutes.

## chain: mission-mode dcout check tripped at ss_m40C_1v08
- **What:** the chain's first check that dcout is undriven in mission mode (below 10 mV) failed at
  ss_m40C_1v08 with 20 mV, so no gain was printed there.
- **Cause:** during the supply ramp the pass gates conduct before the select inverters have enough supply
  (their threshold is highest there); the pad keeps the 20 mV left between 100 and 150 ns, and the
  tester's 10 MOhm drains it slowly. Nothing drives dcout afterwards.
- **Fix:** the check's bound is 50 mV, which still tells an undriven pad from one pulled to vdet (at least
  0.16 V at every corner) or vbmon (0.7 V and above). The residue itself stays noted for the datasheet.

## p1db: no 1 dB point inside the planned sweep
- **What:** the first p1db bench swept -30 to -10 dBm (the architecture's bench table) and the gain had
  fallen only 0.23 dB at -10 dBm at typical, so rfpost.p1db had no crossing to report.
- **Cause:** the cascode's tank swings about 1 V before it compresses; the 1 dB point lies near -6 dBm.
- **Fix:** the sweep runs to 0 dBm (-30, -20, -14, -10, -7, -4, -2, 0 dBm): -5.6 dBm at typical.

## lna_mux: off leakage 20.6 nA at the fast hot corner (out of reach after four attempts)
- **What:** with both selects low, dcout leaked 20.6 nA at ff_85C_1v08 against the 1 nA budget of the
  architecture (mux bench; 0.33 nA worst at the other four corners). At the crossings it leaked 8.0 nA at
  sf_85C_1v08, 6.4 nA at fs_85C_1v08 and 3.5 nA at tt_85C_1v20 (`make crossings`).
- **Cause:** subthreshold conduction of the off pass devices. At ff_85C_1v08 an lv nMOS with Vgs = 0 and
  1.08 V across it passes 3.2 nA per um of width, an lv pMOS 2.7 nA per um. With dcout held at 0 V the
  nMOS halves leak, with dcout at vdd the pMOS halves. Gate A passes vbmon (0.68 to 0.86 V over the
  corners, 0.5 to 0.9 V in the bench) with Vgs of only 0.2 to 0.6 V on either half, so at least about 7 um
  of lv device must meet it at the pin to hold Ron under 20 kOhm at ss_m40C_1v08.
- **First attempt:** every pass device at L = 0.5 um with W/L kept. 451 nA: the kit's lv devices have a
  lower threshold at long channels (reverse short-channel effect), and the widths grew 3.8 times.
- **Second attempt:** each pass device as a series pair of twice the width. 13.6 nA: the middle node of
  the pMOS pair sits at 1.045 V, so the outer device still sees most of the supply and the stack gains
  only a factor of 1.5.
- **Third attempt:** gate B as an sg13_hv_nmos (w 125 um, l 0.45 um, 10 fingers) and gate A shrunk to a
  3 um nMOS and a 2 um pMOS. 5.46 nA, but Ron at vbmon's levels rose to 35.8 kOhm at ss_m40C_1v08. The
  hv gate B with the original gate A gave 16.8 nA with both Ron rows met (vdet 1.48 kOhm, vbmon 9.98 kOhm).
  An hv pMOS cannot serve gate A: 2.2 MOhm for 10 um passing 0.72 V at ss_m40C_1v08.
- **Fourth attempt:** both gates as sg13_hv_nmos driven at vdd (A 40/0.7 um, B 160/0.5 um with a
  half-size dummy against its channel charge), and vbmon read through an lv source follower (2/0.13 um
  into a 5 kOhm rppd sink switched by sel_a) that brings it into vdet's window. 0.51 nA at ff_85C_1v08,
  every mux row met (Ron 2.2 to 3.0 kOhm at vbmon's levels, 0.04 to 1.59 kOhm at vdet's). But the BIAS
  reading then sits 495 to 678 mV below vbmon over the corners (523 to 647 mV at 27 °C and 1.2 V over the
  process corners, 5.1 mV sigma from mismatch at typical), against the 5 mV of row chain_bias_read, and
  the chain bench prints no gain without a valid BIAS reading. No fixed shift, table by corner or
  replica through the existing pins and states reads vbmon within 5 mV. The dummy also raised the
  undriven dcout at power-up to 17 to 31 mV (limit 50). Run on the schematic in a scratch copy, mux
  bench at the five corners and the chain bench.
- **State:** out of reach with a gate that passes vbmon itself after four attempts. The figure stays
  20.6 nA (the original mux is kept, since the fourth attempt trades this row for chain_bias_read),
  listed in signoff/pending. Not yet tried: a bootstrapped hv gate A that passes vbmon with no shift.

## BIAS reading with a tester: 3.1 us, not the 10 us first estimated
- **What:** entering BIAS with a 100 pF tester holding dcout at 0 V, the reading reaches 0.1 mV of its
  final value 2.3 us (ff_m40C_1v32) to 3.1 us (ss_85C_1v08) after the mux closes (bias_read bench), longer
  than the 2 us dwell stated for the other readings.
- **Cause:** the tester's 100 pF must be charged to about 0.8 V from the mirror node through gate A
  before the reading settles.
- **Fix:** none in the circuit, since 3.1 us is short for a production tester: the datasheet states a
  4 us BIAS dwell with a tester, held by row tester_bias_settle. An estimate made before the bench existed
  had put it near 10 us.

## lna_core: the drawn core pulled the tank and the match down by 3 %
- **What:** on the first extracted lna_afe the gain peaked at 2.38 GHz and S11 at 2.41 GHz at typical
  (2.30 and 2.33 GHz at ss_85C_1v08), where the schematic had them at 2.44 and 2.48 GHz, and the gain at
  2.44 GHz was 15.73 dB at ss_85C_1v08 (`signoff sim signoff/prairie_lna.toml sp --corner ...`).
- **Cause:** wiring capacitance of the drawn core, largest between tank and x (60 fF), vg and vss
  (42 fF), src and x (26 fF) and tank and vss (22 fF).
- **Fix:** retuned on the schematic: Ct from 27.1 to 24.9 um a side (1.10 to 0.93 pF) and Cex from 19.2
  to 17.8 um (0.555 to 0.48 pF). The gain now peaks at 2.44 GHz and S11 at 2.45 GHz at typical, and the
  gain at ss_85C_1v08 is 16.27 dB.

## Finger merge: summed widths lost 33 fF of M1's gate
- **What:** the first merged netlist, one device per transistor with the summed w, ng and junctions, gave
  16.27 dB at ss_85C_1v08 where Magic's netlist of one device per finger gave 15.73 dB. An AC test of M1
  alone at 2.44 GHz read 70.7 fF of gate capacitance merged against 104 fF per finger.
- **Cause:** with the junctions given, the kit's model divides the outer fringe capacitance per width by
  ng and drops part of the overlap (pre_layout = 0), so one device of 106 fingers is not the sum of 106
  devices of one.
- **Fix:** fingers that are exactly alike become one device with m set to their count, which the model
  scales exactly, mismatch included. The merged and per-finger netlists now give the same gain, S11 and
  K to the printed digit (17.401 dB, -16.909 dB, 10.574 at typical before the retune).

## Extracted netlist one device per finger: det 10 times slower
- **What:** the det bench on an lna_afe with the per-finger extracted core (318 devices for M1 and M2)
  took 15 min 48 s at typical, against 1 min 29 s with the core's fingers merged (both `signoff sim ...
  det --corner tt_27C_1v20`, one core each while other runs shared the machine). In the sign-off, with
  the fingers merged by m and five corners side by side, det takes 107 to 122 s a corner.
- **Cause:** every finger is a PSP instance, and the tone needs 10 ps steps for 1.6 us.
- **Fix:** the sign-off simulates the merged netlists (`extracted` keys, made by `make layouts`).

## Drawn blocks: slips met while drawing
- **lna_core LVS, x split into 62 nets:** the x stripes between M1 and M2 had no strap across them. A
  Metal2 strap between the two rows joined them.
- **lna_core LVS, M1's gates apart:** the poly bars stopped at the outer gates. They run 0.1 um past the
  outer gates now, and the strap meets their ends.
- **lna_core DRC V1.b1 to V4.b1:** via arrays larger than 3 by 3 need 0.29 um spacing. Every array uses it.
- **lna_core DRC TM1.b at the vcas tab:** on the 51.6 um cmim the TopMetal1 plate sits 0.57 um inside its
  Metal5, not 0.75 um. Tabs are spaced from the plates' real edges.
- **lna_core bench, one minute at ss_85C_1v08:** the operating point of the extracted core fell back to
  gmin stepping. A `.nodeset` on the mirror gate, vg and x brought it to 0.9 s with the same figures.
- **lna_bias DRC TM1.a:** a TopMetal1 bridge from Riso's via stack to Cbm's plate stuck out past the
  plate, leaving a 1.2 um neck. The stack now lines up with the plate's edge.
- **lna_det DRC M1.a and M1.b:** the tie strips' Metal1 sat 0.01 um from the stripe extensions, and a
  patch on gd was narrower than its via stack. Both are wider now.
- **lna_det offset 0.285 V instead of 0.251 V at typical:** Md was first drawn as two 1 um fingers around
  Mbd, another current ratio than the schematic's one 2 um finger. The script draws the schematic's
  finger count.

## Gain screen: predicted gain 1.12 dB off with the passives' corners, against the 0.5 dB aim
- **What:** `make screen` (9 corners at 27 °C and 1.2 V, 20 mismatch samples each, extracted core, bias
  and detector) predicts the gain from the zeroed reading with a worst error of 1.123 dB
  (tt_27C_1v20_res_bcs). Over the process corners tt, ss, ff, sf and fs alone it is 0.486 dB. With that
  guard band, 4 of the 20 samples at tt_27C_1v20_res_wcs, whose gain is 17.9 to 18.2 dB, read above the
  upper limit.
- **Cause:** the resistor corner moves the detector's law by about 0.9 dB more than it moves the gain:
  the law scales with the detector's rhigh load RL, whose absolute value the tester cannot see. The
  rhigh ratio in lna_det cancels the corner in the DC operating point only, not in the law's k.
- **Fix:** the detector was redesigned so that its law is a ratio of rhigh resistors: Md in weak
  inversion behind a 0.145 capacitive divider, its bias units Mbd fed with (vdd - vbdet)/Rbd from
  lna_bias, and RL of the same rhigh, Md and Mbd as 10 um unit fingers in a common centroid. `make screen`
  on the redrawn detector, with a bypass reading added: worst error 0.473 dB at high gain (0.246 dB over
  the process corners, 0.473 dB over the resistor corners, 0.339 dB over the capacitor corners) and
  0.412 dB in bypass, every sample inside the limits.

## lna_seq: the stock supply grid wants a 100 um core for 35 cells
- **What:** the first routed lna_seq took a 160 by 160 um die for 720 um² of cells. With a smaller die the
  flow's grid stops at PDN-0351 (its TopMetal rings do not fit) or PDN-0185 (TopMetal1 straps need more
  width); a Metal5 strap grid stopped at PDN-0179, since Metal5 runs along the Metal1 rails.
- **Cause:** the platform's grid is built for a chip-level core, with TopMetal1 and TopMetal2 straps at a
  75.6 um pitch.
- **Fix:** the block's own grid (`flow/pdn.tcl`): Metal1 rails, a Metal4/Metal5 ring and Metal4 straps
  at 20 um. The die is 56 by 56 um, 3,136 um², routed with no violations, and the top metals stay free
  for the macro's wiring.

## flow bench: the kit's DRC deck did not end under signoff
- **What:** with the kit's `run_drc.py` added to the `flow` bench, `signoff sim ... flow` timed out after
  30 minutes; the deck's log had reached its last table (Pin) within a minute, and from a shell the same
  command ends in 59 s with no violation on lna_seq's GDS.
- **Cause:** not found in the time at hand; the deck's parallel parts (`--mp=2`) are the first suspect.
- **Fix:** not made. The bench counts the router's and the antenna checker's violations; the deck's
  clean result by hand is stated in the datasheet as such.

## Match: the RF pad and its ESD pair moved S11 to -13.7 dB
- **What:** with `benches/rf_pad.spice` at rfin (the kit's diodevdd_2kv and diodevss_2kv, and 94.6 fF
  from Magic's extraction of the kit's bondpad PCell, `make pad`), S11 at typical went from -17.9 to
  -13.7 dB on the schematic, and the input read 43 - j15 ohm at 2.44 GHz: the resonance had moved up.
- **Cause:** about 150 fF of shunt capacitance ahead of Lg, which the first sizing did not have.
- **Fix:** first Lg from 6.6 to 7.0 nH on the schematic (7.0, 7.4 and 7.8 nH gave S11 of -16.8, -21.6
  and -23.2 dB in high gain at typical, but -16.7, -13.8 and -11.6 dB in bypass). On the redrawn,
  extracted core the trend turned: its gate net carries 110 fF of wiring against 77 fF before, and at
  7.0 nH bypass S11 missed at the slow hot corner (-8.2 dB). A sweep of 5.8 to 7.4 nH at the five corners
  (extracted) set Lg to 6.0 nH: high-gain S11 -13.1 dB or better, bypass S11 -11.1 dB or better, NF 2.20 dB
  at typical. Cex is unchanged.

## Bypass: NF 12.5 dB at ss_85C_1v08, driven by the switch drivers
- **What:** the first bypass path (120 ohm series rppd, 40 um nMOS and 80 um pMOS switches with their
  gates on byp and byp_n) gave a bypass NF of 11.3 dB at typical and 12.5 and 12.4 dB at the two hot
  corners, against 12 dB (schematic, `noise_bypass`).
- **Cause:** the noise contributions at 2.44 GHz (`noise_split` with bypass high) put the mode logic's
  output devices next to Rser: the channel noise of the inverter and NAND that drive the switch gates
  couples through the switches' gate capacitance into the path. The tank's own resistance, the path's
  load, is the largest share and cannot be removed.
- **Fix:** a 20 kOhm rhigh in series with each switch gate, so the gate follows the channel at 2.44 GHz
  (11.9 dB at ss_85C_1v08), then the series rppd from 120 to 100 ohm and the switches to 60 and 120 um
  for less series loss (11.1 dB at ss_85C_1v08, 9.9 dB at typical). Bypass S11 stays -11.9 dB or
  better at the five corners; at Rt +-10 % at typical it is -15.3 and -16.3 dB, the gain -2.85 and
  -1.90 dB and the NF 10.1 and 9.7 dB.

## Power-down bench: an ideal reference drives the opened iref pin above vdd
- **What:** with en low and the bench's ideal 100 uA source left on, the opened iref pin rose to 1.67 V
  at ss_85C_1v08, turned the series pMOS back on through its junction and held vbmon at 0.54 V.
- **Cause:** an ideal current source has no compliance limit; a reference on the chip is fed from vdd.
- **Fix:** the power-down bench (`pd`) takes its reference from a kit pMOS current source from vdd
  whose gate is held by the radio's bias generator, about 100 uA into the pin at typical; with the pin
  opened it falls to leakage. The reference's own draw is counted in the supply current.

## Modes' planted fault: a Cblk typed small could not be drawn
- **What:** the first planted fault for the modes, the bypass DC block typed a decade small in each side,
  never reached a simulation: its build stopped in `layout/lna_core.py` on an assertion, and so did a
  series resistor typed ten times long.
- **Cause:** the core's layout places the bypass path around Cblk and the resistor column below it, and
  checks that the vg and tank runs still clear them; a tenfold size leaves no such drawing.
- **Fix:** the fault is M4 put back on M2's switched gate, the slip the bias review warned of, made in the
  schematic and the drawing alike so that the build redraws, extracts and merges lna_bias and LVS still
  matches. Row bypass_mirror, from the lna_bias bench, catches it: vbmon moves by more than 1 V in bypass.

## lna_core redrawn: slips met while drawing
- Magic's extraction ran for more than 10 minutes: the resistor rows overlapped the switch strips' Metal2
  and shorted S1's nets. The switches now start above the resistors.
- tank, vdd and vss were shorted when S2 grew to 120 um and ran under Cdv's plate at an assumed length.
  The switch strips are now sized from the kit cell's drawn extent.
- Contacts became 0.165 um bars (CntB.a1) where box corners were snapped to the grid one by one; a box's
  origin and size are snapped instead. Two rings sharing a side overlapped their contacts; the row's ring
  has no left side and abuts Cex's.
- LVS refused Rbl reaching vss only through the substrate; Cblk's ring is tied to Cdv's bottom plate in
  Metal4.

## lna_bias redrawn: slips met while drawing
- pSD.b and EXTB.c: Rin's implant frames sat 0.17 to 0.26 um from the new mirror ring's pSD against 0.31;
  the kit's main deck passed it and signoff's second deck did not. Rin moved right, the ring clear of it.
- With Cbm resized to 35 um for a test, LVS lost vbmon's rppd end: the cmim PCell insets its TopMetal1
  plate by 0.49 um at 35 um but not at 36.5 um. The bridges are drawn from the PCell's own plate.
- A Metal3 jog to Xmpv was drawn with its ends reversed once Xmpv moved; it is drawn between the lower
  and higher x.

## chain: the power-down check could not tell a floating pad from a driven one
- **What:** the first power-down check forced 1 uA into dcout and accepted 40 to 80 mV of rise from the
  SIGNAL reading; with en ignored by the sequencer it read 34.6 mV at typical, just outside.
- **Cause:** a gate left closed on a live detector returns dcout to its ZERO level, 12 to 68 mV above
  the SIGNAL reading, which overlaps a floating pad's ramp.
- **Fix:** 2 uA (a 120 mV ramp on the 5 pF pad) and a window of 90 to 150 mV; a gate left closed lands
  below it (vbmon, a live detector) or far above it (a detector that is off). Checked on two faulted
  sequencers in scratch copies: en ignored, and en clearing det_en but not the selects.

## Model: IIP3 1.5 to 2.2 dB above the transistors
- **What:** a two-tone bench on the whole lna_afe (`twotone`, tones at 2.44 and 2.46 GHz, -30 and -25 dBm
  a tone, IM3 slope 3.00 to 3.08 dB per dB) read 3.69 dBm at typical, 1.18 at ss_85C_1v08, 0.42 at
  ss_m40C_1v08, 5.31 at ff_m40C_1v32 and 2.44 at ff_85C_1v08, where the model read 5.18, 1.87, 1.88,
  7.53 and 3.37 dBm.
- **Cause:** two, pulling opposite ways. The model's a3 came from the magnitude of single-tone
  compression, which misses the AM-PM: a two-tone run of the core alone gives an |a3| 2.06 times larger
  at typical (8.33 against 4.05 /V²). And the model drove its pin at the matched value, while with the
  pad |1 + S11| is 0.80 to 0.85 at 2.44 GHz.
- **Fix:** |a3| from a two-tone run of the core alone at -30 dBm (the geometric mean of the two products
  over their nearer tones, which removes the bandpass tilt; the single-tone sweep gives only its sign),
  and the pin at half the source's EMF times |1 + S11| at the corner, from lna_afe's own sp run. With
  the a3 fix alone the model read 2.04, -0.81, -1.18, 4.00 and 0.77 dBm; with both, 3.67, 1.05, 0.27,
  5.36 and 2.31 dBm, within 0.15 dB of the transistors.

## Model: Icarus crashed on a class, and a deck lost its cells
- Icarus stopped with a segmentation fault compiling a SystemVerilog class for the model's two bandpass
  paths; each path keeps plain state variables instead.
- The twotone deck run inside the model bench stopped on an unknown sg13g2_buf_1: a command bench gets
  no kit cells from signoff, so model.sh includes the kit's standard-cell SPICE itself.
- ngspice wrote both levels to one file from `wrdata twotone$p.txt`, taking `p.txt` as the variable's
  name; the deck writes `twotone{$p}.txt`.

## Faults' builds: two layouts raced on the kit's PyCell scratch file
- **What:** the faults check ended ERROR on one run in two: the layout build of one planted fault
  (on lna_core) stopped with a missing module while another (on lna_bias) built beside it.
- **Cause:** the kit's PyCell library writes a scratch module `<name>_pre.py` into the system's temp
  folder, imports it and deletes it; two KLayout runs side by side shared `/tmp` and one deleted the
  other's file.
- **Fix:** the Makefile runs each layout build with `TMPDIR` set to a folder of its own under
  `build/tmp/`, so no two builds share the scratch files.

## Detector redesigned: power-down current 1.48 uA at ff_85C_1v08
- **What:** with the weak-inversion detector, the `pd` bench read 1.48 uA from vdd at ff_85C_1v08 with
  en low (limit 1 uA), against 0.21 uA before.
- **Cause:** Md grew to eight 10 um units to bring its current density into weak inversion. With det_en
  low its gate sits at vss, but its drain stays at vdd through RL, and 80 um of lv nMOS leaks 1.2 uA
  off at the fast hot corner. Found by shrinking Md, Ms and Mf in turn in a copy of the run's netlist:
  only Md moved the current (1.48 to 0.30 uA).
- **Fix:** Msw, a 10 um nMOS between Md's sources and vss gated by det_en, so the pair is a stack when
  off. 0.13 uA at ff_85C_1v08. Its on-resistance, about 50 ohm by hand, takes under 2 % from Md's law,
  which the screen's zeroed reading carries.

## lna_mux drawn: pSD spacing between the pMOS PCells
- **What:** the first drawing of the mux failed the kit's pSD.b (pSD space at least 0.31 um) between
  neighbouring pMOS of the two gates.
- **Cause:** each pMOS PCell draws its own pSD frame, and the gates' pMOS sit closer than 0.31 um apart
  so that the block stays 8.8 um wide.
- **Fix:** one pSD box over the whole pMOS row. The estimated 20 fF on out left the mux's schematic with
  the drawing (its own wiring is 3.9 fF); the route from the mux to the dcout pin is now an estimate in
  lna_afe until the macro is assembled.

## CI: 30.0 minutes, the two-tone deck run twice at every corner
- **What:** with the screen rows added, `bash .ci/run` on a clean clone took 30.0 min on 8 cores, at the
  30 min budget; the spec check alone took 23.5 min for 174 CPU-minutes of benches.
- **Cause:** the twotone deck on lna_afe ran as a bench of its own and again inside the model bench,
  which needs its figure for model_iip3: 22 CPU-minutes twice.
- **Fix:** the twotone bench is gone from the configuration; row iip3_transistors reads the model
  bench's run of the same deck (`iip3_transistors_dbm`, with its IM3 slope check).

## Planted faults: two patches stopped applying after the layout scripts' refactor
- **What:** the CI run after the layout scripts moved onto the shared primitives ended with the faults
  check in error: the patches of layout_ct_vdd_via_missing (lna_core) and m4_gate_on_vcas (lna_bias)
  no longer applied.
- **Cause:** each patch names the lines it changes, and those lines now call `draw.box` and `draw.via`
  in place of the scripts' own helpers.
- **Fix:** both patches remade against the new lines, with the same planted slip; every patch under
  `tests/faults/` checked to apply with `patch --dry-run`, and lna_core's layout fault still fails LVS.

## Ratings: the core left the kit's safe operating area in every mode
- **What:** tone transients on the extracted core behind the pad read M1's VGS 2.47 V in power-down at
  +10 dBm, 1.34 V in bypass at 0 dBm (2.54 V at +10 dBm) and S2's p+ on the tank 0.62 V forward over its
  n-well in high gain at −10 dBm, against the kit's 1.6 V on every pair of sg13_lv and a junction that
  must not conduct.
- **Cause:** with about 250 ohm at g, M1's gate follows the pin through Cb whenever M1 is off, and in
  power-down nothing loads g; S2's body was vdd while the tank swings above vdd.
- **Fix:** the stress rows at every corner, and five changes: a power-down shunt on vg (Msh, gate on enb),
  M2's gate held near 0.2 V in bypass, S2's n-well on a node of its own (Rnw to vdd, Cnw to the tank),
  0.1 pF (Cg1) from S1's gate to vss, and Ct retuned for Cnw.

## Ratings: a power-down shunt at g forward-biased its drain in bypass
- **What:** the first shunt sat at g; in bypass at 0 dBm its n+ drain went 0.56 V below vss.
- **Cause:** g has no DC bias (50 kOhm to vss) and swings about ±0.6 V in bypass.
- **Fix:** the shunt moved to vg, which stays biased near 0.5 V in bypass; through Cb it holds g as well.

## Ratings: S1's gate-to-body 1.63 V in bypass at ff_m40C_1v32
- **What:** with the other changes in place, S1's VGB peaked at 1.626 V at 0 dBm at ff_m40C_1v32.
- **Cause:** S1's gate is fed through 20 kOhm so that it follows the channel at RF, which puts the whole
  swing on top of its DC level of vdd against the substrate.
- **Fix:** Cg1, 0.1 pF from gs1 to vss, about S1's own gate capacitance, so the swing splits between VGS
  and VGB: 1.48 V at that corner on the schematic. It costs about 0.3 dB of bypass S11 at ss_85C_1v08.

## Ratings: S2's well tied to the tank by 1.5 pF forward-biased the other p+
- **What:** with Cnw at 1.5 pF the well followed the tank almost fully, and c's p+ (S2's other side)
  forward-biased the well by 0.36 V in high gain at ff_m40C_1v32.
- **Cause:** in high gain c does not follow the tank (S2 is off), so a well that tracks the tank leaves c
  behind.
- **Fix:** Cnw 0.35 pF, so the well follows the tank by about 0.8 and the two p+ junctions share the
  swing.

## Ratings: a 100 um power-down shunt cost 1.6 dB of S11
- **What:** with Msh at 100 um (8 ohm) high-gain S11 at ss_85C_1v08 on the schematic fell from −12.95 to
  −11.37 dB and bypass S11 from −10.42 to −9.58 dB.
- **Cause:** the off shunt's drain junction and overlap add about 0.1 pF on vg, which loads g through Cb
  in both modes.
- **Fix:** 64 um (12 ohm). In power-down the worst junction then reads 0.27 V at ss_85C_1v08 against 0.37 V
  at 50 um; high-gain S11 −11.79 dB and bypass S11 −9.86 dB at that corner on the schematic.

## Ratings: M2's gate at 0.2 V through the pull-down slowed the gain step fourfold
- **What:** with M2's gate held near 0.2 V by a divider in casf's pull-down (Mn4's source on 20 kOhm),
  the step into bypass settled in 0.197 us at tt_27C_1v20 against 0.049 us before.
- **Cause:** vcas then discharged through Rcas and the 20 kOhm in series, 60 ns against 20 ns.
- **Fix:** Mn4's source back on vss, and a pull-up from vdd onto vcas in bypass (Mch, gate on byp_n,
  and 50 kOhm of Rch), which sets vcas near vdd/6 over Rcas and discharges through Rcas alone: 0.049 us.

## Ratings: Cnw detuned the tank by 30 MHz
- **What:** the high-gain S21 peak moved from 2.39 to 2.36 GHz at tt_27C_1v20, and the gain at 2.44 GHz
  fell 0.1 dB.
- **Cause:** Cnw in series with the well's junction (about 60 fF, estimated; the extraction carries no
  well junction) adds about 50 fF on the tank.
- **Fix:** Ct retuned from 24.9 to 24.3 um square (0.93 to 0.89 pF); the peak is back at 2.39 GHz.

## Mirror: 2 % high, with 0.9 % left to its row at ff_m40C_1v32
- **What:** the drawn mirror set 5.43 mA at ff_m40C_1v32 against its 5.0 to 5.5 mA row.
- **Cause:** M4 works at a VDS about 0.55 V below M2's, which leaves M3's drain about 47 mV below M1's.
- **Fix:** a long diode-connected bleed on vbmon (Mbl, 0.15/3 um) takes about 2.5 uA of the reference.

## Stress bench: the figures did not print
- **What:** the first stress run printed no `name = value` line for its figures.
- **Cause:** ngspice's echo keeps the quotes of `"$mode"_gate_v`, so the names read `"hg"_gate_v`.
- **Fix:** the suffix is a variable of its own, `echo $mode$sfx = ...`.

## lna_core redrawn for assembly: slips met while drawing
- **What:** LVS counted 19 nets against 17; DRC flagged TM1.a at gs1's tab; two placement asserts fired.
- **Cause:** Rbl's and Rbb's links to the ring were dropped when the ring moved after the resistor rows;
  gs1's TopMetal1 tab was 1.26 um wide against 1.64; an assert checked Cg1 to Rnw against 1.5 um where
  Metal5 needs 0.6, and gs1's pad overlapped the Rg row by 0.06 um.
- **Fix:** the links drawn after the ring, a TopMetal1 minimum width constant for the tab, the gap checked
  against 0.6 um and a band gap of 1.3 um.

## lna_bias redrawn for assembly: slips met while drawing
- **What:** LVS could not draw M4 as two 1.6 um fingers; DRC flagged Cnt.g, Cnt.h, M1.c, an off-grid
  contact and M1.b; LVS found vdd open.
- **Cause:** Xm4 had ng=4 (0.8 um fingers); the poly and Metal1 bars stopped at the end gates while the
  0.16 um contacts overhang 0.13 um gates; the tank column's contact pitch was 1.3/3; two Via1 pads sat
  0.13 um apart at Xmen's drain; the right edge's vdd Via1 pad sat beside the well tap's Metal1.
- **Fix:** Xm4 w=3.2u ng=2; the bars run 0.1 um past the end gates; contact centres on the 5 nm grid; one
  Metal1 pad over both vias; a Metal1 strip from the via over the tap.

## Faults check: the power-down shunt's fault took 13 minutes
- **What:** with msh_gate_on_en held by stress_pd, the faults check took 802 s and the whole sign-off run
  33 min on 8 cores, over CI's 30 min.
- **Cause:** the faults check runs a fault's bench one corner after another, and the stress bench is three
  tone transients of about 150 s at each corner.
- **Fix:** the fault is held by bypass_s11, an AC bench, which it fails as plainly (the shunt is on in
  bypass, −2.4 dB at ss_85C_1v08); stress_pd's figures with the fault (2.60 to 3.08 V) are recorded in the
  patch's header. The stress bench now starts early in the spec check.

## Sign-off: the model bench timed out at 15 minutes
- **What:** in a CI run on a clean clone (a revision that changed documents only), the model bench at
  tt_27C_1v20 had not finished after its 15 minutes, so iip3, iip3_transistors, model_gain,
  model_gain_bypass, model_iip3 and bypass_iip3 gave no value and the run ended SIGNOFF FAIL. The run
  before it on the same circuits had passed.
- **Cause:** every bench ran about 1.65 times its usual time on the machine that day (chain 360 to 384 s
  a corner, was 211 to 220 s). The model bench is a chain of runs at each corner: lna_det alone (3 min
  there), the core alone in both modes (5.5 min) and the twotone deck on lna_afe at two levels (3.8 min
  each), then the model in Icarus; it had reached the twotone deck's second level at 15 min.
- **Fix:** the bench's time-out is 30 minutes, with the times above beside it; no figure or row changed.
