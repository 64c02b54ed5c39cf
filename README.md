# prairie-lna

A 2.40 to 2.48 GHz low-noise amplifier hard macro for the receiver of a wireless microcontroller, on
IHP SG13G2 at 1.2 V. An inductively degenerated cascode in sg13_lv nMOS, sized by the gm·fT/ID figure of
merit with velocity saturation (Papadimitriou, "Tool for Optimized Design of Integrated RF CMOS Low Noise
Amplifiers", sections 4 and 5.1), drives the mixer input (150 fF || 2 kOhm). A production test mode screens
the gain through one DC pin: a square-law detector on the tank is read through a transmission-gate mux at
`dcout` in three states (the mirror's gate voltage, the detector with no signal, the detector with a tone).
Two static pins set the mode: `bypass` switches a passive path from the input to the tank in place of the
cascode, a gain step of about 19 dB for strong signals, and `en` low powers everything down.
The core, the bias, the detector and the test mux are drawn with KLayout scripts; the inductors are
lumped models outside the drawn core. A test sequencer in SystemVerilog, routed by the kit's OpenROAD flow, steps the
states, and a real-number model of the whole macro is fitted at each corner from block simulations.
The datasheet, with the test procedure and the screen limits, is [doc/datasheet.md](doc/datasheet.md).

## Block diagram

```
       ind_q10 Lg                      lna_core                          ind_q10 Lt
 rfin ───/\/\/\─── g ──||Cb──┬── M1 gate                   tank ──┬──/\/\/\── vdd
 (pad and ESD               │    │ Cex (g–s)             │       ├─ Rt rppd, Ct cmim ─ vdd
  on the chip)              │  vg ─ Riso ─┐   M1 ─ M2(vcas)       ├──||Cc── rfout ─► mixer 150 fF || 2 kΩ
                            │             │  vg ─ Msh(enb) ─ vss  ├──||Cnw── nw, S2's well ─ Rnw ─ vdd
                            │             │  src ─/\/\/\─ vss     ├─ Cd ─ lna_det ─ vdet ─────────┐
                            │             │       ind_q10 Ls      │                               │
                            └─ Rser ─ S1(byp) ─||Cblk─ S2(byp_n) ─┘  bypass path                  │
                                          │                                                       │
 iref ─► lna_bias: iref switch(en), M3 diode ─ vbmon; vcas (0.2 V in bypass), vbdet; mode logic ─ byp, byp_n
 en, bypass ─┘                                  └───────────────────────── lna_mux (a: vbmon, b: vdet) ─► dcout
 clk rst_n test_en en step ─► lna_seq (sg13g2_stdcell) ─► det_en sel_bias sel_det ─┘
                                   └─► state[1:0]
```

Blocks, one a file in `design/`: `ind_q10` (lumped inductor, Q = 10 at 2.44 GHz), `lna_core`, `lna_bias`,
`lna_det`, `lna_mux`, and the analog top `lna_afe`, which also carries estimated wire loads on the nets
between the blocks; the sequencer `rtl/lna_seq.sv`; the model `model/lna_model.sv`.

## Results

From `signoff run signoff/prairie_lna.toml` in `bash .ci/run` on a clean clone of this revision (25.4 min
in all on 8 cores, 18.3 min of it the rows' benches, the stress bench 130 to 148 s a corner); the datasheet names the same run. lna_core, lna_bias, lna_det and lna_mux are extracted from their
layouts (Magic, capacitance only, alike fingers merged by `m`); ind_q10 is a schematic. Every RF
bench drives rfin through the chip's bond pad and ESD pair (`benches/rf_pad.spice`), so gain, S11 and
NF include them. "ext." marks a figure with the drawn blocks extracted, "sch." one on the committed
schematics with the wire loads generated from the extraction, "model" one from the real-number model at
the corner's fitted parameters, "logic" and "routed" the sequencer's RTL, gates and routed block.

| row | limit | tt_27C_1v20 | ss_85C_1v08 | ss_m40C_1v08 | ff_m40C_1v32 | ff_85C_1v08 | from |
|---|---|---|---|---|---|---|---|
| gain at 2.44 GHz (dB) | 14 to 20 | 17.68 | 15.89 | 17.34 | 18.75 | 17.06 | ext., `sp` |
| gain, 20 mismatch samples (dB) | 14 to 20 | 17.55 to 17.89 | | | | | ext., `sp` |
| noise figure, 2.40 to 2.48 GHz (dB) | ≤ 4.0 (stretch 3.2 at tt) | 2.35 | 3.24 | 2.06 | 1.70 | 2.93 | ext., `noise` |
| S11, 2.40 to 2.48 GHz (dB) | ≤ -9 | -13.3 | -11.5 | -12.6 | -13.2 | -12.2 | ext., `sp` |
| Rollett K, 0.1 to 10 GHz | > 1 | 9.1 | 11.2 | 9.9 | 7.6 | 9.5 | ext., `sp` |
| Rollett K, 0.1 to 10 GHz | > 1 | 9.5 | 11.3 | 9.9 | 8.3 | 9.5 | sch., `sp_schematic` |
| detector fit error, -40 to -25 dBm (dB) | ≤ 1.5 | 0.017 | 0.035 | 0.045 | 0.030 | 0.048 | ext., `det` |
| supply power, test mode off (mW) | ≤ 10 at tt | 6.14 | | | | | ext., `power` |
| whole chain from power-up, sequencer in the loop, tone gain (dB) | 14 to 20 | 17.58 | 15.75 | 17.19 | 18.70 | 16.90 | ext., `chain` |
| input P1dB, stretch (dBm) | ≥ -20 at tt | -7.2 | | | | | ext., `p1db` |
| IIP3, tones at 2.44 and 2.46 GHz (dBm) | ≥ -12 | 3.95 | 1.41 | 0.65 | 5.50 | 2.88 | model, `model` |
| IIP3 on the transistors, the same tones (dBm) | ≥ -12 | 4.02 | 1.57 | 0.81 | 5.45 | 3.03 | ext., `model` (twotone deck) |
| model IIP3 against the transistors (dB) | ≤ 1 | 0.075 | 0.152 | 0.160 | 0.050 | 0.151 | model and ext., `model` |
| model against transistors at 2.44 GHz (dB) | ≤ 1 | 0.003 | 0.070 | 0.072 | 0.012 | 0.078 | model and ext., `model` |
| model against transistors in bypass at 2.44 GHz (dB) | ≤ 1 | 0.047 | 0.125 | 0.126 | 0.014 | 0.125 | model and ext., `model` |
| model IIP3 in bypass (dBm) | ≥ 5 | 18.7 | 18.9 | 19.1 | 18.0 | 16.2 | model, `model` |
| sequencer bench: failed checks | 0 | 0 | | | | | logic, `seq` |
| sequencer reset test: unknown outputs | 0 | 0 | | | | | logic (RTL and gates), `seq` |
| sequencer routed: violations | 0 | 0 | | | | | routed, `flow` |
| sequencer routed: setup / hold slack, slow and fast, 5 % derate (ns) | ≥ 0 | 39.4 / 0.121 | | | | | routed, `flow` |

The modes, the project's own rows (architecture budgets):

| row | limit | tt_27C_1v20 | ss_85C_1v08 | ss_m40C_1v08 | ff_m40C_1v32 | ff_85C_1v08 | from |
|---|---|---|---|---|---|---|---|
| bypass gain at 2.44 GHz (dB) | -6 to 4 | -1.43 | -2.48 | -1.60 | -1.09 | -1.77 | ext., `sp_bypass` |
| bypass S11, 2.40 to 2.48 GHz (dB) | ≤ -9 | -12.9 | -10.2 | -10.0 | -17.5 | -10.2 | ext., `sp_bypass` |
| bypass Rollett K, 0.1 to 10 GHz | > 1 | 4.70 | 5.08 | 4.98 | 4.47 | 4.97 | ext., `sp_bypass` |
| bypass noise figure, 2.40 to 2.48 GHz (dB) | ≤ 12 | 10.17 | 11.45 | 9.58 | 8.82 | 11.45 | ext., `noise_bypass` |
| bypass input P1dB (dBm) | ≥ -5 at tt (aim 0) | 9.2 | | | | | ext., `p1db_bypass` |
| bypass supply power (mW) | ≤ 0.3 at tt | 0.142 | | | | | ext., `power_bypass` |
| bypass: vbmon's move from high gain (mV) | ≤ 10 | 0.31 | 0.51 | 0.46 | 0.18 | 0.36 | ext., `lna_bias` |
| gain step settling, worse direction, -30 dBm (us) | ≤ 0.5 | 0.049 | 0.075 | 0.089 | 0.046 | 0.082 | ext., `step` |
| power-down supply current, iref off (uA) | ≤ 1 | 0.007 | 0.011 | 0.013 | 0.016 | 0.136 | ext., `pd` |
| power-down supply current, a pMOS reference left on (uA) | ≤ 1 | 0.007 | 0.011 | 0.013 | 0.016 | 0.139 | ext., `pd` |
| wake-up, en and iref together, to 0.5 dB of final (us) | ≤ 1 | 0.37 | 0.36 | 0.45 | 0.36 | 0.44 | ext., `wake` |

The bypass step is 18.3 to 19.6 dB over the corners. K on the extracted core stays above 7.8; in the first
drawing its minimum sat at 0.1 GHz, where 0.5 fF between rfout's run and M1's gate net vg set a
frequency-flat reverse path through the capacitive divider at vg (removing that one capacitor raised K's
minimum from 10.5 to 66.8). The redraw keeps rfout 0.16 fF from vg, and K's minimum now sits at 1.7 to
1.8 GHz. The project's own rows also hold the test mode:

| row | limit | tt_27C_1v20 | ss_85C_1v08 | ss_m40C_1v08 | ff_m40C_1v32 | ff_85C_1v08 | from |
|---|---|---|---|---|---|---|---|
| dcout undriven in mission mode (mV) | ≤ 50 | 1.68 | 1.69 | 1.57 | 1.70 | 4.10 | ext., `chain` |
| BIAS reading against vbmon (mV) | ≤ 5 | 0.054 | 0.056 | 0.051 | 0.038 | 0.043 | ext., `chain` |
| zeroed reading over the detector's law | 0.25 to 4 | 0.85 | 0.56 | 1.31 | 1.41 | 0.60 | ext., `chain` |
| power-down in the test mode: dcout under the tester's 2 uA (mV) | 90 to 150 | 116.5 | 116.5 | 116.8 | 116.5 | 116.5 | ext., `chain` |
| power-down in the test mode: supply current (uA) | ≤ 10 | 0.017 | 0.021 | 0.016 | 0.022 | 0.110 | ext., `chain` |
| mux Ron at vbmon's levels (kOhm) | ≤ 20 | 1.17 | 2.98 | 9.98 | 0.53 | 0.80 | ext., `mux` |
| mux Ron at vdet's levels (kOhm) | ≤ 2 | 0.32 | 0.61 | 0.69 | 0.21 | 0.41 | ext., `mux` |
| mux off leakage (nA) | ≤ 1 | 0.25 | 0.33 | 0.001 | 0.11 | **20.6** | ext., `mux` |
| BIAS to ZERO settling, 100 pF tester (us) | ≤ 2 | 1.07 | 1.26 | 1.29 | 0.99 | 1.13 | ext., `mux` |
| BIAS settling from a pin at 0 V, 100 pF (us) | ≤ 4 | 2.68 | 3.06 | 2.86 | 2.26 | 2.62 | ext., `bias_read` |
| screen law, high gain (dB) | ≤ 0.5 | 0.34 | 0.08 | 0.37 | 0.45 | 0.32 | ext., `screen_law` at 27 °C, 1.2 V |
| screen law, bypass (dB) | ≤ 0.5 | 0.06 | 0.08 | 0.29 | 0.37 | 0.21 | ext., `screen_law` at 27 °C, 1.2 V, 1 ohm from the supply to vdd |
| screen: both readings within the limits | 1 | 1 | 1 | 1 | 1 | 1 | ext., `screen_law` at 27 °C, 1.2 V |

The mux's off leakage at ff_85C_1v08 is unmet and out of reach after four recorded attempts (see
`doc/failures.md`); it stays in `signoff/pending` with its best figure. The crossings beyond the five
corners are in `doc/crossings.md`. The gain screen (`make screen`, `doc/screen.md`) predicts the gain from
the zeroed reading within 0.473 dB at high gain and 0.412 dB in bypass over nine corners at the tester's
27 °C and 1.2 V, 20 mismatch samples each; its recorded law is held in CI by the screen rows in the table above.
That law was recorded before the ratings' devices (Msh, Cnw, Cg1) and the redrawn core and bias, and it is
not refitted here: on this revision the screen rows read 0.08 to 0.45 dB at high gain and 0.06 to 0.37 dB in
bypass, inside their 0.5 dB but with less margin than the record's nine corners showed (`make screen`, 180
runs, was not rerun), and at typical devices with the capacitors at their bcs corner the high-gain error
exceeds the 0.473 dB guard band. The bypass limits and their guard band hold only with 1 ohm between the
supply and vdd, as in the `screen` bench: ZERO is read in high gain, when the core's current drops about
5 mV across that resistor, and vdet follows the supply, so with a stiffer supply the bypass limits pass
dies whose bypass gain is below −6 dB (the datasheet's Screen limits).

Each drawn block has its own configuration of kind analog, which ends SIGNOFF PASS: zero DRC errors in
the kit's deck, an LVS match and one row on the extracted block at typical and the two process extremes.
Each block's bench instantiates the blocks it needs: the mirror loads the drawn lna_core, and the
detector takes its bias from the drawn lna_bias. The mux's configuration adds the slow cold corner, where
its on-resistance is worst.

| block | area | row (extracted) | tt / ss_85C_1v08 / ff_m40C_1v32 | wiring | LU.b, farthest N+ from a tie | least space beside a wide line |
|---|---|---|---|---|---|---|
| lna_core | 19,975 µm² | core gain with its inductors and the pad, 14 to 20 dB | 17.66 / 16.09 / 18.51 dB | 482 fF | 2.48 µm | Metal1 0.420, Metal2 0.300, Metal3 0.550, Metal4 1.00, Metal5 0.600 µm |
| lna_bias | 2,812 µm² | mirror current into lna_core, 5.0 to 5.5 mA | 5.247 / 5.247 / 5.243 mA | 86 fF | 2.70 µm | Metal1 0.240 µm |
| lna_det | 2,303 µm² | detector law fit, ≤ 1.5 dB | 0.019 / 0.013 / 0.029 dB | 122 fF | 10.95 µm | Metal1 3.09, Metal2 1.57, Metal5 1.00 µm |
| lna_mux | 75 µm² | Ron at vdet's levels, ≤ 2 kOhm (0.688 at ss_m40C_1v08, its fourth corner) | 0.320 / 0.613 / 0.208 kOhm | 11 fF | 2.70 µm | no wide lines |

LU.b and the wide-line spaces are printed by each layout script (`layout/rules.py`); the rules are 20 µm
for LU.b, 0.22 µm beside Metal1 lines wider than 0.3 µm, 0.24 µm beside Metal2 to Metal5 lines wider than
0.39 µm (0.6 µm past 10 µm) and 5 µm on TopMetal2. A space wider than 20 µm is not reported.

In the core M1 and M2 share the x diffusion in one row, M1's gate bars are fed from both ends through
stacks of 2 × 2 TopVia1, and contacted ptap rings surround the transistor row, Cb, Cex and Cblk. M2's
current comes down from the tank pin through 12 TopVia1 and 48 cuts each of Via4 and Via3 onto 6 µm
buses, and M1's leaves by a 6 µm source bus tapped down to the src pin under the middle of the row; the
layout script prints every DC path's cuts or width beside its current and the kit's limit (its technology
LEF), and asserts that none passes half of it. The runs from the g, src and tank pins into the core add
0.004, 0.038 and 0.144 nH (`layout/run_inductance.py`, printed by the script), which `lna_afe` carries in
series with the inductors; Ls and Lt outside the macro are 0.762 and 2.856 nH, so the totals stay at 0.8
and 3 nH. `design/wires/*.spice` is generated from the extractions (`make wires`), so `sp_schematic`
reads 17.71 dB and −13.28 dB S11 at typical against `sp`'s 17.68 dB and −13.25 dB.

## Layout

| lna_core | lna_bias | lna_det | lna_mux | lna_seq |
|---|---|---|---|---|
| ![lna_core](doc/lna_core.png) | ![lna_bias](doc/lna_bias.png) | ![lna_det](doc/lna_det.png) | ![lna_mux](doc/lna_mux.png) | ![lna_seq](doc/lna_seq.png) |

The pictures are made from the built GDS by `make pictures` (`layout/picture.py`). lna_bias is drawn to
sit at lna_core's right edge, its M3 and M4 drawn as one period of M1's and M2's row between ten dummy
fingers a side (M3's gates 5.44 µm from its active's edges). The shared nets meet on that edge at the
heights and layers of `layout/floorplan.py` (vg and vdd on TopMetal1, vss on Metal5, vcas on Metal3, byp
and byp_n on Metal2), and `tests/test_abutment.py` places the two GDS side by side and finds each net's
shapes touching across the edge and no other net's. GDS
and extracted netlists are built, never committed. lna_seq is 37 cells of sg13g2_stdcell on a 56 by 56 µm
block, placed and routed by the kit's OpenROAD flow (`make flow`: `flow/run.sh`, `flow/config.mk`, the SDC
with its 5 % derate, and the block's own supply grid `flow/pdn.tcl`).

## Pins

The macro's analog top, `lna_afe`:

| pin | direction | function |
|---|---|---|
| rfin | in | RF input from the 50 ohm antenna side, grounded or AC-coupled: the pin takes no DC |
| rfout | out | RF output to the mixer (150 fF \|\| 2 kOhm), AC-coupled |
| dcout | out | test pin; high impedance with the test mode off |
| iref | in | 100 uA bias reference current |
| en | in | 1: on; 0: power-down, dcout high impedance, the iref pin opened |
| bypass | in | 1: bypass gain step for strong signals; 0: high gain |
| det_en | in | detector enable (0 or vdd) |
| sel_bias | in | BIAS state: the mirror's gate voltage to dcout |
| sel_det | in | ZERO and SIGNAL states: the detector's output to dcout |
| vdd, vss | supply | 1.08 to 1.32 V |

The blocks:

| block | port | function |
|---|---|---|
| lna_core | g | M1's gate side of Cb, from Lg |
| | src | M1's source, to Ls |
| | tank | the cascode's drain, Rt and Ct to vdd, to Lt |
| | rfout | AC-coupled output through Cc |
| | vg | M1's gate bias, through Riso from lna_bias |
| | vcas | cascode gate bias, decoupled here |
| | byp, byp_n | bypass switch gates, each through 20 kOhm |
| lna_bias | iref | reference current into the mirror |
| | vg | M1's gate bias through Riso (0.76 V at typical), held at vss by Msh in power-down |
| | vbmon | the mirror's gate, read in BIAS (0.68 to 0.86 V over the corners) |
| | vcas | cascode gate through Rcas: vdd in high gain, about 0.2 V in bypass (Rch from vdd), vss in power-down |
| | en, bypass | mode pins |
| | byp, byp_n | bypass switch drives: en and bypass, and its complement |
| | vbdet | detector bias, a diode fed from vdd through rhigh; vss with det_en low |
| | det_en | detector enable |
| lna_det | in | the tank, AC-coupled through Cd |
| | vdet | follower output, 0.25 V with no tone at typical, falling with input power |
| | vbdet | bias from lna_bias |
| | det_en | enable (the block switches with vbdet) |
| lna_mux | a, b | vbmon and vdet |
| | sel_a, sel_b | selects, never both high |
| | out | dcout |

Every block also has vdd and vss.

en and bypass are static 1.2 V levels from the radio's controller; they need no clock and act at once.
en low also forces det_en, sel_bias and sel_det low in lna_seq and clears its state. bypass may be high
in the test mode, so that the tester can read the detector with the bypass path in place.

| mode | en | bypass | core | bias | supply |
|---|---|---|---|---|---|
| high gain | 1 | 0 | M1 and M2 on, bypass switches open | mirror on | 6.1 mW |
| bypass | 1 | 1 | M2's gate at about 0.2 V (no core current), g to the tank through Rser, S1, Cblk and S2 | mirror on, M4 on its own gate node, so vg stays biased | 0.14 mW |
| power-down | 0 | any | off, M1's gate held at vss by Msh | iref's pin opened by a series pMOS, vbmon, vcas pulled to vss | leakage |

## Two commands

On a fresh machine with this image's tools (ngspice 45 with d_cosim, KLayout, Icarus Verilog, Yosys,
OpenROAD and its flow under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, `signoff`):

    make          # a Python venv, the layouts and their extraction, the routed sequencer, then every configuration signed off
    make test     # the project's tests, then the same sign-off, the bench times and the pending list

`bash .ci/run` is what CI runs: it installs what is missing and calls `make test`. While designing:
`make sim BENCH=sp CORNER=ss_85C_1v08` runs one bench at one corner; `make crossings` runs the crossings
outside CI; `make fom` prints the figure-of-merit sizing table and writes `doc/fom.png`. Outside CI, each
writing a committed record: `make screen` (the gain screen, `doc/screen.md` and `screen/law.toml`, 180 runs; its last run took
112 min on 8 cores shared with sign-off runs), `make model-records` (the model over a power sweep, `doc/model_records.md`), `make noise-split`
(the noise contributions), `make curves` (the datasheet's curves from the last sign-off run), `make
pictures`, `make wires` (the wire loads from the extractions) and `make pad` (the bond pad's capacitance
for `benches/rf_pad.spice`, from Magic's extraction of the kit's bondpad PCell: 94.6 fF).

## Sign-off

The project needs the sign-off command `signoff` (installed on this machine; `signoff help`). It runs the
benches at every corner, holds each figure to the specification's limits (locked in
`signoff/prairie_lna.limits.toml`), runs DRC, LVS and extraction on the drawn blocks, plants the faults
listed in the configurations and compares the lock. Its last line is the verdict: **only SIGNOFF PASS is
signed off.** SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its
reason; it is not a sign-off. Today `signoff/prairie_lna.toml` ends SIGNOFF OPEN with one row open, the
mux's off leakage (out of reach after four recorded attempts, best 20.6 nA), and the four block
configurations end SIGNOFF PASS. `signoff/pending` also lists the parts not built yet (the mux's charge pump, the
sequencer's clock gate, `lna_top` and the macro), each under a key of its own.

## Files

`design/` circuits, `design/wires/` the drawn blocks' wire loads for schematic runs, generated from their extraction · `layout/`
the KLayout scripts and their shared drawing primitives, the rule figures, the finger merge and the pictures · `benches/` ngspice decks ·
`rtl/` the sequencer · `tb/` its benches, the model's tone bench and the d_cosim wrapper · `model/` the
real-number model · `flow/` the OpenROAD flow's script, configuration, SDC and grid · `screen/` the gain
screen's configuration and recorded law · `rfpost/` post-processing · `sizing/` the FoM sizing · `signoff/` the configurations, the locked limits copy
and `pending` · `crossings/` the crossings configuration · `tests/` (`cases/`, `fixtures/`, `faults/`) ·
`doc/` the datasheet, the review table, failure notes, crossings, the screen and model records, the
curves, `fom.png` and the layout pictures.
