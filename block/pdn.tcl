# global connections
source [file join [file dirname [info script]] global_connect.tcl]

# voltage domain
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS} -secondary_power {VDDH}

# core grid
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
  -core_offsets {4.5} -connect_to_pads
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
  -extend_to_core_ring -nets {VDD VSS}

# VDDH straps: every double-height row carries its strap 4.62 um above its bottom edge in R0
# and 2.94 um in MX, so a stripe of the same width runs along each strap and covers it
add_pdn_stripe -grid {grid} -layer {Metal3} -width {0.44} -pitch {15.12} -offset {4.62} \
  -extend_to_core_ring -nets {VDDH}
add_pdn_stripe -grid {grid} -layer {Metal3} -width {0.44} -pitch {15.12} -offset {10.50} \
  -extend_to_core_ring -nets {VDDH}

# The Metal1 rails join the ring only at the core's sides. A rail via stack inside the core
# would land on the Metal2 that iso_and_x1, lsup_xc_x1 and lsup_ccm_x1 run across their VDD rail,
# and the cells are placed after the grid is drawn, so TopMetal1 carries only VDDH in the core.
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {75.6} -offset {13.600} \
  -extend_to_core_ring -nets {VDDH}
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.200} -pitch {75.6} -offset {13.600} \
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {Metal3 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
