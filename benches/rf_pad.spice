* rf_pad, the chip's RF bond pad at rfin with its ESD pair
.subckt rf_pad pad vdd vss
Xesdp vdd pad vss diodevdd_2kv                        ; pad to vdd, 30 fF at zero bias
Xesdn vdd pad vss diodevss_2kv                        ; vss to pad, 33 fF at zero bias
Cpad pad vss 94.6f                                    ; the kit's bondpad PCell at its defaults, Magic's extraction (make pad)
.ends rf_pad
