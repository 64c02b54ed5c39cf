* pad_cap: the kit's bondpad alone, for its extracted capacitance
.subckt pad_cap pad vss
.ends
