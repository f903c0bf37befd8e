set_thread_count 1

# SETTINGS
set root [file dirname [file dirname [file normalize [info script]]]]
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set out_dir [expr {[info exists ::env(PIN_ACCESS_DIR)] ? $::env(PIN_ACCESS_DIR) : "$root/build/pin_access"}]
set views {meso_site INV_X1 TAP_X1 LSUP_X1}
file mkdir $out_dir

# LEF SOURCE
set lef_dir $root/lef
set lef_commit [exec git -C $root rev-parse --short HEAD]
if {[exec git -C $root status --porcelain -- lef] ne ""} {
  append lef_commit "+modified"
}
puts "pin_access: LEF from $lef_dir ($lef_commit)"

# LIBRARY AND NETLIST
read_lef $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
foreach view $views {
  read_lef $lef_dir/$view.lef
}
read_verilog $root/block/pin_access.v
link_design pin_access

# FLOORPLAN
# Margins are whole sites and whole rows, so that the die-based tracks keep
# the same phase in every cell (Metal2 x = 0.24 + 0.48 k, Metal1 y = 0.21 + 0.42 k).
initialize_floorplan -site meso_site -die_area {0 0 29.76 20.16} -core_area {0.96 5.04 28.80 15.12}
source $root/block/tracks.tcl

set block [ord::get_db_block]
set rows [lsort -command {apply {{a b} {expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} [$block getRows]]
foreach row $rows {
  puts "pin_access: [$row getName] y [ord::dbu_to_microns [lindex [$row getOrigin] 1]] [$row getOrient]"
}

# ROW PAIR FOR LSUP_X1
# LSUP_X1 has VDD in its middle and VSS at both edges, so it needs an R0 row
# with an MX row directly above it.
set row_height [[[lindex $rows 0] getSite] getHeight]
set site_width [[[lindex $rows 0] getSite] getWidth]
set base ""
for {set index 0} {$index + 1 < [llength $rows]} {incr index} {
  set lower [lindex $rows $index]
  set upper [lindex $rows [expr {$index + 1}]]
  if {[$lower getOrient] eq "R0" && [$upper getOrient] eq "MX"
      && [lindex [$upper getOrigin] 1] - [lindex [$lower getOrigin] 1] == $row_height} {
    set base $lower
    break
  }
}
if {$base eq ""} {
  error "pin_access: no R0 row with an MX row above it"
}
lassign [$base getOrigin] row_x row_y

# PLACEMENT
proc place_firm {block name x y} {
  set inst [$block findInst $name]
  $inst setOrient R0
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
}
place_firm $block u_lsup [expr {$row_x + 2 * $site_width}] $row_y
place_firm $block u_inv [expr {$row_x + 50 * $site_width}] $row_y

foreach inst [$block getInsts] {
  lassign [$inst getLocation] x y
  puts "pin_access: [$inst getName] [[$inst getMaster] getName] at [ord::dbu_to_microns $x] [ord::dbu_to_microns $y] [$inst getOrient]"
}

# PORTS
# Every port gets a Metal2 pin on the top edge. Without pin shapes, pin_access
# in 26Q2 crashes with signal 11 while it reads the ports.
set x 4.56
foreach port {inv_a inv_y lsup_a lsup_x} {
  place_pin -pin_name $port -layer Metal2 -location [list $x 19.80] -pin_size {0.20 0.72}
  set x [expr {$x + 0.96}]
}

# SUPPLIES
# VDDH and VSSH stay special POWER and GROUND nets here. pin_access runs
# with them as they are, DRT-0307 only comes once the nets are SIGNAL while
# the LEF pins keep USE POWER and GROUND.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VDDH -pin_pattern {^VDDH$} -power
add_global_connection -net VSSH -pin_pattern {^VSSH$} -ground
global_connect

# With SIGNAL_SUPPLIES set, VDDH and VSSH become SIGNAL nets on SIGNAL terminals, as the
# routed block will have them (review R7), so that the router reports their access points too.
if {[info exists ::env(SIGNAL_SUPPLIES)]} {
  foreach name {VDDH VSSH} {
    set net [$block findNet $name]
    $net clearSpecial
    $net setSigType SIGNAL
    foreach iterm [$net getITerms] {
      [$iterm getMTerm] setSigType SIGNAL
    }
  }
}

# PIN ACCESS
set_routing_layers -signal Metal1-Metal3
pin_access

# ACCESS POINTS
# Points are stored relative to the lower left of the placed instance, in the
# placed orientation, so the orientation is undone against the master size.
# Points of all instances of a master are kept on the master pins, so every
# master has one instance only.
set placed [dict create]
foreach inst [$block getInsts] {
  dict lappend placed [[$inst getMaster] getName] $inst
}
dict for {name insts} $placed {
  if {[llength $insts] != 1} {
    error "pin_access: $name has [llength $insts] instances"
  }
}

set lines {}
foreach point [$block getAccessPoints] {
  set mpin [$point getMPin]
  if {$mpin eq "NULL"} {
    continue
  }
  set mterm [$mpin getMTerm]
  set master [$mterm getMaster]
  set inst [dict get $placed [$master getName]]
  lassign [$point getPoint] x y
  switch [$inst getOrient] {
    R0 {}
    MX {set y [expr {[$master getHeight] - $y}]}
    MY {set x [expr {[$master getWidth] - $x}]}
    R180 {
      set x [expr {[$master getWidth] - $x}]
      set y [expr {[$master getHeight] - $y}]
    }
    default {error "pin_access: [$inst getName] has orientation [$inst getOrient]"}
  }
  lappend lines [list [$master getName] [$mterm getName] $x $y]
}
foreach index {3 2} {
  set lines [lsort -index $index -integer $lines]
}
foreach index {1 0} {
  set lines [lsort -index $index $lines]
}

# REPORT
set path $out_dir/openroad_points.txt
set file [open $path w]
puts $file "# openroad [ord::openroad_version], LEF $lef_commit, CELL PIN x y (um, cell origin)"
set counts [dict create]
dict for {name insts} $placed {
  foreach mterm [[[lindex $insts 0] getMaster] getMTerms] {
    if {[$mterm getSigType] eq "SIGNAL"} {
      dict set counts "$name [$mterm getName]" {}
    }
  }
}
foreach line $lines {
  lassign $line cell pin x y
  puts $file [format "%s %s %.3f %.3f" $cell $pin [ord::dbu_to_microns $x] [ord::dbu_to_microns $y]]
  dict lappend counts "$cell $pin" [format "%.3f" [ord::dbu_to_microns $x]]
}
close $file

foreach key [lsort [dict keys $counts]] {
  set xs [dict get $counts $key]
  puts "pin_access: $key [llength $xs] points, Metal2 x [lsort -unique -real $xs]"
}
puts "pin_access: wrote $path"
