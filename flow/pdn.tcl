# ======================================================================================================
# pdn.tcl: the top's power grid over eight hardened lanes
# ======================================================================================================
# PDN_TCL of flow/config.mk. The platform's grid for a top with blocks (BLOCKS_grid_strategy.tcl), with its M5
# and M6 stripes at 10.8 µm. The top holds under a thousand cells, so a sparse grid serves them, and it leaves
# the detailed router less to work round over the whole die (doc/notes/181).
source $::env(SCRIPTS_DIR)/util.tcl

# ---- nets --------------------------------------------------------------------------------------------
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VSS$} -ground
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# ---- core grid ---------------------------------------------------------------------------------------
define_pdn_grid -name {top} -voltage_domains {CORE} -pins {M6}
add_pdn_stripe -grid {top} -layer {M1} -width {0.018} -pitch {0.54} -offset {0} -followpins
add_pdn_stripe -grid {top} -layer {M2} -width {0.018} -pitch {0.54} -offset {0} -followpins
add_pdn_ring   -grid {top} -layers {M5 M6} -widths {0.504 0.544} -spacings {0.096} -core_offset {0.504}
add_pdn_stripe -grid {top} -layer {M5} -width {0.12}  -spacing {0.072} -pitch {10.8} -offset {1.50} \
  -extend_to_core_ring
add_pdn_stripe -grid {top} -layer {M6} -width {0.288} -spacing {0.096} -pitch {10.8} -offset {1.504} \
  -extend_to_core_ring
add_pdn_connect -grid {top} -layers {M1 M2}
add_pdn_connect -grid {top} -layers {M2 M5}
add_pdn_connect -grid {top} -layers {M5 M6}

# ---- lanes: their M5 stripes under the top's M6 ------------------------------------------------------
set lanes {}
foreach macro [find_macros] { dict set lanes [[$macro getMaster] getName] 1 }
define_pdn_grid -macro -cells [dict keys $lanes] \
  -halo "$::env(MACRO_ROWS_HALO_X) $::env(MACRO_ROWS_HALO_Y) $::env(MACRO_ROWS_HALO_X) $::env(MACRO_ROWS_HALO_Y)" \
  -voltage_domains {CORE} -name lanes
add_pdn_connect -grid {lanes} -layers {M5 M6}
