# Crossings

The five locked corners are the sign-off. The ranges of the specification (1.08 to 1.32 V, -40 to
85 C, every process skew) allow further crossings, and each block's shortest bench was run once at
those listed below, outside CI. Every run uses the netlists of the sign-off: lna_core, lna_bias and
lna_det extracted from their layouts with the fingers merged, ind_q10 and lna_mux as schematics.

| crossing | process | supply | temperature | passives | why |
|---|---|---|---|---|---|
| tt_27C_1v20 | tt | 1.20 V | 27 C | typical | reference |
| ss_m40C_1v32 | ss | 1.32 V | -40 C | wcs | slow and cold at the high supply |
| sf_m40C_1v08 | sf | 1.08 V | -40 C | typical | mux halves, detector follower |
| sf_85C_1v08 | sf | 1.08 V | 85 C | typical | mux halves, detector follower |
| fs_m40C_1v08 | fs | 1.08 V | -40 C | typical | mux halves, detector follower |
| fs_85C_1v08 | fs | 1.08 V | 85 C | typical | mux halves, detector follower |
| tt_m40C_1v20 | tt | 1.20 V | -40 C | typical | typical devices, cold |
| tt_85C_1v20 | tt | 1.20 V | 85 C | typical | typical devices, hot |
| ss_85C_1v08_bcs | ss | 1.08 V | 85 C | bcs | slow devices with fast passives |
| ff_m40C_1v32 | ff | 1.32 V | -40 C | bcs | fast extreme, needed by the configuration |

The configuration is `crossings/prairie_lna.toml`. The figures below are from `make crossings`, which
runs `signoff run crossings/prairie_lna.toml --only spec -v` for the verdicts and then
`signoff sim crossings/prairie_lna.toml BENCH --corner CROSSING` for each bench and crossing. The run
recorded here took 6 min 51 s on this machine. That `signoff run` ends SIGNOFF FAIL as expected: a
configuration of kind analog asks for a layout of every cell, and ind_q10 and lna_mux are not drawn, so
each row is judged in its item on the netlists as simulated (named ".../schematic" by signoff, since two
of the cells are schematics). The project's pending rows, keyed to the sign-off's configuration, are
reported there as unused.

## Verdicts

Every row holds at every crossing except the mux's off leakage, which is the finding already recorded
at ff_85C_1v08 and listed in `signoff/pending` as out of reach. Its misses at the crossings are
7.96 nA at sf_85C_1v08, 6.42 nA at fs_85C_1v08 and 3.46 nA at tt_85C_1v20, against 1 nA. No block
stopped working, so no new row or mend came out of the crossings.

| block | bench | row | limit | worst over the crossings | verdict |
|---|---|---|---|---|---|
| lna_core with its inductors | sp | gain | 14 to 20 dB | 16.29 dB (ss_85C_1v08_bcs) | met |
| lna_core with its inductors | sp | s11 | at most -9 dB | -13.24 dB (ss_85C_1v08_bcs) | met |
| lna_core with its inductors | sp | k | above 1 | 7.62 (ff_m40C_1v32) | met |
| lna_core with its inductors | noise | nf | at most 4.0 dB | 2.61 dB (sf_85C_1v08) | met |
| lna_bias | lna_bias | mirror_current | 5.0 to 5.5 mA | 5.35 to 5.43 mA | met |
| lna_det | lna_det | det_law_fit | at most 1.5 dB | 0.145 dB (ss_m40C_1v32) | met |
| lna_mux | mux | mux_ron_vbmon | at most 20 kOhm | 4.05 kOhm (sf_m40C_1v08) | met |
| lna_mux | mux | mux_ron_vdet | at most 2 kOhm | 0.61 kOhm (ss_85C_1v08_bcs) | met |
| lna_mux | mux | mux_ioff | at most 1 nA | 7.96 nA (sf_85C_1v08) | missed at three crossings |
| lna_bias and lna_mux | bias_read | tester_bias_settle | at most 4 us | 3.05 us (ss_85C_1v08_bcs) | met |

The sp, noise and bias_read benches run on the whole lna_afe, so they load each block with the others.

## Figures by crossing

### sp

| crossing | gain (dB) | S11 worst (dB) | K least |
|---|---|---|---|
| tt_27C_1v20 | 17.569 | -17.924 | 10.461 |
| ss_m40C_1v32 | 17.939 | -16.322 | 10.421 |
| sf_m40C_1v08 | 17.553 | -17.604 | 10.602 |
| sf_85C_1v08 | 17.227 | -15.464 | 11.843 |
| fs_m40C_1v08 | 17.648 | -18.505 | 10.187 |
| fs_85C_1v08 | 17.345 | -16.212 | 11.311 |
| tt_m40C_1v20 | 17.7 | -19.069 | 9.999 |
| tt_85C_1v20 | 17.396 | -16.599 | 11.13 |
| ss_85C_1v08_bcs | 16.286 | -13.243 | 11.768 |
| ff_m40C_1v32 | 18.02 | -15.95 | 7.6184 |

### noise

| crossing | NF worst (dB) |
|---|---|
| tt_27C_1v20 | 2.0687 |
| ss_m40C_1v32 | 1.7005 |
| sf_m40C_1v08 | 1.7062 |
| sf_85C_1v08 | 2.6133 |
| fs_m40C_1v08 | 1.6493 |
| fs_85C_1v08 | 2.5197 |
| tt_m40C_1v20 | 1.6219 |
| tt_85C_1v20 | 2.4879 |
| ss_85C_1v08_bcs | 2.5916 |
| ff_m40C_1v32 | 1.4815 |

### lna_bias

| crossing | core current (mA) | vbmon (V) |
|---|---|---|
| tt_27C_1v20 | 5.3888 | 0.76384 |
| ss_m40C_1v32 | 5.3738 | 0.84222 |
| sf_m40C_1v08 | 5.3506 | 0.82943 |
| sf_85C_1v08 | 5.3716 | 0.78811 |
| fs_m40C_1v08 | 5.363 | 0.76592 |
| fs_85C_1v08 | 5.3927 | 0.71878 |
| tt_m40C_1v20 | 5.3727 | 0.7911 |
| tt_85C_1v20 | 5.4061 | 0.7443 |
| ss_85C_1v08_bcs | 5.3624 | 0.82281 |
| ff_m40C_1v32 | 5.432 | 0.71962 |

### lna_det

| crossing | fit error (dB) | vdet, no tone (V) | zeroed at -40 dBm (mV) | zeroed at -25 dBm (mV) |
|---|---|---|---|---|
| tt_27C_1v20 | 0.050169 | 0.25133 | 3.0543 | 91.812 |
| ss_m40C_1v32 | 0.14468 | 0.20735 | 5.3241 | 149.47 |
| sf_m40C_1v08 | 0.12843 | 0.18543 | 4.3366 | 123.24 |
| sf_85C_1v08 | 0.038873 | 0.2451 | 2.0583 | 62.519 |
| fs_m40C_1v08 | 0.09959 | 0.20857 | 4.448 | 128.87 |
| fs_85C_1v08 | 0.038107 | 0.26523 | 2.1075 | 64.057 |
| tt_m40C_1v20 | 0.090327 | 0.21917 | 4.4663 | 130.21 |
| tt_85C_1v20 | 0.035334 | 0.28126 | 2.1253 | 64.761 |
| ss_85C_1v08_bcs | 0.030612 | 0.24975 | 1.5875 | 48.595 |
| ff_m40C_1v32 | 0.087175 | 0.25443 | 5.2888 | 154.1 |

### mux

| crossing | Ron at vbmon (kOhm) | Ron at vdet (kOhm) | off leakage (nA) | settling, 100 pF (us) |
|---|---|---|---|---|
| tt_27C_1v20 | 1.1705 | 0.32039 | 0.25339 | 1.0704 |
| ss_m40C_1v32 | 1.7447 | 0.25403 | 0.0025771 | 1.0223 |
| sf_m40C_1v08 | 4.0521 | 0.6031 | 0.018249 | 1.2447 |
| sf_85C_1v08 | 1.46 | 0.546 | 7.9634 | 1.219 |
| fs_m40C_1v08 | 3.9777 | 0.46529 | 0.013903 | 1.1629 |
| fs_85C_1v08 | 1.5565 | 0.44419 | 6.4201 | 1.1561 |
| tt_m40C_1v20 | 1.7262 | 0.32299 | 0.0086124 | 1.07 |
| tt_85C_1v20 | 0.91143 | 0.33555 | 3.4557 | 1.0829 |
| ss_85C_1v08_bcs | 2.9846 | 0.61285 | 0.32984 | 1.2608 |
| ff_m40C_1v32 | 0.53437 | 0.20782 | 0.11527 | 0.99025 |

### bias_read

| crossing | BIAS settling, 100 pF from 0 V (us) | BIAS reading (V) |
|---|---|---|
| tt_27C_1v20 | 2.6726 | 0.76365 |
| ss_m40C_1v32 | 2.7574 | 0.84202 |
| sf_m40C_1v08 | 2.5712 | 0.82924 |
| sf_85C_1v08 | 2.7715 | 0.78792 |
| fs_m40C_1v08 | 2.8342 | 0.76573 |
| fs_85C_1v08 | 2.9527 | 0.71858 |
| tt_m40C_1v20 | 2.6042 | 0.79092 |
| tt_85C_1v20 | 2.7449 | 0.74411 |
| ss_85C_1v08_bcs | 3.0509 | 0.82259 |
| ff_m40C_1v32 | 2.2637 | 0.71947 |
