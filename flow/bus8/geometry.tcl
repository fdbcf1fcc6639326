# Shared geometry of the power-clock bands, straps and pins (database units of 1 nm).
set ::otadi_site 480
set ::otadi_row_height 3780
set ::otadi_track_half 250
set ::otadi_pad_left 270
set ::otadi_pad_right 2610
set ::otadi_pad_margin 120
set ::otadi_pin_height 2340

proc otadi_rows { block } {
  set rows {}
  foreach row [$block getRows] {
    lappend rows [list [lindex [$row getOrigin] 1] $row]
  }
  set sorted {}
  foreach item [lsort -integer -index 0 $rows] {
    lappend sorted [lindex $item 1]
  }
  return $sorted
}

proc otadi_band_rows { rows name } {
  set band {}
  foreach index $::env(OTADI_${name}_ROWS) {
    if { $index >= [llength $rows] } {
      utl::error FLW 904 "otadi: band $name names row $index of [llength $rows]"
    }
    lappend band [lindex $rows $index]
  }
  return $band
}

proc otadi_band_box { band } {
  set low [lindex [[lindex $band 0] getBBox] 0]
  set x1 [$low xMin]
  set y1 [$low yMin]
  set box [[lindex $band end] getBBox]
  return [list $x1 $y1 [$box xMax] [$box yMax]]
}

proc otadi_column_x { name } {
  set core [[ord::get_db_block] getCoreArea]
  return [expr {[$core xMin] + $::env(OTADI_${name}_COLUMN) * $::otadi_site}]
}

# The net on an otadi cell's power-clock pin, or "" for any other instance
proc otadi_clock_net { inst } {
  if { [lsearch -exact $::env(OTADI_CELLS) [[$inst getMaster] getName]] < 0 } {
    return ""
  }
  set iterm [$inst findITerm VA]
  if { $iterm == "NULL" || [$iterm getNet] == "NULL" } {
    return ""
  }
  return [[$iterm getNet] getName]
}
