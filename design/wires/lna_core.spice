* lna_core, estimated wire loads for schematic runs
Xwg  vg    vss cparasitic c=10f                       ; gate bus across 106 fingers
Xws  src   vss cparasitic c=10f                       ; source bus to Ls
Xwx  x     vss cparasitic c=5f                        ; M1-M2 strap
Xwt  tank  vss cparasitic c=10f                       ; tank bus
Xwo  rfout vss cparasitic c=10f                       ; Cc to the block edge
