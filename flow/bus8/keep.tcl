# Before the floorplan's buffer removal: keep every net with an otadi pin as drawn.
set otadi_block [ord::get_db_block]
set otadi_kept 0
foreach inst [$otadi_block getInsts] {
  if { [lsearch -exact $::env(OTADI_CELLS) [[$inst getMaster] getName]] < 0 } {
    continue
  }
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if { $net == "NULL" || [$net getSigType] in {POWER GROUND} } {
      continue
    }
    if { ![$net isDoNotTouch] } {
      $net setDoNotTouch 1
      incr otadi_kept
    }
  }
}
puts "otadi: $otadi_kept nets with an otadi pin set dont_touch"
