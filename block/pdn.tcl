# ============================================================================
# pdn.tcl  Power grid of the link block
# ============================================================================

set metal2_strap_width    0.80
set metal2_strap_spacing  1.60
set metal2_strap_count    4
set metal2_strap_clear    2.40
set metal3_strap_width    0.80
set metal3_strap_rows     4
set edge_strap_width      0.26
set edge_strap_inset      0.08

# ----------------------------------------------------------------------------
# Supply nets
# ----------------------------------------------------------------------------

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS

# ----------------------------------------------------------------------------
# Strap places
# ----------------------------------------------------------------------------

# Metal2 straps stand only in strap_field, the span {left right} in um that
# flow.tcl leaves between the drivers and the receivers, so they cover no
# pin of either. Every strap is centred on a Metal2 track.
set pdn_dbu     [[ord::get_db_block] getDbUnitsPerMicron]
set pdn_core_x  [expr {double([[[ord::get_db_block] getCoreArea] xMin]) / $pdn_dbu}]
set pdn_track   [expr {double([[[[ord::get_db] getTech] findLayer Metal2] getPitch]) / $pdn_dbu}]
set pdn_pair    [expr {$metal2_strap_width + $metal2_strap_spacing}]
set pdn_first   [expr {[lindex $strap_field 0] + $metal2_strap_clear + $metal2_strap_width / 2}]
set pdn_last    [expr {[lindex $strap_field 1] - $metal2_strap_clear - $metal2_strap_width / 2 - $pdn_pair}]
set pdn_pitch   [expr {floor(($pdn_last - $pdn_first) / ($metal2_strap_count - 1) / $pdn_track) * $pdn_track}]
set pdn_offset  [expr {ceil(($pdn_first - $pdn_core_x) / $pdn_track) * $pdn_track}]
if {abs($pdn_pair / $pdn_track - round($pdn_pair / $pdn_track)) > 1e-6} {
  error "a Metal2 strap pair ($pdn_pair um) is no whole number of tracks"
}
if {$pdn_pitch < $pdn_pair + $metal2_strap_width} {
  error "strap field [join $strap_field { to }] um is too narrow for $metal2_strap_count strap pairs"
}

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

define_pdn_grid -name core -voltage_domains CORE -pins Metal2

add_pdn_stripe -grid core -layer Metal1 -width $odrac_rail_width -followpins

add_pdn_stripe -grid core -layer Metal2 -width $metal2_strap_width \
  -spacing $metal2_strap_spacing -pitch $pdn_pitch -offset $pdn_offset \
  -number_of_straps $metal2_strap_count -starts_with POWER -extend_to_boundary

# A narrow pair over the end caps of each side feeds the drivers and the
# receivers, whose own pins no strap may cover. pdngen puts the offset at a
# strap's centre but checks it against the core as its left edge, so the pair
# keeps an inset from both sides of the end cap.
set pdn_core_right  [expr {double([[[ord::get_db_block] getCoreArea] xMax]) / $pdn_dbu}]
set pdn_edge_gap    [expr {$pdn_track - $edge_strap_width}]
foreach pdn_edge_x [list 0.0 [expr {$pdn_core_right - $pdn_core_x - 2 * $pdn_track}]] {
  add_pdn_stripe -grid core -layer Metal2 -width $edge_strap_width \
    -spacing $pdn_edge_gap -offset [expr {$pdn_edge_x + $edge_strap_inset + $edge_strap_width / 2}] \
    -pitch [expr {4 * $pdn_track}] -number_of_straps 1 -starts_with POWER -extend_to_boundary
}

# Metal3 straps lie over the rails, away from the lines in the middle of a row.
add_pdn_stripe -grid core -layer Metal3 -width $metal3_strap_width \
  -spacing [expr {$odrac_row_height - $metal3_strap_width}] \
  -pitch [expr {$metal3_strap_rows * $odrac_row_height}] \
  -offset $odrac_row_height -starts_with POWER

add_pdn_connect -grid core -layers {Metal1 Metal2}
add_pdn_connect -grid core -layers {Metal2 Metal3}

pdngen
