# global connections
source [file join [file dirname [info script]] global_connect.tcl]

# voltage domain
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS} -secondary_power {VDDH}

# core grid
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
  -core_offsets {4.5} -connect_to_pads

# VDD and VSS as the platform draws them. With VDDH in the domain pdngen would put the two nets
# a third of the pitch apart, so their order and spacing are given to keep the platform's stripes.
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
  -extend_to_core_ring -nets {VDD VSS}
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {75.6} -offset {13.600} \
  -spacing {35.6} -extend_to_core_ring -nets {VSS VDD}
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.200} -pitch {75.6} -offset {13.600} \
  -spacing {35.6} -extend_to_core_ring -nets {VSS VDD}

# VDDH straps: every double-height row carries its strap 4.62 um above its bottom edge in R0
# and 2.94 um in MX, so a stripe of the same width runs along each strap and covers it
add_pdn_stripe -grid {grid} -layer {Metal3} -width {0.44} -pitch {15.12} -offset {4.62} \
  -extend_to_core_ring -nets {VDDH}
add_pdn_stripe -grid {grid} -layer {Metal3} -width {0.44} -pitch {15.12} -offset {10.50} \
  -extend_to_core_ring -nets {VDDH}

# VDDH on TopMetal1 halfway between the VDD and VSS stripes, which lie 37.8 um apart
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {37.8} -offset {32.500} \
  -extend_to_core_ring -nets {VDDH}

add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {Metal3 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
