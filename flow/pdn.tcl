# lna_seq's supply grid: Metal1 rails along the rows, a Metal4/Metal5 ring and Metal4 straps, with no
# top metal, which stays free for the analog macro's wiring above the block
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4 Metal5}
add_pdn_ring -grid {grid} -layers {Metal4 Metal5} -widths {2.0} -spacings {1.0} -core_offsets {1.5}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {Metal4} -width {2.0} -pitch {20.0} -offset {10.0} -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
