* lna_det: estimated wire loads, added inside the subcircuit by sp_schematic (the layout has its own)
Xwin in   vss cparasitic c=2f           ; tank tap to Cd (same with det_en on or off)
Xwdf df   vss cparasitic c=2f           ; filter to the follower gate
Xwvd vdet vss cparasitic c=10f          ; vdet to the mux near the pad
