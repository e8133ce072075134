# SETTINGS

proc refuse {message} {
  puts "\[ERROR RG\] $message"
  exit 1
}

proc setting {name {default ""}} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  if {$default eq ""} {
    refuse "the flow needs $name"
  }
  return $default
}

proc number {name {default ""}} {
  set value [setting $name $default]
  if {![string is double -strict $value]} {
    refuse "$name is not a number: $value"
  }
  return $value
}

set site_width 0.48
set row_height 3.78
set block_dir [file dirname [file normalize [info script]]]
set out [setting RG_OUT build/block]
set lef_dir [setting RG_LEF_DIR build/lef]
set sites_lef [setting RG_SITES_LEF lef/raft_guard_sites.lef]
set steps [setting RG_STEPS "floorplan pdn place fill power route write"]
set threads [expr {min([number RG_THREADS 1], 3)}]
set strap_pitch [number RG_STRAP_PITCH 30.72]  ;# 64 sites
set strap_offset [number RG_STRAP_OFFSET 7.92]  ;# centre of site 16
set strap_width [number RG_STRAP_WIDTH 0.20]
set_thread_count $threads
file mkdir $out

proc step {name body} {
  if {[lsearch -exact $::steps $name] < 0} {
    return
  }
  set start [clock milliseconds]
  uplevel 1 $body
  puts [format "rg-step %s %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# grid values in database units, so that sums and remainders are exact
proc dbu {microns} {
  return [expr {round($microns * [$::block getDbUnitsPerMicron])}]
}

# LIBRARIES

proc kit_lef {} {
  set path [file join [setting PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
  if {![file exists $path]} {
    refuse "no technology LEF of ihp-sg13g2 at $path"
  }
  return $path
}

set tech_lef [setting RG_TECH_LEF [kit_lef]]
puts "technology LEF: $tech_lef"
read_lef $tech_lef
read_lef $sites_lef
foreach lef [lsort [glob -nocomplain [file join $lef_dir rg_*.lef]]] {
  read_lef $lef
}
read_verilog [setting RG_NETLIST]
link_design [setting RG_TOP rg_block]
set block [ord::get_db_block]
source [file join $block_dir power.tcl]

# FLOORPLAN

# The core holds whole row pairs, because a pair's shared edge carries VDDV and the VDD line
# that the straps feed. An odd row would leave its top edge unfed.
proc check_core {width height} {
  set pair [dbu [expr {2 * $::row_height}]]
  set site [dbu $::site_width]
  if {$height <= 0 || [dbu $height] % $pair != 0} {
    refuse "core height $height um is not a whole number of row pairs ([expr {2 * $::row_height}] um)"
  }
  if {$width <= 0 || [dbu $width] % $site != 0} {
    refuse "core width $width um is not a whole number of sites ($::site_width um)"
  }
}

proc check_rows {} {
  set rows [$::block getRows]
  if {[llength $rows] % 2 != 0} {
    refuse "the floorplan made [llength $rows] rows, not whole row pairs"
  }
  set bottom [lindex [lsort -integer [lmap row $rows {lindex [$row getOrigin] 1}]] 0]
  foreach row $rows {
    set index [expr {([lindex [$row getOrigin] 1] - $bottom) / [dbu $::row_height]}]
    set wanted [expr {$index % 2 ? "MX" : "R0"}]
    if {[$row getOrient] ne $wanted} {
      refuse "row [$row getName] is [$row getOrient], where VSS at the core's bottom edge needs $wanted"
    }
  }
}

proc tracks {x y} {
  # Metal2 and Metal4 tracks sit on site centres, x = 0.24 + 0.48k from each cell origin
  set pitch_x [dbu $::site_width]
  set pitch_y [dbu 0.42]
  set offset_x [expr {([dbu $x] + $pitch_x / 2) % $pitch_x}]
  set offset_y [expr {[dbu $y] % $pitch_y}]
  set units [$::block getDbUnitsPerMicron]
  foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset [expr {double($offset_x) / $units}] -x_pitch $::site_width \
      -y_offset [expr {double($offset_y) / $units}] -y_pitch 0.42
  }
}

step floorplan {
  set core_width [number RG_CORE_WIDTH]
  set core_height [number RG_CORE_HEIGHT]
  set margin_x [number RG_MARGIN_X 10.08]
  set margin_y [number RG_MARGIN_Y 7.56]
  check_core $core_width $core_height
  initialize_floorplan -site rg_site \
    -die_area [list 0 0 [expr {$core_width + 2 * $margin_x}] [expr {$core_height + 2 * $margin_y}]] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]
  check_rows
  tracks $margin_x $margin_y
  place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 2 -min_distance 2
  tapcell -tapcell_master rg_tap_1 -distance 14
}

# POWER GRID

# pdngen draws only VDD: the Metal3 line over each VDDV rail, which the cells carry already,
# and the Metal4 straps that land on it. VSS and VDDV come from power.tcl.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VDDV -pin_pattern {^VDDV$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground

# Straps sit on Metal4 tracks, and the VSS straps of power.tcl halfway between them do too.
proc check_straps {pitch offset} {
  set site [dbu $::site_width]
  if {[dbu $pitch] <= 0 || [dbu $pitch] % (2 * $site) != 0} {
    refuse "strap pitch $pitch um is not a whole number of site pairs"
  }
  if {([dbu $offset] - $site / 2) % $site != 0} {
    refuse "strap offset $offset um is off the Metal4 tracks (0.24 + 0.48k um from the core edge)"
  }
}

step pdn {
  check_straps $strap_pitch $strap_offset
  global_connect
  set_voltage_domain -name CORE -power VDD -ground VSS
  define_pdn_grid -name core -voltage_domains CORE -pins Metal4
  add_pdn_stripe -grid core -layer Metal3 -width 0.20 -followpins -nets VDD
  add_pdn_stripe -grid core -layer Metal4 -width $strap_width -pitch $strap_pitch -offset $strap_offset -nets VDD
  add_pdn_connect -grid core -layers {Metal3 Metal4}
  pdngen
}

# PLACEMENT

step place {
  global_placement -density [number RG_DENSITY 0.65]
  detailed_placement
  check_placement -verbose
}

# Fill before routing. A gap of three sites or more would let the router use the Metal3 track
# over VDDV, and a filler placed there later would short VDD to that wire.
step fill {
  filler_placement {rg_fill_1 rg_fill_2}
  global_connect
  check_placement -verbose
}

step power {
  draw_vss_grid $strap_pitch $strap_offset $strap_width
  draw_vddv_spine
}

# ROUTING

step route {
  set_routing_layers -signal Metal2-Metal5
  global_route -verbose
  detailed_route -output_drc [file join $out 5_route_drc.rpt] -verbose 1
  set violations [detailed_route_num_drvs]
  if {$violations > 0} {
    refuse "detailed routing left $violations violations, see [file join $out 5_route_drc.rpt]"
  }
  report_wire_length -summary -detailed_route
  report_design_area
}

step write {
  write_db [file join $out 6_final.odb]
  write_def [file join $out 6_final.def]
  write_verilog [file join $out 6_final.v]
}
