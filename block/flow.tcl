set_thread_count 1

# SETTINGS
set root [file dirname [file dirname [file normalize [info script]]]]
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set out_dir [expr {[info exists ::env(BLOCK_DIR)] ? $::env(BLOCK_DIR) : "$root/build/block"}]
set cells {INV_X1 INV_X4 BUF_X4 TAP_X1 LSUP_X1 ISOLO_X1}
set shifter LSUP_X1
file mkdir $out_dir
foreach name {6_final.odb 6_final.def report.txt router_points.txt wire_length.txt} {
  file delete $out_dir/$name
}
source $root/block/place_shifters.tcl

proc stop {message} {
  puts "flow: STOP: $message"
  exit 1
}

# The core starts on whole sites and whole rows, so that the die-based tracks
# keep the same phase in every cell (Metal2 x = 0.24 + 0.48 k, Metal1 y = 0.21 + 0.42 k).
set die {0 0 96.00 70.56}
set core {4.80 5.04 91.20 65.52}

# Taps: TAP_X1 ends each row, and tapcell puts one every two tap distances in
# a row, staggered by one distance between rows. Every lv cell carries its
# own ring ties, so the taps are not what keeps latch-up away. The Metal4
# strap pairs of the power grid lie over the tap columns, so that each gap
# between strap pairs is free of taps over a whole row pair.
set tap_distance 28.80
set strap_width 1.20
set strap_spacing 0.60

# Non-default rule of the secondary supplies: 0.4 um wires and vias of two cuts.
set hv_width 0.4
set hv_vias {Via2_DC1B Via2_DC1T Via2_DC1L Via2_DC1R Via3_DC1B Via3_DC1T Via3_DC1L Via3_DC1R Via4_DC1B Via4_DC1T Via4_DC1L Via4_DC1R}

# LIBRARY AND NETLIST
read_lef $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $root/lef/meso_site.lef
foreach cell $cells {
  read_lef $root/lef/$cell.lef
}
read_liberty $root/lib/meso_sg13g2_tt_1p20V_3p30V_25C.lib
read_verilog $root/block/meso_block.v
link_design meso_block
read_sdc $root/block/meso_block.sdc
set block [ord::get_db_block]
set tech [[ord::get_db] getTech]

# FLOORPLAN
initialize_floorplan -site meso_site -die_area $die -core_area $core
source $root/block/tracks.tcl
set rows [lsort -command {apply {{a b} {expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} [$block getRows]]
set row_height [[[lindex $rows 0] getSite] getHeight]
set site_width [[[lindex $rows 0] getSite] getWidth]
set row_list {}
foreach row $rows {
  lassign [$row getOrigin] x y
  lappend row_list [list $x $y [$row getSiteCount] [$row getOrient]]
}
puts "flow: [llength $rows] rows of meso_site"

# TAPS
tapcell -tapcell_master TAP_X1 -endcap_master TAP_X1 -distance $tap_distance

# SUPPLIES
# VDD and VSS are the shared rails. VDDH and VSSH are the block's own ports
# (module meso_block) and are joined to each shifter's pins here.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VDDH -pin_pattern {^VDDH$}
add_global_connection -net VSSH -pin_pattern {^VSSH$}
global_connect
foreach name {VDDH VSSH} {
  set net [$block findNet $name]
  if {$net eq "NULL" || [llength [$net getBTerms]] != 1} {
    stop "$name is not one net on one block pin"
  }
  set count [llength [$net getITerms]]
  puts "flow: $name reaches $count shifter pins"
}

# POWER GRID
# Metal1 follow-pins on the rails, Metal4 straps across them and Metal5
# straps across those, which carry the block's VDD and VSS pins. Where a
# Metal4 strap crosses a rail, pdngen stacks vias from Metal1 to Metal4 with
# 1.2 um pads on Metal2 and Metal3; inside LSUP_X1 such a pad would meet the
# shifter's own Metal2 (its inner nets and the VDDH and VSSH pins), and
# pdngen does not look at a cell's shapes. Shifters are therefore placed
# between the Metal4 straps (PLACEMENT). The offset puts the middle of each
# strap pair over a tap column, one tap distance and half a site from the
# core edge.
set strap_offset [expr {$tap_distance + [ord::dbu_to_microns $site_width] / 2.0 - ($strap_width + $strap_spacing) / 2.0}]
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins Metal5
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid core -layer Metal4 -width $strap_width -spacing $strap_spacing -pitch $tap_distance -offset $strap_offset
add_pdn_stripe -grid core -layer Metal5 -width 1.20 -pitch 20.16 -offset 5.04
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal4 Metal5}
pdngen

# Columns that the via stacks of the Metal4 straps take, widened by the
# Metal2 spacing of wide metal (0.24 um).
set strap_keepout [ord::microns_to_dbu 0.24]
set strap_columns {}
foreach name {VDD VSS} {
  foreach swire [[$block findNet $name] getSWires] {
    foreach sbox [$swire getWires] {
      if {![$sbox isVia] && [[$sbox getTechLayer] getName] eq "Metal4"} {
        lappend strap_columns [list [expr {[$sbox xMin] - $strap_keepout}] [expr {[$sbox xMax] + $strap_keepout}]]
      }
    }
  }
}
if {[llength $strap_columns] == 0} {
  stop "pdngen made no Metal4 strap"
}
puts "flow: [llength $strap_columns] Metal4 straps"
set taps 0
foreach inst [$block getInsts] {
  if {[string match TAP_TAPCELL* [$inst getName]]} {
    incr taps
    set box [$inst getBBox]
    if {[shifters::free {} $strap_columns 0 [$box xMin] [$box xMax]]} {
      stop "tap [$inst getName] at [ord::dbu_to_microns [$box xMin]] um lies under no strap column"
    }
  }
}
puts "flow: $taps taps, each under a strap column"

# PORTS
# VDDH and VSSH get pins as wide as their wires, on Metal3 at the left edge.
set y 30.03
foreach name {VDDH VSSH} {
  place_pin -pin_name $name -layer Metal3 -location [list 0.40 $y] -pin_size [list 0.80 $hv_width]
  foreach bpin [[$block findBTerm $name] getBPins] {
    $bpin setPlacementStatus FIRM
  }
  set y [expr {$y + 3.36}]
}
# The 1.2 V inputs enter at the bottom edge, the 3.3 V outputs leave at the top.
set_io_pin_constraint -direction INPUT -region bottom:*
set_io_pin_constraint -direction OUTPUT -region top:*
place_pins -hor_layers Metal3 -ver_layers Metal2

# PLACEMENT
# The global placer places every cell. The detailed placer of 26Q2 puts a
# double-height cell on any two rows, also on a pair that shares VSS, where
# the shifter's VSS edges would meet VDD rails. So the flow places each
# shifter itself, nearest to its global place, on a row pair that shares VDD
# (an R0 row with an MX row above it) in R0, where its VSS edges lie on the
# outer rails, and clear of the strap columns. The shifters are then fixed
# and the detailed placer places the rest around them.
#
# Every cell's wells, implants and edge ring strips reach 0.18 to 0.58 um
# past its boundary, so that abutting cells merge them. Two cells one or
# three sites apart, in one row or in rows that share a rail, leave gaps
# below Act.b, pSD.b or NW.b. Every gap is therefore filled with TAP_X1,
# the library's one-site cell, until FILL1 and FILL4 exist (release 0.2).
global_placement -density 0.60 -skip_io

set pairs [shifters::pairs $row_list $row_height]
if {[llength $pairs] == 0} {
  stop "no R0 row with an MX row above it"
}
puts "flow: [llength $pairs] row pairs share VDD"

# Spans of the fixed taps and end caps in each row.
set spans [dict create]
foreach inst [$block getInsts] {
  if {[$inst getPlacementStatus] in {FIRM LOCKED COVER}} {
    set box [$inst getBBox]
    for {set index 0} {$index < [llength $rows]} {incr index} {
      set row_y [lindex [lindex $row_list $index] 1]
      if {[$box yMin] <= $row_y && $row_y < [$box yMax]} {
        set spans [shifters::occupy $spans $index [$box xMin] [$box xMax]]
      }
    }
  }
}

set shifter_insts {}
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] eq $shifter} {
    lappend shifter_insts $inst
  }
}
set shifter_insts [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} $shifter_insts]
foreach inst $shifter_insts {
  set width [[$inst getMaster] getWidth]
  lassign [$inst getLocation] gx gy
  set best [shifters::nearest $row_list $pairs $spans $strap_columns $width $site_width $gx $gy]
  if {$best eq ""} {
    stop "no free place on a row pair for [$inst getName]"
  }
  lassign $best cost index x y
  $inst setOrient R0
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
  set spans [shifters::occupy $spans $index $x [expr {$x + $width}]]
  set spans [shifters::occupy $spans [expr {$index + 1}] $x [expr {$x + $width}]]
  puts "flow: placed [$inst getName] on rows $index and [expr {$index + 1}] at [ord::dbu_to_microns $x] [ord::dbu_to_microns $y] R0, [ord::dbu_to_microns $cost] um from its global place"
}

detailed_placement
filler_placement TAP_X1
check_placement -verbose
foreach inst [$block getInsts] {
  $inst setPlacementStatus FIRM
}
write_db $out_dir/3_place.odb

# SECONDARY SUPPLIES (WORKAROUND, doc/template.rst)
# The detailed router of 26Q2 refuses a POWER net that is not special
# (DRT-0305) and a SIGNAL net on a pin whose LEF use is POWER (DRT-0307).
# The LEF keeps VDDH as USE POWER and VSSH as USE GROUND; here, in the
# database only, the shifter's VDDH and VSSH terminals and both nets become
# SIGNAL, so that the router connects them with the non-default rule.
set master [[ord::get_db] findMaster $shifter]
foreach name {VDDH VSSH} {
  set mterm [$master findMTerm $name]
  if {$mterm eq "NULL"} {
    stop "$shifter has no $name terminal"
  }
  $mterm setSigType SIGNAL
  set net [$block findNet $name]
  $net clearSpecial
  $net setSigType SIGNAL
}
foreach name $hv_vias {
  if {[$tech findVia $name] eq "NULL"} {
    stop "the technology LEF has no via $name"
  }
}
set widths {}
foreach layer {Metal2 Metal3 Metal4 Metal5} {
  lappend widths $layer $hv_width
}
create_ndr -name hv_supply -width $widths -via $hv_vias
foreach name {VDDH VSSH} {
  assign_ndr -ndr hv_supply -net $name
}

# ROUTING
set_routing_layers -signal Metal2-Metal5
global_route -congestion_report_file $out_dir/congestion.rpt
write_db $out_dir/5_1_grt.odb
detailed_route -output_drc $out_dir/5_route_drc.rpt -droute_end_iter 64 -or_seed 1 -verbose 1
set violations [detailed_route_num_drvs]
puts "flow: detailed routing ends with $violations violations"
write_db $out_dir/5_2_route.odb
if {$violations != 0} {
  stop "detailed routing left $violations violations (build/block/5_route_drc.rpt)"
}
report_wire_length -net * -detailed_route -file $out_dir/wire_length.txt

# The workaround ends with routing: the terminals and nets get back the use
# that the LEF gives them, so that the database and the timing graph see
# VDDH and VSSH as supplies again.
foreach {name type} {VDDH POWER VSSH GROUND} {
  [$master findMTerm $name] setSigType $type
  [$block findNet $name] setSigType $type
  [$block findBTerm $name] setSigType $type
}

# TIMING
# Every path from an input port to an output port must be timed by the
# SDC's virtual clock; check_setup returns 0 when a port or endpoint is not.
if {![check_setup -verbose]} {
  stop "check_setup finds ports or endpoints that block/meso_block.sdc leaves untimed"
}
report_checks -path_delay max -format full

# FINAL
write_db $out_dir/6_final.odb
write_def $out_dir/6_final.def

# REPORT
# build/block/report.txt: what the block holds, its utilisation, wire length,
# violations and worst slack, for doc/release_0.1.rst.
set report [open $out_dir/report.txt w]
puts $report "# block/flow.tcl, openroad [ord::openroad_version]"
set counts [dict create]
set areas [dict create]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set kind [expr {[string match FILLER_* [$inst getName]] ? "filler" : [$master getName]}]
  dict incr counts $kind
  dict set areas $kind [expr {([dict exists $areas $kind] ? [dict get $areas $kind] : 0)
                              + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
foreach kind [lsort [dict keys $counts]] {
  puts $report [format "cells %s %d %.2f" $kind [dict get $counts $kind] [dict get $areas $kind]]
}
set core_box [$block getCoreArea]
set core_area [expr {[ord::dbu_to_microns [$core_box dx]] * [ord::dbu_to_microns [$core_box dy]]}]
set logic_area 0
foreach kind {INV_X1 INV_X4 BUF_X4 ISOLO_X1 LSUP_X1} {
  set logic_area [expr {$logic_area + [dict get $areas $kind]}]
}
set tap_area [expr {[dict get $areas TAP_X1]}]
puts $report [format "core_area_um2 %.2f" $core_area]
puts $report [format "utilisation_logic %.4f" [expr {$logic_area / $core_area}]]
puts $report [format "utilisation_with_taps %.4f" [expr {($logic_area + $tap_area) / $core_area}]]
# Detailed-route wire length of every net that is not special, as OpenROAD
# measured it after routing; each line of its file is "drt: NET LENGTH PINS".
set lengths [dict create]
set file [open $out_dir/wire_length.txt]
foreach line [split [read $file] "\n"] {
  if {[regexp {^drt: (\S+) ([0-9.]+) [0-9]+\s*$} $line -> name value]} {
    dict set lengths $name $value
  } elseif {[string trim $line] ne "" && ![string match "tool *" $line]} {
    stop "unread line in $out_dir/wire_length.txt: $line"
  }
}
close $file
set total 0
foreach net [$block getNets] {
  if {[$net isSpecial]} {
    continue
  }
  if {![dict exists $lengths [$net getName]]} {
    stop "no wire length for net [$net getName]"
  }
  set total [expr {$total + [dict get $lengths [$net getName]]}]
}
puts $report [format "wire_length_um %.1f" $total]
foreach name {VDDH VSSH} {
  puts $report [format "wire_length_um_%s %.1f" $name [dict get $lengths $name]]
}
puts $report "detailed_route_violations $violations"
puts $report [format "worst_slack_ns %.3f" [sta::worst_slack -max]]

# Access points that the detailed router chose on the pins of the first
# shifter, as CELL PIN x y for meso.access_compare. dbAccessPoint gives them
# from the instance origin already; the cell is placed R0, so they are the
# cell's own coordinates.
set probe [$block findInst u_ls0]
if {[$probe getOrient] ne "R0"} {
  stop "u_ls0 is not placed R0"
}
lassign [$probe getLocation] probe_x probe_y
set points [open $out_dir/router_points.txt w]
puts $points "# block/flow.tcl, openroad [ord::openroad_version], u_ls0 at [ord::dbu_to_microns $probe_x] [ord::dbu_to_microns $probe_y] R0; CELL PIN x y (um, cell origin)"
foreach iterm [$probe getITerms] {
  if {[$iterm getNet] eq "NULL" || [[$iterm getNet] isSpecial]} {
    continue
  }
  foreach point [$iterm getPrefAccessPoints] {
    lassign [$point getPoint] x y
    puts $points [format "%s %s %.3f %.3f" $shifter [[$iterm getMTerm] getName] \
      [ord::dbu_to_microns $x] [ord::dbu_to_microns $y]]
  }
}
close $points
close $report
puts "flow: wrote $out_dir/6_final.odb, 6_final.def, report.txt and router_points.txt"
