* ind_q10, a lumped spiral with Q = 10 at 2.44 GHz
.subckt ind_q10 a b l=1n
L1 a m {l}
R1 m b {6.2832*2.44e9*l/10}                           ; series loss, a plain R so .noise sees it
.ends ind_q10
