# Bands of rows for the power-clocked cells, vataps FIXED under the straps, VA and VP pins.
source $::env(OTADI_FLOW)/geometry.tcl

set block [ord::get_db_block]
set tech [[ord::get_db] getTech]
set rows [otadi_rows $block]

# Power-clock nets
foreach name {VA VP} {
  set net [$block findNet $name]
  if { $net == "NULL" } {
    utl::error FLW 901 "otadi: the netlist has no net $name"
  }
  $net setSpecial
}

# Bands as fences
foreach name {VA VP} {
  set band [otadi_band_rows $rows $name]
  set region [odb::dbRegion_create $block "band_$name"]
  odb::dbBox_create $region {*}[otadi_band_box $band]
  $region setRegionType EXCLUSIVE
  set group [odb::dbGroup_create $region "band_$name"]
  set members 0
  foreach inst [$block getInsts] {
    if { [otadi_clock_net $inst] == $name } {
      $group addInst $inst
      incr members
    }
  }
  puts "otadi: band $name rows [llength $band], $members cells fenced"
}

# Vataps, one per band row, in the strap column; FIRM is DEF FIXED
foreach name {VA VP} {
  set band [otadi_band_rows $rows $name]
  set taps {}
  foreach inst [$block getInsts] {
    if { [[$inst getMaster] getName] == "vatap" && [otadi_clock_net $inst] == $name } {
      lappend taps [list [$inst getName] $inst]
    }
  }
  set taps [lsort -dictionary -index 0 $taps]
  if { [llength $taps] != [llength $band] } {
    utl::error FLW 902 "otadi: band $name has [llength $band] rows but the netlist has [llength $taps] vataps on $name"
  }
  set x [otadi_column_x $name]
  foreach row $band tap $taps {
    set inst [lindex $tap 1]
    $inst setOrient [$row getOrient]
    $inst setLocation $x [lindex [$row getOrigin] 1]
    $inst setPlacementStatus FIRM
    puts "otadi: [lindex $tap 0] at [expr {$x / 1000.0}] [expr {[lindex [$row getOrigin] 1] / 1000.0}] [$row getOrient]"
  }
}

# Pins at the south edge, under the straps
foreach name {VA VP} {
  set bterm [$block findBTerm $name]
  if { $bterm == "NULL" } {
    utl::error FLW 903 "otadi: the netlist has no port $name"
  }
  foreach pin [$bterm getBPins] {
    odb::dbBPin_destroy $pin
  }
  set pin [odb::dbBPin_create $bterm]
  set x [otadi_column_x $name]
  odb::dbBox_create $pin [$tech findLayer Metal4] \
    [expr {$x + $::otadi_pad_left}] 0 [expr {$x + $::otadi_pad_right}] $::otadi_pin_height
  $pin setPlacementStatus FIRM
}
