# ============================================================================
# flow.tcl  Placement and routing of the link block
# ============================================================================

set_thread_count 4

set kit           $::env(PDK_ROOT)/ihp-sg13g2
set out           build/block
set design        link16
set liberty       lib/odrac_typ_1p20V_25C.lib

# The core margin is whole Metal1 and Metal2 pitches, so that rails and
# sites stay on the tracks.
set line_length   200.0
set core_margin   3.36
set route_seed    7
set route_layers  Metal2-Metal5

set pin_layer     Metal3
set pin_length    0.84
set pin_width     0.20

# lanes from the bottom row up, with the strobe in the middle
set lanes {lane0 lane1 lane2 lane3 lane4 lane5 lane6 lane7 strobe
           lane8 lane9 lane10 lane11 lane12 lane13 lane14 lane15}

source $out/row.tcl

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

read_lef $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef build/lef/odrac_site.lef
foreach lef [lsort [glob build/lef/*.lef]] {
  if {[file tail $lef] ne "odrac_site.lef"} {
    read_lef $lef
  }
}
read_liberty $liberty
read_verilog block/$design.v
link_design $design

set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]

proc microns {value} {
  expr {double($value) / $::dbu}
}

proc sites {master} {
  set width [[[ord::get_db] findMaster $master] getWidth]
  expr {int(round($width / ($::odrac_site_width * $::dbu)))}
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# One lane a row, between a spare row at the bottom and one at the top,
# which have twice the taps. The drivers of a lane end within a tap pitch,
# a tap and the wider driver from the left edge.
set tap_sites   [expr {int(round($odrac_tap_pitch / $odrac_site_width))}]
set line_sites  [expr {int(round($line_length / $odrac_site_width))}]
set driver_end  [expr {$tap_sites + [sites tap_1] + max([sites cms_wtx_1], [sites cms_otx_1])}]
set core_sites  [expr {$driver_end + $line_sites + 2 * [sites tap_1] + [sites cms_rx_1]}]
set core_width  [expr {$core_sites * $odrac_site_width}]
set core_height [expr {([llength $lanes] + 2) * $odrac_row_height}]
set die_width   [expr {$core_width + 2 * $core_margin}]
set die_height  [expr {$core_height + 2 * $core_margin}]

initialize_floorplan -site odrac_site \
  -die_area  [list 0 0 $die_width $die_height] \
  -core_area [list $core_margin $core_margin \
                   [expr {$core_margin + $core_width}] [expr {$core_margin + $core_height}]]
source block/tracks.tcl

# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------

tapcell -tapcell_master tap_1 -endcap_master tap_1 -distance $odrac_tie_distance

# ----------------------------------------------------------------------------
# Drivers and receivers
# ----------------------------------------------------------------------------

# Sites of a row already taken, as {low high} in database units
proc taken {row} {
  set box  [$row getBBox]
  set used {}
  foreach inst [$::block getInsts] {
    if {![$inst isPlaced]} continue
    set bbox [$inst getBBox]
    if {[$bbox yMin] < [$box yMax] && [$bbox yMax] > [$box yMin]} {
      lappend used [list [$bbox xMin] [$bbox xMax]]
    }
  }
  return $used
}

# left edge of the first free span of width at or right of low
proc free {used low width} {
  set moved 1
  while {$moved} {
    set moved 0
    foreach span $used {
      if {[lindex $span 0] < $low + $width && [lindex $span 1] > $low} {
        set low   [lindex $span 1]
        set moved 1
      }
    }
  }
  return $low
}

proc width {name} {
  [[$::block findInst $name] getMaster] getWidth
}

proc fix {name row low} {
  set box [$row getBBox]
  if {$low + [width $name] > [$box xMax]} {
    error "$name does not fit in row [$row getName]"
  }
  # FIRM is written as FIXED in DEF
  place_inst -name $name -location [list [microns $low] [microns [$box yMin]]] \
    -orientation [$row getOrient] -status FIRM
}

# The two drivers go in whichever order ends first, because a tap may split
# the row. Returns the right edge of the pair.
proc fix_drivers {lane row} {
  set used  [taken $row]
  set best  ""
  foreach order [list [list ${lane}_weak ${lane}_strong] [list ${lane}_strong ${lane}_weak]] {
    set low    [[$row getBBox] xMin]
    set places {}
    foreach name $order {
      set low [free $used $low [width $name]]
      lappend places $name $low
      set low [expr {$low + [width $name]}]
    }
    if {$best eq "" || $low < [lindex $best 0]} {
      set best [list $low $places]
    }
  }
  foreach {name low} [lindex $best 1] {
    fix $name $row $low
  }
  return [lindex $best 0]
}

set rows [lsort -command {apply {{a b} {
  expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}
}}} [$block getRows]]
set lane_rows [lrange $rows 1 end-1]

set ends {}
foreach lane $lanes row $lane_rows {
  dict set ends $lane [fix_drivers $lane $row]
}

# The receivers stand in one column, line_length beyond the farthest
# driver, on the first sites that are free in every lane row.
set column [expr {[tcl::mathfunc::max {*}[dict values $ends]] + $line_sites * round($odrac_site_width * $dbu)}]
set moved  1
while {$moved} {
  set moved 0
  foreach row $lane_rows {
    set low [free [taken $row] $column [width lane0_rx]]
    if {$low != $column} {
      set column $low
      set moved  1
    }
  }
}
foreach lane $lanes row $lane_rows {
  fix ${lane}_rx $row $column
  puts [format "lane %-7s drivers end at %7.2f um, receiver at %7.2f um" \
          $lane [microns [dict get $ends $lane]] [microns $column]]
}

# ----------------------------------------------------------------------------
# Power grid
# ----------------------------------------------------------------------------

set strap_field [list [microns [tcl::mathfunc::max {*}[dict values $ends]]] [microns $column]]
source block/pdn.tcl

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

# Pins sit in the middle of their lane's row, the selects beside the strobe.
proc pin {name side row {shift 0.0}} {
  set y [expr {[microns [[$row getBBox] yMin]] + $::odrac_row_height / 2 + $shift}]
  set x [expr {$side eq "left" ? $::pin_length / 2 : $::die_width - $::pin_length / 2}]
  place_pin -pin_name $name -layer $::pin_layer -location [list $x $y] \
    -pin_size [list $::pin_length $::pin_width]
}

foreach lane $lanes row $lane_rows {
  if {$lane eq "strobe"} {
    pin strobe     left  $row
    pin sel\[0\]   left  $row -0.84
    pin sel\[1\]   left  $row 0.84
    pin strobe_out right $row
  } else {
    set bit [string range $lane 4 end]
    pin d\[$bit\] left  $row
    pin q\[$bit\] right $row
  }
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

global_placement
detailed_placement
filler_placement fill_1
check_placement -verbose

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

set_routing_layers -signal $route_layers
global_route
detailed_route -or_seed $route_seed -output_drc $out/route_drc.rpt -verbose 1
if {[file size $out/route_drc.rpt] > 0} {
  error "detailed routing left violations; see $out/route_drc.rpt"
}

check_placement -verbose

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

write_db      $out/$design.odb
write_def     $out/$design.def
