"""Where lna_core and lna_bias meet: lna_bias abuts lna_core's right edge, and M3's fingers continue M1's row."""

# M1's row in lna_core, in the core's own coordinates (um): the lower edge of its active area and the
# gate pitch. lna_bias draws M3 with the same finger width, length, orientation and row height, its
# active's lower edge at the same y in its own coordinates, so the two rows line up when the bias cell's
# origin sits on the core's lower right corner.
M1_ROW_Y0_UM = 10.0
FINGER_W_UM = 0.8
FINGER_L_UM = 0.13
