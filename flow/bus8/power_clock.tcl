# After the power grid: VA and VP strips, straps and pin feeds as special wiring.
source $::env(OTADI_FLOW)/geometry.tcl

set block [ord::get_db_block]
set tech [[ord::get_db] getTech]
set metal3 [$tech findLayer Metal3]
set metal4 [$tech findLayer Metal4]
set rows [otadi_rows $block]

foreach name {VA VP} {
  set net [$block findNet $name]
  set wire [odb::dbSWire_create $net ROUTED]
  set band [otadi_band_rows $rows $name]

  # Centre strip of each band row
  foreach row $band {
    set box [$row getBBox]
    set centre [expr {[$box yMin] + $::otadi_row_height / 2}]
    odb::dbSBox_create $wire $metal3 [$box xMin] [expr {$centre - $::otadi_track_half}] \
      [$box xMax] [expr {$centre + $::otadi_track_half}] STRIPE
  }

  # Strap over the band's vataps, down to the pin
  set x [otadi_column_x $name]
  set top [expr {[[[lindex $band end] getBBox] yMax] - $::otadi_pad_margin}]
  odb::dbSBox_create $wire $metal4 [expr {$x + $::otadi_pad_left}] 0 \
    [expr {$x + $::otadi_pad_right}] $top STRIPE
  puts "otadi: $name strip on [llength $band] rows, strap to y [expr {$top / 1000.0}]"
}
