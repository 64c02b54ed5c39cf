"""Where lna_core and lna_bias meet: lna_bias abuts lna_core's right edge, and M3's fingers continue M1's row."""

# M1's row in lna_core, in the core's own coordinates (um): the lower edge of its active area and the
# gate pitch. lna_bias draws M3 with the same finger width, length, orientation and row height, its
# active's lower edge at the same y in its own coordinates, so the two rows line up when the bias cell's
# origin sits on the core's lower right corner.
M1_ROW_Y0_UM = 10.0
FINGER_W_UM = 0.8
FINGER_L_UM = 0.13

# One period of that row between two source columns: G1 are M1's (M3's) gates, G2 M2's (M4's), and x the
# diffusion they share, contacted along a Metal2 line this far above the active's lower edge (um)
ROW_PERIOD = ("g1", "x", "g2", "tank", "g2", "x", "g1")
X_LINE_UM = 0.65

# The shared nets on the abutting edge (the core's right edge, the bias's left edge), in the core's own
# y (um): each a shape on this layer across the edge between y1 and y2, drawn by both cells.
EDGE_PINS = {
    "vg": ("TopMetal1", 9.0, 11.1),
    "vcas": ("Metal3", 11.84, 12.6),
    "byp": ("Metal2", 21.6, 22.0),
    "byp_n": ("Metal2", 22.4, 22.8),
    "vss": ("Metal5", 26.4, 36.4),
    "vdd": ("TopMetal1", 26.97, 36.97),
}
