# ======================================================================================================
# macros.tcl: eight lanes in two rows around the register channel
# ======================================================================================================
# MACRO_PLACEMENT_TCL of flow/config.mk. The lower row stands upright and the upper row is mirrored, so
# every lane's register pins face the channel and its analog pins face the die's edge.
set block  [ord::get_db_block]
set core   [$block getCoreArea]
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
set site_x [expr {round(0.054 * $micron)}]
set site_y [expr {round(0.270 * $micron)}]
set edge   [expr {round(4.32 * $micron)}]   ;# core edge to lane, lane to lane

proc snap {value step} { expr {($value / $step) * $step} }

set lanes {}
foreach inst [$block getInsts] {
  if {[[$inst getMaster] isBlock]} { lappend lanes $inst }
}
if {[llength $lanes] != 8} { error "macros.tcl: [llength $lanes] hardened lanes found, 8 expected" }

set width  [[[lindex $lanes 0] getMaster] getWidth]
set height [[[lindex $lanes 0] getMaster] getHeight]
set low    [snap [expr {[$core yMin] + $edge}] $site_y]
set high   [snap [expr {[$core yMax] - $edge - $height}] $site_y]
foreach inst $lanes {
  regexp {lane\D*(\d+)} [$inst getName] -> index
  set column [expr {$index % 4}]
  set x [snap [expr {[$core xMin] + $edge + $column * ($width + $edge)}] $site_x]
  if {$index < 4} {
    place_macro -macro_name [$inst getName] -location [list [expr {double($x) / $micron}] [expr {double($low) / $micron}]] -orientation R0
  } else {
    place_macro -macro_name [$inst getName] -location [list [expr {double($x) / $micron}] [expr {double($high) / $micron}]] -orientation MX
  }
}
