# afe_ctrl floorplan hook
# Runs after initialize_floorplan and before the power grid.

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]

# Remake every double-site row as R0. Its rails read VSS, VDD, VSS either way up, and the
# placer uses only the R0 rows for a SYMMETRY Y cell.
set double_rows {}
foreach row [$block getRows] {
  if { [[$row getSite] getName] ne "CoreSiteDouble" } {
    continue
  }
  set origin [$row getOrigin]
  lappend double_rows [list [lindex $origin 1] [lindex $origin 0] [$row getName] [$row getSite] \
                         [$row getSiteCount] [$row getSpacing]]
}
if { [llength $double_rows] == 0 } {
  error "afe_ctrl: initialize_floorplan made no CoreSiteDouble rows"
}
foreach row [$block getRows] {
  if { [[$row getSite] getName] eq "CoreSiteDouble" } {
    odb::dbRow_destroy $row
  }
}
foreach row $double_rows {
  lassign $row y x name site count spacing
  odb::dbRow_create $block $name $site $x $y R0 HORIZONTAL $count $spacing
}
set double_rows [lsort -integer -index 0 $double_rows]
puts "afe_ctrl: [llength $double_rows] double-site rows remade as R0"

# Place an instance FIXED with its lower left at x, y in database units
proc place_fixed { block name x y } {
  set inst [$block findInst $name]
  if { $inst eq "NULL" } {
    error "afe_ctrl: no instance $name to place"
  }
  $inst setOrient R0
  $inst setLocation $x $y
  # odb calls DEF's FIXED status FIRM
  $inst setPlacementStatus FIRM
  return [[$inst getMaster] getWidth]
}

# The 3.3 V cells and the flip-flops beside LSUP_X1 stand FIXED in the second double row,
# so the VDDH stripe is drawn over their landings. LSUP_X1 abuts a kit cell on each side.
lassign [lindex $double_rows 1] row_y row_x
set site [[lindex [lindex $double_rows 1] 3] getWidth]
set x [expr { $row_x + 8 * $site }]
foreach name {d0_reg up d1_reg up_iso down gate} {
  set x [expr { $x + [place_fixed $block $name $x $row_y] }]
}
puts "afe_ctrl: placed d0_reg, up, d1_reg, up_iso, down and gate FIXED at y = [expr { $row_y / double($dbu) }] um"

# Keep buffers off the 3.3 V nets. dont_touch goes on the nets, because global_connect skips
# a dont_touch instance.
set_dont_touch [get_nets {hv_in hv_out[0] hv_out[1]}]
