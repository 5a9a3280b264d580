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

# One instance of each cell stands FIXED under a TopMetal1 VDD strap and one under a VSS strap,
# where pdngen drops its via stack on the followpins. The strap centres follow pdn.tcl (the
# offset of the first VDD strap from the core, and half the VDD-to-VSS spacing of a pair).
# Each cell's offset puts the strap centre over its middle-rail crossing, where a via stack
# on Metal2 would short its latch or output node. The free instances are left to the placer.
set core [$block getCoreArea]
set core_x [$core xMin]
set vdd_strap [expr { $core_x + round(13.6 * $dbu) }]
set vss_strap [expr { $vdd_strap + round(25.2 * $dbu) }]
set offsets {up 6.7 up_iso 8.0 down 3.4 gate 1.2}
set row_index 1
foreach {kind offset} $offsets {
  lassign [lindex $double_rows $row_index] row_y row_x
  set site [[lindex [lindex $double_rows $row_index] 3] getWidth]
  foreach {strap suffix} [list $vdd_strap vdd $vss_strap vss] {
    set x [expr { $strap - round($offset * $dbu) }]
    set x [expr { $row_x + (($x - $row_x) / $site) * $site }]
    place_fixed $block ${kind}_$suffix $x $row_y
    puts "afe_ctrl: ${kind}_$suffix FIXED at x = [expr { $x / double($dbu) }] um, y = [expr { $row_y / double($dbu) }] um,\
 strap centre [expr { ($strap - $x) / double($dbu) }] um into the cell"
  }
  incr row_index 2
}

# Keep buffers off the 3.3 V nets. dont_touch goes on the nets, because global_connect skips
# a dont_touch instance.
set_dont_touch [get_nets {hv_in[*] hv_out[*]}]
