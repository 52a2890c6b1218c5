# The routed decimator's outline, read from its final database (ODB), in um.
# width_um, height_um and area_um2 are the die's; core_* the rows' box; cell_area_um2 counts
# every placed cell but the fill.
read_db $::env(ODB)
proc fmt {x} { return [format %.2f $x] }
lassign [ord::get_die_area] dx0 dy0 dx1 dy1
lassign [ord::get_core_area] cx0 cy0 cx1 cy1
set cells 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set m [$inst getMaster]
  if {[$m getType] eq "CORE_SPACER"} { continue }
  set cells [expr {$cells + [ord::dbu_to_microns [$m getWidth]] * [ord::dbu_to_microns [$m getHeight]]}]
}
puts "width_um = [fmt [expr {$dx1 - $dx0}]]"
puts "height_um = [fmt [expr {$dy1 - $dy0}]]"
puts "area_um2 = [fmt [expr {($dx1 - $dx0) * ($dy1 - $dy0)}]]"
puts "core_width_um = [fmt [expr {$cx1 - $cx0}]]"
puts "core_height_um = [fmt [expr {$cy1 - $cy0}]]"
puts "cell_area_um2 = [fmt $cells]"
