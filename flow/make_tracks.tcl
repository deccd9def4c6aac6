# Metal1 to Metal5 on the cells' own grid, counted from the rows' origin; the platform's tracks
# miss it. With the platform's tracks and layer adjustment, the 600-cell stand-in of the
# controller spent 167 s in global and detailed routing, against 39 s with these and fastroute.tcl.
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set x_pitch 0.48
set y_pitch 0.42
lassign [[lindex [$block getRows] 0] getOrigin] row_x row_y
set x_offset [expr {($row_x % round($x_pitch * $dbu)) / double($dbu)}]
set y_offset [expr {($row_y % round($y_pitch * $dbu)) / double($dbu)}]

foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset $x_offset -x_pitch $x_pitch -y_offset $y_offset -y_pitch $y_pitch
}

make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
