* lna_bias: estimated wire loads, added inside the subcircuit by sp_schematic (the layout has its own)
Xwb  vbmon vss cparasitic c=5f               ; mirror node to M3, Riso and the mux
Xwv  vg    vss cparasitic c=5f               ; Riso to the core's gate bus
