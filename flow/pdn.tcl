# ==================================================================================================
# pdn.tcl: controller supply grid, no ring
# ==================================================================================================
# The stock grid's TopMetal rings need a 17.5 um margin and 75.6 um stripes, wider than this
# block: Metal1 rails and TopMetal1 straps instead, whose straps are the block's supply pins.

# ---- connections --------------------------------------------------------------------------------
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# ---- grid ---------------------------------------------------------------------------------------
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe  -grid {grid} -layer {Metal1}    -width {0.44} -followpins
add_pdn_stripe  -grid {grid} -layer {TopMetal1} -width {2.2}  -pitch {16.0} -offset {4.0}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
