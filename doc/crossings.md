# Crossings

The five locked corners are the sign-off. The ranges of the specification (1.08 to 1.32 V, -40 to
85 C, every process skew) allow further crossings, and each block's shortest bench was run once at
those listed below, outside CI. Every run uses the netlists of the sign-off: lna_core, lna_bias and
lna_det extracted from their layouts with the fingers merged, ind_q10 and lna_mux as schematics, and the
RF pad with its ESD pair at rfin. The modes' benches (bypass and power-down) run at every crossing too.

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
recorded here, on the revision with the pad, the redrawn core and bias and the modes, took 7 min 7 s on
this machine (the `signoff run` part; the per-bench tables below are read from its bench output). That `signoff run` ends SIGNOFF FAIL as expected: a
configuration of kind analog asks for a layout of every cell, and ind_q10 and lna_mux are not drawn, so
each row is judged in its item on the netlists as simulated (named ".../schematic" by signoff, since two
of the cells are schematics). The project's pending rows, keyed to the sign-off's configuration, are
reported there as unused.

## Verdicts

Every row holds at every crossing except the mux's off leakage, which is the finding already recorded
at ff_85C_1v08 and listed in `signoff/pending` as out of reach. Its misses at the crossings are
7.96 nA at sf_85C_1v08, 6.42 nA at fs_85C_1v08 and 3.46 nA at tt_85C_1v20, against 1 nA. No block
stopped working in either gain step or in power-down, so no new row or mend came out of the crossings.
The tightest figures are high-gain S11 at ss_85C_1v08_bcs (-11.0 dB) and bypass NF at fs_85C_1v08
(10.8 dB).

| block | bench | row | limit | worst over the crossings | verdict |
|---|---|---|---|---|---|
| lna_core with its inductors | sp | gain | 14 to 20 dB | 16.80 to 18.56 dB | met |
| lna_core with its inductors | sp | s11 | at most -9 dB | -11.03 dB (ss_85C_1v08_bcs) | met |
| lna_core with its inductors | sp | k | above 1 | 7.86 (ff_m40C_1v32) | met |
| lna_core with its inductors | noise | nf | at most 4.0 dB | 2.79 dB (ss_85C_1v08_bcs) | met |
| lna_bias | lna_bias | mirror_current | 5.0 to 5.5 mA | 5.39 to 5.45 mA | met |
| lna_det | lna_det | det_law_fit | at most 1.5 dB | 0.145 dB (ss_m40C_1v32) | met |
| lna_mux | mux | mux_ron_vbmon | at most 20 kOhm | 4.05 kOhm (sf_m40C_1v08) | met |
| lna_mux | mux | mux_ron_vdet | at most 2 kOhm | 0.61 kOhm (ss_85C_1v08_bcs) | met |
| lna_mux | mux | mux_ioff | at most 1 nA | 7.96 nA (sf_85C_1v08) | missed at three crossings |
| lna_bias and lna_mux | bias_read | tester_bias_settle | at most 4 us | 3.06 us (ss_85C_1v08_bcs) | met |
| bypass path | sp_bypass | bypass_gain | -6 to 4 dB | -1.95 to -1.03 dB | met |
| bypass path | sp_bypass | bypass_s11 | at most -9 dB | -11.17 dB (ss_m40C_1v32) | met |
| bypass path | sp_bypass | bypass_k | above 1 | 4.26 (ff_m40C_1v32) | met |
| bypass path | noise_bypass | bypass_nf | at most 12 dB | 10.80 dB (fs_85C_1v08) | met |
| bypass path and mode logic | step | bypass_step | at most 0.5 us | 0.072 us (ss_85C_1v08_bcs) | met |
| power-down | pd | pd_current | at most 1 uA | 0.095 uA (fs_85C_1v08) | met |
| power-down | pd | pd_current_iref_on | at most 1 uA | 0.095 uA (fs_85C_1v08) | met |
| power-down | wake | wake | at most 1 us | 0.44 us (ss_m40C_1v32) | met |

The sp, noise, bias_read and modes' benches run on the whole lna_afe, so they load each block with the
others.

## Figures by crossing

### sp

| crossing | gain (dB) | S11 worst (dB) | K least |
|---|---|---|---|
| tt_27C_1v20 | 17.774 | -14.143 | 9.5649 |
| ss_m40C_1v32 | 17.894 | -15.936 | 10.228 |
| sf_m40C_1v08 | 17.781 | -14.053 | 9.6358 |
| sf_85C_1v08 | 17.416 | -12.689 | 10.035 |
| fs_m40C_1v08 | 17.863 | -14.547 | 9.4267 |
| fs_85C_1v08 | 17.526 | -13.158 | 9.7381 |
| tt_m40C_1v20 | 17.918 | -14.808 | 9.4501 |
| tt_85C_1v20 | 17.579 | -13.354 | 9.7613 |
| ss_85C_1v08_bcs | 16.804 | -11.025 | 10.031 |
| ff_m40C_1v32 | 18.557 | -13.104 | 7.8607 |

### noise

| crossing | NF worst (dB) |
|---|---|
| tt_27C_1v20 | 2.1962 |
| ss_m40C_1v32 | 1.7842 |
| sf_m40C_1v08 | 1.8021 |
| sf_85C_1v08 | 2.7779 |
| fs_m40C_1v08 | 1.7424 |
| fs_85C_1v08 | 2.6781 |
| tt_m40C_1v20 | 1.7168 |
| tt_85C_1v20 | 2.6497 |
| ss_85C_1v08_bcs | 2.789 |
| ff_m40C_1v32 | 1.5791 |

### lna_bias

| crossing | core current (mA) | vbmon (V) | vbmon move into bypass (mV) |
|---|---|---|---|
| tt_27C_1v20 | 5.4173 | 0.76367 | 0.34029 |
| ss_m40C_1v32 | 5.4008 | 0.84206 | 0.28048 |
| sf_m40C_1v08 | 5.3937 | 0.82931 | 0.49968 |
| sf_85C_1v08 | 5.4156 | 0.78796 | 0.53653 |
| fs_m40C_1v08 | 5.3921 | 0.76576 | 0.41364 |
| fs_85C_1v08 | 5.4237 | 0.71855 | 0.44984 |
| tt_m40C_1v20 | 5.3999 | 0.79096 | 0.32495 |
| tt_85C_1v20 | 5.4357 | 0.74411 | 0.35931 |
| ss_85C_1v08_bcs | 5.4113 | 0.82261 | 0.59354 |
| ff_m40C_1v32 | 5.4499 | 0.71947 | 0.20342 |

### lna_det

| crossing | fit error (dB) | vdet, no tone (V) | zeroed at -40 dBm (mV) | zeroed at -25 dBm (mV) |
|---|---|---|---|---|
| tt_27C_1v20 | 0.05018 | 0.25133 | 3.0546 | 91.82 |
| ss_m40C_1v32 | 0.1447 | 0.20735 | 5.3244 | 149.47 |
| sf_m40C_1v08 | 0.12845 | 0.18543 | 4.3369 | 123.25 |
| sf_85C_1v08 | 0.038893 | 0.2451 | 2.0585 | 62.526 |
| fs_m40C_1v08 | 0.099612 | 0.20857 | 4.4483 | 128.87 |
| fs_85C_1v08 | 0.038116 | 0.26523 | 2.1078 | 64.064 |
| tt_m40C_1v20 | 0.090342 | 0.21917 | 4.4666 | 130.21 |
| tt_85C_1v20 | 0.035319 | 0.28126 | 2.1256 | 64.768 |
| ss_85C_1v08_bcs | 0.030619 | 0.24975 | 1.5878 | 48.605 |
| ff_m40C_1v32 | 0.087184 | 0.25443 | 5.2891 | 154.11 |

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
| tt_27C_1v20 | 2.6778 | 0.76348 |
| ss_m40C_1v32 | 2.7631 | 0.84186 |
| sf_m40C_1v08 | 2.5772 | 0.82913 |
| sf_85C_1v08 | 2.7775 | 0.78776 |
| fs_m40C_1v08 | 2.8397 | 0.76556 |
| fs_85C_1v08 | 2.9586 | 0.71835 |
| tt_m40C_1v20 | 2.6092 | 0.79078 |
| tt_85C_1v20 | 2.7501 | 0.74392 |
| ss_85C_1v08_bcs | 3.0569 | 0.82239 |
| ff_m40C_1v32 | 2.2684 | 0.71932 |

### sp_bypass

| crossing | bypass gain (dB) | bypass S11 worst (dB) | bypass K least |
|---|---|---|---|
| tt_27C_1v20 | -1.1788 | -14.641 | 4.4936 |
| ss_m40C_1v32 | -1.0881 | -11.169 | 4.5528 |
| sf_m40C_1v08 | -1.1728 | -14.592 | 4.5093 |
| sf_85C_1v08 | -1.2238 | -14.705 | 4.623 |
| fs_m40C_1v08 | -1.1998 | -14.389 | 4.5748 |
| fs_85C_1v08 | -1.2571 | -14.502 | 4.7053 |
| tt_m40C_1v20 | -1.1494 | -14.559 | 4.4348 |
| tt_85C_1v20 | -1.203 | -14.684 | 4.5558 |
| ss_85C_1v08_bcs | -1.9452 | -20.434 | 4.7031 |
| ff_m40C_1v32 | -1.0324 | -20.863 | 4.2563 |

### noise_bypass

| crossing | bypass NF worst (dB) |
|---|---|
| tt_27C_1v20 | 9.8779 |
| ss_m40C_1v32 | 9.0723 |
| sf_m40C_1v08 | 8.9174 |
| sf_85C_1v08 | 10.695 |
| fs_m40C_1v08 | 8.999 |
| fs_85C_1v08 | 10.798 |
| tt_m40C_1v20 | 8.8502 |
| tt_85C_1v20 | 10.634 |
| ss_85C_1v08_bcs | 10.719 |
| ff_m40C_1v32 | 8.5509 |

### step

| crossing | bypass to high gain and back, worse settling (us) | bypass tone gain (dB) |
|---|---|---|
| tt_27C_1v20 | 0.04918 | -1.2862 |
| ss_m40C_1v32 | 0.052459 | -1.3315 |
| sf_m40C_1v08 | 0.065574 | -1.2791 |
| sf_85C_1v08 | 0.065574 | -1.3324 |
| fs_m40C_1v08 | 0.065574 | -1.3097 |
| fs_85C_1v08 | 0.065574 | -1.3685 |
| tt_m40C_1v20 | 0.04918 | -1.2562 |
| tt_85C_1v20 | 0.04918 | -1.3119 |
| ss_85C_1v08_bcs | 0.072131 | -1.952 |
| ff_m40C_1v32 | 0.036066 | -1.0102 |

### wake

| crossing | wake-up settling (us) |
|---|---|
| tt_27C_1v20 | 0.34754 |
| ss_m40C_1v32 | 0.43934 |
| sf_m40C_1v08 | 0.34426 |
| sf_85C_1v08 | 0.33115 |
| fs_m40C_1v08 | 0.34426 |
| fs_85C_1v08 | 0.33115 |
| tt_m40C_1v20 | 0.3541 |
| tt_85C_1v20 | 0.34098 |
| ss_85C_1v08_bcs | 0.26885 |
| ff_m40C_1v32 | 0.3377 |

### pd

| crossing | supply current, iref off (uA) | supply current, reference left on (uA) |
|---|---|---|
| tt_27C_1v20 | 0.0052146 | 0.0052157 |
| ss_m40C_1v32 | 0.015935 | 0.015932 |
| sf_m40C_1v08 | 0.0022218 | 0.0022239 |
| sf_85C_1v08 | 0.030633 | 0.031168 |
| fs_m40C_1v08 | 0.0024097 | 0.0024102 |
| fs_85C_1v08 | 0.094894 | 0.094905 |
| tt_m40C_1v20 | 0.0025225 | 0.0025233 |
| tt_85C_1v20 | 0.054278 | 0.054388 |
| ss_85C_1v08_bcs | 0.0094706 | 0.0094717 |
| ff_m40C_1v32 | 0.0062974 | 0.0063019 |

