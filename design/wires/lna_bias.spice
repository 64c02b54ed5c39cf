* lna_bias, estimated wire loads for schematic runs
Xwb  vbmon vss cparasitic c=5f                        ; mirror node
Xwv  vg    vss cparasitic c=5f                        ; Riso to the gate bus
