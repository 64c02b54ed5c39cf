# prairie-lna datasheet

prairie-lna is a 2.40 to 2.48 GHz low-noise amplifier hard macro for the receiver of a wireless
microcontroller, on IHP SG13G2 at 1.2 V. It drives the mixer input (150 fF || 2 kOhm) with about 17.7 dB
of voltage gain and a 2.3 dB noise figure at typical. A production test mode screens the gain through
one DC pin: a square-law detector on the tank is read at `dcout` through a test mux, stepped by an
on-chip sequencer, so a tester needs only an RF tone source and a DC voltmeter. A bypass gain step for
strong signals and a power-down mode are set by two static pins. Gain, S11 and noise figure include the
chip's RF bond pad and its ESD pair at rfin.

## Features

- Inductively degenerated cascode in sg13_lv nMOS, sized by the gm·fT/ID figure of merit with velocity
  saturation (Papadimitriou, "Tool for Optimized Design of Integrated RF CMOS Low Noise Amplifiers",
  sections 4 and 5.1)
- 50 ohm input match over the band, unconditionally stable from 0.1 to 10 GHz
- 6.1 mW from 1.2 V with the test mode off, biased from a 100 uA reference
- Bypass gain step of about 19 dB for strong signals: a passive path from the input to the tank, matched
  to 50 ohm, with the core's current off
- Power-down to leakage, with the reference pin opened, so an iref left on draws nothing
- Test mode: mirror gate voltage, detector offset and detector reading at one DC pin, in both gain steps, stepped by a
  four-state sequencer on sg13g2_stdcell with an asynchronous exit
- Core, bias, detector and test mux drawn (0.025 mm² together) and the sequencer routed (0.003 mm²); the three
  inductors are placed outside the macro
- A real-number SystemVerilog model of gain, band, noise, compression, detector and mux, fitted at each
  corner

## Block diagram

```
       Lg                           lna_core                          Lt     
 rfin ───/\/\/\─── g ──||Cb──┬── M1 gate                   tank ──┬──/\/\/\── vdd
 (pad and ESD               │    │ Cex (g–s)             │       ├─ Rt rppd, Ct cmim ─ vdd
  on the chip)              │  vg ─ Riso ─┐   M1 ─ M2(vcas)       ├──||Cc── rfout ─► mixer 150 fF || 2 kΩ
                            │             │  vg ─ Msh(enb) ─ vss  ├──||Cnw── nw, S2's well ─ Rnw ─ vdd
                            │             │  src ─/\/\/\─ vss     ├─ Cd ─ lna_det ─ vdet ─────────┐
                            │             │       Ls              │                               │
                            └─ Rser ─ S1(byp) ─||Cblk─ S2(byp_n) ─┘  bypass path                  │
                                          │                                                       │
 iref ─► lna_bias: iref switch(en), M3 diode ─ vbmon; vcas (0.2 V in bypass), vbdet; mode logic ─ byp, byp_n
 en, bypass ─┘                                  └───────────────────────── lna_mux (a: vbmon, b: vdet) ─► dcout
 clk rst_n test_en en step ─► lna_seq ─► det_en sel_bias sel_det ─┘
                                   └─► state[1:0]
```

Msh holds M1's gate at vss in power-down only, Cnw and Rnw let S2's well follow the tank, and Cg1 (0.1 pF
from S1's gate to vss) splits S1's swing between its VGS and VGB, so under strong signals every gate
pair of the core stays within the kit's 1.6 V and no junction is forward-biased beyond 0.4 V. M2's VDS
and VDB exceed the kit's 1.6 V for those pairs at the rated levels (Absolute maximum ratings).

## Pins

| pin | direction | function |
|---|---|---|
| rfin | in | RF input from the 50 ohm antenna side, which must be grounded or AC-coupled: the pin takes no DC (g has 50 kOhm to vss and S1's source on it) |
| rfout | out | RF output to the mixer, AC-coupled |
| dcout | out | test reading; high impedance with the test mode off |
| iref | in | 100 uA reference current from a source tied to vdd |
| en | in | 1: on; 0: power-down, dcout high impedance, the iref pin opened, the sequencer cleared |
| bypass | in | 1: bypass gain step for strong signals; 0: high gain |
| clk | in | sequencer clock, 10 MHz |
| rst_n | in | asynchronous reset, active low |
| test_en | in | test mode enable; low returns to mission mode at once, with no clock |
| step | in | advances the test state, one state a strobe (synchronised inside) |
| state[1:0] | out | test state: 00 IDLE, 01 BIAS, 10 ZERO, 11 SIGNAL |
| vdd, vss | supply | 1.08 to 1.32 V |

## Modes

| mode | en | bypass | core | bias | supply at typical |
|---|---|---|---|---|---|
| high gain | 1 | 0 | M1 and M2 on, bypass switches open | mirror on | 6.1 mW |
| bypass | 1 | 1 | M2's gate at about 0.2 V (no core current); g to the tank through Rser, S1, Cblk and S2 | mirror on, M4 on a gate node of its own, vg biased | 0.14 mW |
| power-down | 0 | any | off, M1's gate held at vss by Msh | iref's pin opened, vbmon and vcas pulled to vss | leakage |

en and bypass are static levels from the radio's controller; they need no clock and act at once. In
bypass the mirror stays biased, so high gain returns as soon as M2's gate recharges (within tens of ns).
en low also forces det_en, sel_bias and sel_det low inside the sequencer and clears its state, so dcout
is high impedance whatever the tester holds. bypass may be high in the test mode, so that the detector
reads the tank with the bypass path in place.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.08 | 1.20 | 1.32 | V |
| junction temperature | -40 | 27 | 85 | C |
| reference current iref | | 100 | | uA |
| RF source impedance | | 50 | | ohm |
| RF load at rfout | | 150 fF \|\| 2 kOhm | | |
| load on dcout | | 5 pF \|\| 10 MOhm | 100 pF | |
| clk frequency | | 10 | | MHz |
| en, bypass levels | 0 | | vdd | V |

Every figure in this datasheet assumes vdd and vss ideal at RF: the benches feed vdd from a voltage
source with no inductance (through 1 ohm in most) and tie vss to the RF source's ground directly. So vdd
needs decoupling on the die beside the macro, well beyond the macro's own 4 pF (Cdv), because a bond wire
in vdd can resonate with Cdv near the band, in series with Lt, and detune the tank. vss needs a return to
the antenna's ground of negligible inductance, because inductance in vss adds to Ls and can make the
amplifier unstable.

## Absolute maximum ratings

At the RF levels below, every gate pair of the core (VGS, VGD, VGB) stays within the kit's 1.6 V for
sg13_lv and no junction of the core is forward-biased beyond 0.4 V, while M2's VDS and VDB exceed the
kit's 1.6 V for those pairs. The figures are the peaks over whole periods of a 2.44 GHz tone from
50 ohm behind the pad, once the bias has settled (`stress` bench, extracted blocks, worst of the five
corners, from the sign-off run named under Electrical characteristics).

| parameter | rating | largest gate pair | largest forward bias | VDS, VDB (not judged) |
|---|---|---|---|---|
| supply vdd | 1.32 V, the highest corner simulated | | | |
| en, bypass and the test pins | vss to vdd | | | |
| rfin, DC | none: a grounded or AC-coupled antenna side | | | |
| rfin, high gain | −10 dBm available (a blocker before the gain control acts) | 1.36 V | 0.35 V | 1.21 V, 2.04 V |
| rfin, bypass | 0 dBm available (the receiver's largest wanted signal) | 1.49 V | 0.34 V | 1.67 V, 1.60 V |
| rfin, power-down | +10 dBm available (a transmitter on the shared antenna pin) | 1.41 V | 0.28 V | 1.29 V, 1.33 V |

VDS and VDB carry no gate oxide and are stated, not judged: the tank's DC is vdd, so M2's drain sees vdd
plus the tank's swing: at ff_m40C_1v32 a VDB of 2.04 V at −10 dBm in high gain and, at 0 dBm in bypass,
a VDS of 1.67 V and a VDB of 1.604 V, beyond the kit's 1.6 V for those pairs. The largest gate pair is
M2's gate to vss in high gain, S1's gate to its source a in bypass and the shunt Msh's gate to its drain
vg in power-down; the largest forward bias is S2's drain c over its well in high gain and S1's source a
below vss in bypass and in power-down. Above these levels the core is not rated. The bypass path stays
linear well past 0 dBm (bypass P1dB +9.2 dBm at typical), but the ratings were simulated at 0 dBm only.

## Electrical characteristics

Over the five sign-off corners (tt_27C_1v20; ss_85C_1v08 with fast resistors; ss_m40C_1v08; ff_m40C_1v32
with slow resistors; ff_85C_1v08), with the load above, in mission mode (test_en low, en high, bypass low)
unless stated, and with rfin driven through the chip's bond pad and its ESD pair (the kit's diodevdd_2kv
and diodevss_2kv and 94.6 fF of pad), so gain, S11 and NF include them. Typ is tt_27C_1v20; min and max
are the extremes over the corners. "Extracted" means lna_core, lna_bias, lna_det and lna_mux simulated
from their extracted layouts (capacitance only, alike fingers merged), with the inductors as schematics. Every figure is from `signoff run signoff/prairie_lna.toml` in the CI run (`bash .ci/run`) of this
revision on a clean clone.

| parameter | conditions | min | typ | max | unit | from | run |
|---|---|---|---|---|---|---|---|
| voltage gain | 2.44 GHz, V(rfout) over V(rfin) at the matched pin, limit 14 to 20 | 15.89 | 17.68 | 18.75 | dB | extracted | `sp` |
| voltage gain, mismatch | 2.44 GHz, tt_27C_1v20, 20 fixed-seed samples | 17.49 | | 17.83 | dB | extracted | `sp` |
| noise figure | worst over 2.40 to 2.48 GHz, limit 4.0 | 1.70 | 2.35 | 3.24 | dB | extracted | `noise` |
| input reflection S11 | worst over 2.40 to 2.48 GHz, limit −9 | −13.3 | −13.3 | −11.5 | dB | extracted | `sp` |
| Rollett K | least over 0.1 to 10 GHz, limit > 1 | 7.6 | 9.1 | 11.2 | | extracted | `sp` |
| input IIP3 | tones at 2.44 and 2.46 GHz, −30 dBm each, limit ≥ −12 | 0.65 | 3.95 | 5.50 | dBm | model | `model` |
| input IIP3 on the transistors | the same tones on lna_afe behind the pad, IM3 slope 3.00 to 3.04 dB/dB | 0.81 | 4.02 | 5.45 | dBm | extracted | `model` (twotone deck) |
| model IIP3 against the transistors | limit 1 | 0.050 | 0.075 | 0.160 | dB | model and extracted | `model` |
| input P1dB | 2.44 GHz, tt_27C_1v20 | | −7.2 | | dBm | extracted | `p1db` |
| supply power | test mode off, tt_27C_1v20, limit 10 | | 6.14 | | mW | extracted | `power` |
| model against transistors | \|model gain − lna_afe gain\| at 2.44 GHz, limit 1 | 0.003 | 0.003 | 0.078 | dB | model and extracted | `model` |
| whole chain tone gain | transient from power-up, −30 dBm, sequencer in the loop | 15.75 | 17.58 | 18.70 | dB | extracted | `chain` |
| detector fit error | zeroed reading, −40 to −25 dBm, limit 1.5 | 0.017 | 0.017 | 0.048 | dB | extracted | `det` |
| zeroed reading | −30 dBm at 2.44 GHz, chain | 2.0 | 4.8 | 10.5 | mV | extracted | `chain` |
| BIAS reading (vbmon) | end of the BIAS dwell, chain | 0.679 | 0.758 | 0.852 | V | extracted | `chain` |
| BIAS reading against vbmon | limit 5 | 0.038 | 0.054 | 0.056 | mV | extracted | `chain` |
| ZERO reading (detector offset) | end of the ZERO dwell, chain | 0.190 | 0.235 | 0.244 | V | extracted | `chain` |
| dcout in mission mode | undriven after power-up, limit 50 | 1.57 | 1.68 | 4.10 | mV | extracted | `chain` |
| test mux Ron at vbmon's levels | limit 20 | 0.53 | 1.17 | 9.98 | kOhm | extracted | `mux` |
| test mux Ron at vdet's levels | limit 2 | 0.21 | 0.32 | 0.69 | kOhm | extracted | `mux` |
| test mux off leakage | both selects low, limit 1 (unmet) | 0.001 | 0.25 | **20.6** | nA | extracted | `mux` |
| sequencer bench failures | tester's sequence, stopped-clock exits, clockless power-up, en low in every state | | 0 | | | RTL with the model | `seq` |
| sequencer unknown outputs | reset test, RTL and synthesised netlist | | 0 | | | RTL and gates | `seq` |
| sequencer setup slack | 10 MHz, slow and fast Liberty, 5 % derate | | 39.4 | | ns | routed | `flow` |
| sequencer hold slack | slow and fast Liberty, 5 % derate | | 0.121 | | ns | routed | `flow` |
| sequencer routing violations | | | 0 | | | routed | `flow` |

Bypass (en high, bypass high) and power-down (en low):

| parameter | conditions | min | typ | max | unit | from | run |
|---|---|---|---|---|---|---|---|
| bypass voltage gain | 2.44 GHz, the gain row's definition, limit −6 to 4 | −2.48 | −1.43 | −1.09 | dB | extracted | `sp_bypass` |
| gain step | high gain less bypass at 2.44 GHz | 18.4 | 19.1 | 19.8 | dB | extracted | `sp`, `sp_bypass` |
| bypass S11 | worst over 2.40 to 2.48 GHz, limit −9 | −17.5 | −12.9 | −10.0 | dB | extracted | `sp_bypass` |
| bypass Rollett K | least over 0.1 to 10 GHz, limit > 1 | 4.47 | 4.70 | 5.08 | | extracted | `sp_bypass` |
| bypass noise figure | worst over 2.40 to 2.48 GHz, limit 12 | 8.82 | 10.17 | 11.45 | dB | extracted | `noise_bypass` |
| bypass input P1dB | 2.44 GHz, tt_27C_1v20, limit −5 (aim 0) | | 9.2 | | dBm | extracted | `p1db_bypass` |
| bypass IIP3, model | tones at 2.44 and 2.46 GHz, −20 dBm each, limit ≥ 5 | 16.2 | 18.7 | 19.1 | dBm | model | `model` |
| model against transistors in bypass | \|model gain − lna_afe gain\| at 2.44 GHz, limit 1 | 0.014 | 0.047 | 0.126 | dB | model and extracted | `model` |
| bypass supply power | tt_27C_1v20, iref's 0.12 mW included, limit 0.3 | | 0.142 | | mW | extracted | `power_bypass` |
| vbmon's move into bypass | the mirror stays biased, limit 10 | 0.18 | 0.31 | 0.51 | mV | extracted | `lna_bias` |
| gain step settling | −30 dBm tone within 0.5 dB of final after bypass's edge, worse direction, limit 0.5 | 0.046 | 0.049 | 0.089 | us | extracted | `step` |
| power-down supply current | iref off, its 1 MOhm on vdd, limit 1 | 0.007 | 0.007 | 0.136 | uA | extracted | `pd` |
| power-down supply current | a kit pMOS reference of about 100 uA left on, its draw included, limit 1 | 0.007 | 0.007 | 0.139 | uA | extracted | `pd` |
| wake-up time | en and iref rising together, −30 dBm tone within 0.5 dB of final, limit 1 | 0.36 | 0.37 | 0.45 | us | extracted | `wake` |
| power-down in the test mode | supply current with test_en still high, limit 10 | 0.016 | 0.017 | 0.110 | uA | extracted | `chain` |

The mux's off leakage at ff_85C_1v08 misses its 1 nA budget and is out of reach after four recorded
attempts (Design failures); through the tester's 10 MOhm it moves an undriven pin by 0.2 V at most, and
it does not touch the RF path. signoff labels every RF row "met on the schematic" because ind_q10 has
no layout; lna_core, lna_bias, lna_det and lna_mux are the extracted netlists in those runs. The
bypass path is passive, so its input P1dB is set by the ESD diodes and the switches' junctions; it is
held at typical only.

## Typical curves

Made by `make curves` from the bench output of the sign-off run (`rfpost/curves.py`), extracted blocks
at the five corners.

![gain and S11](curve_sparams.png)

The voltage gain is the gain row's definition, V(rfout) over the voltage at the matched rfin pin, from the
S-parameters with port 2 referred to 2 kOhm and the 150 fF kept. The grey band is 2.40 to 2.48 GHz.

![noise figure](curve_nf.png)

![detector](curve_detector.png)

The zeroed reading V(ZERO) − V(SIGNAL) at dcout against the available input power, as the `det` bench
reads it through the mux and the 5 pF pad. It follows a square law (1 dB per dB) within 0.05 dB at every
corner. Its spread over the corners is mostly temperature and supply, which the tester sets. At −40 dBm
the reading is 0.2 to 1.2 mV, so a voltmeter needs about 10 uV of resolution there; the screen reads at
−30 dBm (2 to 12 mV over the corners).

![gain over corners](curve_corners.png)

![modes](curve_modes.png)

High gain (solid) beside bypass (dashed) at the five corners, and the tone gain at typical after
bypass's edges and after en and iref rise together from power-down, from the `sp`, `sp_bypass`, `step`
and `wake` benches. The short dips at bypass's edges are the switches changing over; the gain is within
0.5 dB of its final value 0.05 us after either edge at typical.

## Noise contributions

Each contributor's share of the noise figure at 2.44 GHz, from the `noise_split` bench (`make
noise-split`, extracted blocks). A share is the noise figure in dB times the contributor's fraction of the
added output noise power, so the shares add up to the noise figure.

| contributor | tt_27C_1v20 (dB) | ss_85C_1v08 (dB) |
|---|---|---|
| M1 | 0.883 | 1.348 |
| Lg's loss (ind_q10, Q = 10) | 0.634 | 0.678 |
| tank resistor Rt | 0.478 | 0.725 |
| Lt's loss | 0.154 | 0.221 |
| Ls's loss | 0.053 | 0.055 |
| M2, the cascode | 0.035 | 0.057 |
| other bias devices (the mirror's bleed, the power-down shunt, the mode logic) | 0.027 | 0.021 |
| Riso, M1's gate feed | 0.024 | 0.029 |
| other core devices (the bypass path's off switches and resistors, the bleeds, Rnw) | 0.017 | 0.028 |
| supply, reference, pad and ESD | 0.009 | 0.012 |
| MIM capacitors' loss | 0.006 | 0.008 |
| detector | 0.0001 | 0.0002 |
| the rest | < 0.001 | < 0.001 |
| noise figure at 2.44 GHz | 2.319 | 3.183 |

M1 and the input inductor's loss dominate. The tank (Rt with Lt's loss) is the third line, which is why
Ls is kept at 0.8 nH and the core current at 5.3 mA. Riso (20 kOhm or more) costs about 0.03 dB, and the
bypass path's parts, off in high gain, about 0.02 dB. The figures are from `make noise-split` on this
revision.

In bypass the path is passive and its noise figure is its loss: the tank's own resistance, the path's
load, is the largest share, then Rser and the on switches. The switch gates are fed through 20 kOhm, so
the mode logic's channel noise does not reach the path (Design failures).

## Test mode

### States

| state | state[1:0] | dcout | det_en | the tester |
|---|---|---|---|---|
| IDLE | 00 | high impedance | 0 | mission mode |
| BIAS | 01 | vbmon, the mirror's gate | 1 | no tone |
| ZERO | 10 | vdet, the detector with no signal | 1 | no tone |
| SIGNAL | 11 | vdet with the tone | 1 | tone at −30 dBm, 2.44 GHz |

test_en rising enters BIAS after the reset synchroniser's release (two clocks) and one more clock. Each
`step` strobe is synchronised and advances one state: BIAS, ZERO, SIGNAL, then BIAS again. A select
closes one clock after its state is entered and opens as the state is left, so between vbmon and vdet
there is always one clock with both gates open. det_en, sel_bias and sel_det are gated by test_en, so
test_en low returns the macro to mission mode at once, with or without a clock. test_en low, en low and
rst_n low also clear the state and the synchronisers, so the next test starts in BIAS.

Timing, at the 10 MHz clock: test_en high enters BIAS on the third rising clock edge (the clear's
release through two flops, then the state), and sel_bias closes on the fourth. A step strobe is taken
on the third rising edge after it rises (two synchroniser flops and the edge detector); hold step high
for at least two clocks and low for at least two between strobes. The chain bench holds each strobe
for four clocks.

The sequencer is 37 cells of sg13g2_stdcell, routed by the kit's OpenROAD flow on a 56 by 56 um block
with its own supply grid on Metal1, Metal4 and Metal5 (`make flow`): no routing or antenna violation,
setup slack 39.4 ns and hold slack 0.121 ns, the worse of its slow (1.08 V, 125 °C) and fast (1.32 V,
−40 °C) Liberty with a 5 % derate (`flow` bench). Its self-checking bench around the model runs the
tester's sequence with dcout checked in every state, test_en dropped with the clock stopped in BIAS,
ZERO and SIGNAL, a new test started with the clock still stopped (it must start in BIAS), a
power-up with no clock, en dropped in every state with the clock running and stopped, en pulses of 3 to
400 ns at any clock phase, and a wake into BIAS with test_en held high; the reset test runs the RTL and the synthesised netlist and counts unknown
outputs (`seq` bench: 0 failures, 0 unknowns). In the `chain` bench the synthesised netlist runs in
Icarus through ngspice's d_cosim and drives lna_afe's selects through kit buffers as transistors; the
states read back 01, 10 and 11 at the three readings at every corner.

### Procedure

1. Apply vdd, iref and clk, hold en high, bypass low, rst_n high and test_en low. The amplifier is in
   mission mode at high gain. en must stay high for the whole test: en low clears the sequencer and
   opens the mux.
2. Raise test_en. Wait until state reads 01 (BIAS), then for the BIAS dwell, and read dcout. The reading
   is the mirror's gate voltage. A reading outside 0.60 to 0.95 V (the five corners read 0.68 to 0.86 V in the `chain` bench; the limit adds 80 mV either side, since vbmon's mismatch spread is not simulated) means the bias has failed (a missing
   iref reads near 0 V).
3. Strobe step. Wait until state reads 10 (ZERO), with the tone off, then for the ZERO dwell, and read
   dcout as V(ZERO).
4. Turn on the tone at −30 dBm available power at 2.44 GHz, strobe step, wait until state reads 11
   (SIGNAL), then for the SIGNAL dwell, and read dcout as V(SIGNAL).
5. The zeroed reading is V(ZERO) − V(SIGNAL). It is positive, because the detector's output falls with
   input power. A change of the wrong sign fails the die. Compare the zeroed reading with the high-gain
   screen limits below.
6. Still in SIGNAL, raise bypass and step the tone to −11 dBm, wait the SIGNAL dwell, and read dcout as
   V(SIGNAL_BYPASS). The bypass gain step is about 19 dB below high gain, so the tank sits near the
   amplitude of step 4. V(ZERO) − V(SIGNAL_BYPASS) is compared with the bypass screen limits below,
   which hold only with 1 ohm between the supply and vdd.
7. Turn off the tone, drop bypass and drop test_en. The macro returns to mission mode at once.

### Dwell times

Each dwell is counted from the state change (the mux closing one clock later is included), and leaves the
reading within 0.1 mV of its final value, counting the charge left on the pin by the previous state.

| reading | with the 5 pF pad | with a tester of up to 100 pF | shown by |
|---|---|---|---|
| BIAS, entered from a pin at 0 V | 1.2 us | 4 us | `bias_read` row tester_bias_settle: 3.08 us worst (ss_85C_1v08, extracted) |
| ZERO, after BIAS | 1.2 us | 2 us | `mux` row tester_settle: 1.29 us worst (ss_m40C_1v08) |
| SIGNAL, after ZERO | 0.4 us | 2 us | `det` (5 pF) and `mux` (100 pF) |
| SIGNAL_BYPASS, after SIGNAL | 0.4 us | 2 us | `screen` (5 pF); with 100 pF as SIGNAL, whose step on the pin is larger |

The detector's own settling is included in the SIGNAL dwell: the `det` bench reads each level 0.4 us
after it is applied.

### Screen limits

From `make screen` (`doc/screen.md`): 180 runs of the `screen` bench at the tester's conditions (27 °C,
1.2 V), the process corners tt, ss, ff, sf and fs and the resistor and capacitor corners at typical
devices, 20 fixed-seed mismatch samples each, on the extracted core, bias and detector with the
inductors and the mux as schematics. Each run reads ZERO, SIGNAL (−30 dBm, high gain) and SIGNAL_BYPASS
(−11 dBm, bypass high) through the pad and takes both gain figures from the same mismatch draw, so
S11's share of the reading is in the spread.

| step | zeroed reading | lower limit | upper limit | predicted gain at the limits |
|---|---|---|---|---|
| high gain | V(ZERO) − V(SIGNAL) | 2.45 mV | 7.83 mV | 14.47 to 19.53 dB |
| bypass | V(ZERO) − V(SIGNAL_BYPASS) | 1.91 mV | 15.84 mV | −5.59 to 3.59 dB |

The predicted gain is a + 10·log10(reading / 1 mV), the detector's square law, with a = 10.587 dB at
high gain and −8.409 dB in bypass. Its worst error over all the runs is 0.473 dB at high gain and
0.412 dB in bypass (0.142 and 0.132 dB rms), and the limits take the worst error as guard band. Over the
process corners alone the worst error is 0.246 and 0.241 dB, over the resistor corners 0.473 and
0.412 dB and over the capacitor corners 0.339 and 0.338 dB. Every simulated sample lies inside both
pairs of limits (readings 3.94 to 6.39 mV at high gain and 4.35 to 5.89 mV in bypass). The limits hold
at 27 °C and 1.2 V only, because the reading moves with temperature and supply.

The bypass limits and their guard band hold only with 1 ohm between the supply and vdd, as in the
`screen` bench, where the law was fitted. ZERO is read in high gain, when the core's current drops about
5 mV across that resistor and vdet follows the supply down. In bypass the drop goes and vdet rises with
vdd, which comes off V(ZERO) − V(SIGNAL_BYPASS); the bypass law was fitted with that shift in the
reading. With a stiffer supply the reading is larger for the same gain, the predicted bypass gain is too
high, and the bypass limits pass dies whose bypass gain is below −6 dB. The high-gain reading takes ZERO
and SIGNAL both in high gain, so the supply's resistance barely moves it.

The law and its worst errors come from an earlier revision, recorded before the core gained its ratings'
devices (Msh, Cnw, Cg1) and was redrawn for assembly, and they are not refitted. On this revision the
high-gain error exceeds the 0.473 dB guard band at typical devices with the capacitors at their bcs
corner: there the gain rises while the match at the pin and the detector's conversion fall, so the
reading barely moves and the upper limit can pass dies just above 20 dB. It also exceeds the guard band at
typical devices with the resistors at their bcs corner.

Row `screen_law` of the sign-off holds the recorded law (`screen/law.toml`) in CI: the `screen` bench at
the five corners' processes and passives, at 27 °C and 1.2 V and with 1 ohm between the supply and vdd,
predicts each run's own gain within 0.5 dB in both steps, and each run's readings lie within the limits
(rows `screen_pass` and `screen_pass_bypass`). On this revision the rows read a worst error of 0.45 dB
at high gain and 0.37 dB in bypass over the five corners, within the guard bands, with every reading
within the limits. So a passing die has a gain of 14 to 20 dB at the five sign-off corners' processes
and passives, the conditions these rows cover, and there, with 1 ohm between the supply and vdd, a
bypass gain of −6 to 4 dB.

## Layout

| lna_core | lna_bias | lna_det | lna_mux |
|---|---|---|---|
| ![lna_core](lna_core.png) | ![lna_bias](lna_bias.png) | ![lna_det](lna_det.png) | ![lna_mux](lna_mux.png) |

| block | area | LU.b, farthest N+ from a substrate tie (rule 20 um) | least space beside a wide line |
|---|---|---|---|
| lna_core | 19,975 um² | 2.48 um | Metal1 0.420, Metal2 0.300, Metal3 0.550, Metal4 1.00, Metal5 0.600 um (0.600 beside Metal5 over 10 um) |
| lna_bias | 2,812 um² | 2.70 um | Metal1 0.240 um |
| lna_det | 2,303 um² | 10.95 um | Metal1 3.09, Metal2 1.57, Metal5 1.00 um |
| lna_mux | 75 um² | 2.70 um | no wide lines |

The figures are printed by the layout scripts (`make layouts`). The wide-line rules are 0.22 um beside
Metal1 lines wider than 0.3 um, 0.24 um beside Metal2 to Metal5 lines wider than 0.39 um over a run above
1 um (0.6 um where width and run pass 10 um) and 5 um on TopMetal2; a space wider than 20 um is not
reported. lna_bias is drawn to sit at lna_core's right edge, M3 and M4 as one period of M1's and M2's row
between ten dummy fingers a side. vg, vcas, byp, byp_n, vdd and vss meet on that edge at the same heights
and layers, which `tests/test_abutment.py` checks on the two GDS placed side by side. Each block passes the kit's DRC deck and LVS in
its own configuration.

In lna_core, M1 and M2 share the x diffusion in one row, M1's gate bars are fed from both ends through
2 × 2 TopVia1 stacks, and contacted ptap rings surround the transistor row, Cb, Cex and Cblk. The bypass
switches S1 and S2 stand on either side of Cblk, with Rser, the bleeds and the gate resistors below it,
Cg1 and Cnw beside them and S2 in a well of its own (net nw). The DC paths carry at most half the kit's
current limit (TopVia1 12 cuts for 5.5 mA against 16.8 mA); the src pin sits under the middle of the row.
The runs from the g, src and tank pins into the core add 0.004, 0.038 and 0.144 nH, which `lna_afe`
carries in series with the inductors outside the macro (Ls 0.762 nH and Lt 2.856 nH, so 0.8 and 3 nH in
all).

![lna_seq](lna_seq.png)

lna_seq, routed by the kit's OpenROAD flow: 56 by 56 um (3,136 um²) with 37 cells, made by `make
pictures` from the flow's GDS. The sign-off counts its routing violations from the detailed router. The
kit's DRC deck (`run_drc.py`, density left out, since the block is filled with the macro around it) was
run by hand once on this GDS and reported no violation; it is not part of the `flow` bench, where it did
not end within the bench's 30 minutes under signoff although it takes one minute from a shell.

## Model

`model/lna_model.sv` is a real-number SystemVerilog model of the whole macro, sampled every 25 ps:

- amplifier: i = a1·(x + a3·x³) with a1 = 10^(GAIN_DB/20), x the voltage at the matched rfin pin plus
  input noise, into a bandpass H(s) = (w0/Q)·s / (s² + (w0/Q)·s + w0²) (bilinear, prewarped at F0_HZ);
  rfout is its output and the tank is TANK_OVER_OUT times rfout;
- noise: a seeded Gaussian source at the pin with (10^(NF_DB/10) − 1)·k·T0·Rs per hertz;
- detector: vdet = DET_OFFSET_V + DET_K_PER_V2·A², A the tank amplitude through a DET_TAU_S envelope;
- test mux: dcout charged through the closed gate (vbmon in BIAS, vdet in ZERO and SIGNAL) into the pad
  and the tester's 10 MOhm.

The `model` bench fits its parameters at each corner from block simulations: lna_core with its three
ind_q10 alone into lumped loads (150 fF || 2 kOhm at rfout, and at the tank the detector's input
capacitance measured on lna_det alone) for the bandpass, a3 (from the fundamental of a single-tone sweep
of −40 to −15 dBm) and the noise figure; lna_det alone for its law. It then runs the model in Icarus
with two tones for the IIP3 and one tone for the gain, which it holds against the whole lna_afe by the
gain row's definition (review R7: the two sides come from different networks).

| parameter | tt_27C_1v20 | ss_85C_1v08 | ss_m40C_1v08 | ff_m40C_1v32 | ff_85C_1v08 | unit |
|---|---|---|---|---|---|---|
| GAIN_DB | 18.04 | 17.03 | 18.44 | 18.77 | 18.26 | dB |
| F0_HZ | 2.356 | 2.287 | 2.290 | 2.430 | 2.286 | GHz |
| Q_LOADED | 4.13 | 4.27 | 4.28 | 4.07 | 4.36 |  |
| TANK_OVER_OUT | 1.082 | 1.074 | 1.075 | 1.091 | 1.074 |  |
| PIN_OVER_MATCHED (\|1 + S11\|) | 0.803 | 0.799 | 0.832 | 0.805 | 0.825 |  |
| A3_PER_V2 | −8.19 | −14.62 | −16.04 | −5.79 | −9.77 | 1/V² |
| NF_DB | 2.32 | 3.21 | 2.03 | 1.67 | 2.91 | dB |
| GAIN_BYPASS_DB | −1.32 | −1.77 | −0.88 | −1.00 | −1.06 | dB |
| F0_BYPASS_HZ | 2.400 | 2.316 | 2.328 | 2.491 | 2.327 | GHz |
| Q_BYPASS | 3.65 | 3.54 | 3.97 | 3.75 | 3.88 |  |
| PIN_OVER_MATCHED_BYPASS | 0.912 | 0.927 | 0.891 | 0.930 | 0.901 |  |
| A3_BYPASS_PER_V2 | −0.214 | −0.197 | −0.200 | −0.240 | −0.387 | 1/V² |
| NF_BYPASS_DB | 10.21 | 11.50 | 9.61 | 8.86 | 11.48 | dB |
| DET_OFFSET_V | 0.236 | 0.234 | 0.191 | 0.245 | 0.214 | V |
| DET_K_PER_V2 | −1.09 | −0.71 | −1.66 | −1.80 | −0.76 | 1/V² |
| VBMON_V | 0.758 | 0.817 | 0.852 | 0.714 | 0.679 | V |
| IIP3 (model) | 3.95 | 1.41 | 0.65 | 5.50 | 2.88 | dBm |
| IIP3 (transistors, twotone deck) | 4.02 | 1.57 | 0.81 | 5.45 | 3.03 | dBm |
| bypass IIP3 (model) | 18.7 | 18.9 | 19.1 | 18.0 | 16.2 | dBm |
| model gain − lna_afe gain, high gain / bypass | 0.003 / 0.047 | 0.070 / 0.125 | 0.072 / 0.126 | 0.012 / 0.014 | 0.078 / 0.125 | dB |

The model's a3 comes from a two-tone run of the core alone at the corner (−30 dBm a tone, the geometric
mean of the two IM3 products over their nearer tones), since a cubic fitted to the magnitude of
single-tone compression misses the AM-PM and read the IIP3 1 to 2 dB high. Its pin is driven at half
the source's EMF times \|1 + S11\| at 2.44 GHz from lna_afe's own S-parameters, which carry the pad. The
model has en and bypass inputs: bypass switches to the bypass parameters, fitted from the core alone
with bypass high (a3 from two tones at −20 dBm, assumed compressive); en low gives no output and turns
the detector and the mux off. The mode changes settle with first-order time constants of 10 ns (bypass)
and 122 ns (wake-up), set at typical from the `step` and `wake` benches, not fitted per corner. The
core-alone fit does not include the pad, and its bandpass centre sits at 2.29 to 2.43 GHz: the redrawn
core's tank carries the bypass switch S2's drain and 109 fF of wiring. The gain at 2.44 GHz, which the
rows read, holds within 0.13 dB of the whole lna_afe in both modes at every corner.

The model's defaults are the tt_27C_1v20 column. `make model-records` runs it over a power sweep of
one and two tones and writes `doc/model_records.md` with the plot below; the transistors compress at
−7.2 dBm of available power (`p1db`, with the pad).

![model tones](model_tones.png)
