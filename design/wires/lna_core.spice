* lna_core: estimated wire loads, added inside the subcircuit by sp_schematic (the layout has its own)
Xwg  vg    vss cparasitic c=10f          ; M1 gate bus across 106 fingers
Xws  src   vss cparasitic c=10f          ; M1 source bus to the Ls pad
Xwx  x     vss cparasitic c=5f           ; M1-M2 shared diffusion strap
Xwt  tank  vss cparasitic c=10f          ; tank bus to Lt, Rt, Ct, Cc and the detector
Xwo  rfout vss cparasitic c=10f          ; rfout to the macro pin
