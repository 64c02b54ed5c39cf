* lna_det, estimated wire loads for schematic runs
Xwin in   vss cparasitic c=2f                         ; tank tap to Cd
Xwdf df   vss cparasitic c=2f                         ; filter to the follower
Xwvd vdet vss cparasitic c=10f                        ; follower to the block edge
