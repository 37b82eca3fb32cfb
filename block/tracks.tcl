# ============================================================================
# tracks.tcl  Routing tracks of the link block from the tech LEF
# ============================================================================

set tracks_tech    [[ord::get_db] getTech]
set tracks_dbu     [$tracks_tech getDbUnitsPerMicron]
set tracks_layers  {}
foreach layer [$tracks_tech getLayers] {
  if {[$layer getType] == "ROUTING"} {
    lappend tracks_layers $layer
  }
}

proc tracks_um {value} {
  expr {double($value) / $::tracks_dbu}
}

# row template against the kit's pitches
set tracks_metal1 [tracks_um [[$tracks_tech findLayer Metal1] getPitch]]
set tracks_metal2 [tracks_um [[$tracks_tech findLayer Metal2] getPitch]]
if {abs(8 * $tracks_metal1 - $odrac_row_height) > 1e-6} {
  error "Metal1 pitch $tracks_metal1 um is not one eighth of the $odrac_row_height um row"
}
if {abs($tracks_metal2 - $odrac_site_width) > 1e-6} {
  error "Metal2 pitch $tracks_metal2 um is not the $odrac_site_width um site"
}

# Each layer takes its own pitch and offset across its direction, and along
# it the pitch of the nearest layer that crosses it, so a via of a stack
# lands where two tracks cross.
for {set index 0} {$index < [llength $tracks_layers]} {incr index} {
  set layer [lindex $tracks_layers $index]
  set cross ""
  foreach step {-1 1 -2 2 -3 3} {
    set other [lindex $tracks_layers [expr {$index + $step}]]
    if {$other ne "" && [$other getDirection] ne [$layer getDirection]} {
      set cross $other
      break
    }
  }
  if {$cross eq ""} {
    error "no routing layer crosses [$layer getName]"
  }

  set own   [list [tracks_um [$layer getPitch]] [tracks_um [$layer getOffset]]]
  set along [list [tracks_um [$cross getPitch]] [tracks_um [$cross getOffset]]]
  if {[$layer getDirection] == "HORIZONTAL"} {
    lassign $own   y_pitch y_offset
    lassign $along x_pitch x_offset
  } else {
    lassign $own   x_pitch x_offset
    lassign $along y_pitch y_offset
  }
  make_tracks [$layer getName] -x_pitch $x_pitch -x_offset $x_offset \
    -y_pitch $y_pitch -y_offset $y_offset
}
