# HELPERS

proc layer {name} {
  return [[[ord::get_db] getTech] findLayer $name]
}

proc tech_via {name} {
  set via [[[ord::get_db] getTech] findVia $name]
  if {$via eq "NULL" || $via eq ""} {
    refuse "the technology LEF has no via $name"
  }
  return $via
}

proc special_net {name} {
  set net [$::block findNet $name]
  if {$net eq "NULL" || $net eq ""} {
    set net [odb::dbNet_create $::block $name]
  }
  $net setSpecial
  return $net
}

proc block_pin {net use layer box} {
  set term [$::block findBTerm [$net getName]]
  if {$term eq "NULL" || $term eq ""} {
    set term [odb::dbBTerm_create $net [$net getName]]
    $term setIoType INOUT
    $term setSigType $use
    $term setSpecial
  }
  set pin [odb::dbBPin_create $term]
  odb::dbBox_create $pin [layer $layer] {*}$box
  $pin setPlacementStatus FIRM
}

proc rect {wire layer box} {
  odb::dbSBox_create $wire [layer $layer] {*}$box STRIPE
}

proc via {wire name x y} {
  odb::dbSBox_create $wire [tech_via $name] $x $y STRIPE
}

# VDDV and VSS edges of the rows, from the core's bottom edge, which is VSS
proc edges {which} {
  set core [$::block getCoreArea]
  set row [dbu $::row_height]
  set found {}
  set start [expr {$which eq "VSS" ? 0 : $row}]
  for {set y [expr {[$core yMin] + $start}]} {$y <= [$core yMax]} {incr y [expr {2 * $row}]} {
    lappend found $y
  }
  return $found
}

# cell metal of nets other than the one given, as {layer x0 y0 x1 y1} in block units
proc cell_metal {layers except} {
  set found {}
  foreach inst [$::block getInsts] {
    set master [$inst getMaster]
    set box [$inst getBBox]
    set x [$box xMin]
    set y [$box yMin]
    set width [$master getWidth]
    set height [$master getHeight]
    set orient [$inst getOrient]
    set shapes {}
    foreach term [$master getMTerms] {
      if {[$term getName] eq $except} {
        continue
      }
      foreach pin [$term getMPins] {
        lappend shapes {*}[$pin getGeometry]
      }
    }
    lappend shapes {*}[$master getObstructions]
    foreach shape $shapes {
      set name [[$shape getTechLayer] getName]
      if {[lsearch -exact $layers $name] < 0} {
        continue
      }
      set x0 [$shape xMin]
      set x1 [$shape xMax]
      set y0 [$shape yMin]
      set y1 [$shape yMax]
      if {$orient in {MY R180}} {
        lassign [list [expr {$width - $x1}] [expr {$width - $x0}]] x0 x1
      }
      if {$orient in {MX R180}} {
        lassign [list [expr {$height - $y1}] [expr {$height - $y0}]] y0 y1
      }
      lappend found [list $name [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
    }
  }
  return $found
}

proc near {shapes layer box clearance} {
  lassign $box x0 y0 x1 y1
  foreach shape $shapes {
    lassign $shape name a0 b0 a1 b1
    if {$name eq $layer && $a0 < $x1 + $clearance && $a1 > $x0 - $clearance
        && $b0 < $y1 + $clearance && $b1 > $y0 - $clearance} {
      return 1
    }
  }
  return 0
}

# VSS GRID

# Metal4 VSS straps midway between the VDD straps, each joined to every VSS rail by a
# Via1-Via2-Via3 stack. A stack is left out where cell Metal2 or Metal3 of another net lies
# within spacing of its pads, and every VSS rail must keep at least one stack.
proc draw_vss_grid {pitch offset width} {
  set net [special_net VSS]
  set wire [odb::dbSWire_create $net ROUTED]
  set core [$::block getCoreArea]
  set half [expr {[dbu $width] / 2}]
  set spacing [dbu 0.21]
  set pad [dbu 0.105]
  set reach [dbu 0.37]
  set blocking [cell_metal {Metal2 Metal3} VSS]
  set rails [edges VSS]
  set fed [dict create]
  set straps 0
  set left 0
  for {set x [expr {[$core xMin] + [dbu $offset] + [dbu $pitch] / 2}]} {$x < [$core xMax]} {incr x [dbu $pitch]} {
    set strap [list [expr {$x - $half}] [expr {[$core yMin] - [dbu 0.20]}] [expr {$x + $half}] [expr {[$core yMax] + [dbu 0.20]}]]
    rect $wire Metal4 $strap
    block_pin $net GROUND Metal4 $strap
    incr straps
    foreach y $rails {
      set metal2 [list [expr {$x - $pad}] [expr {$y - $reach}] [expr {$x + $pad}] [expr {$y + $reach}]]
      set metal3 [list [expr {$x - $reach}] [expr {$y - $pad}] [expr {$x + $reach}] [expr {$y + $pad}]]
      if {[near $blocking Metal2 $metal2 $spacing] || [near $blocking Metal3 $metal3 $spacing]} {
        incr left
        continue
      }
      via $wire Via1_XY $x $y
      rect $wire Metal2 $metal2
      via $wire Via2_YX $x $y
      rect $wire Metal3 $metal3
      via $wire Via3_XY $x $y
      dict incr fed $y
    }
  }
  foreach y $rails {
    if {![dict exists $fed $y]} {
      refuse "the VSS rail at y = [expr {double($y) / [$::block getDbUnitsPerMicron]}] um got no via stack"
    }
  }
  puts "VSS: $straps Metal4 straps, [expr {$straps * [llength $rails] - $left}] via stacks, $left left out beside cell metal"
}

# VDDV SPINE

# Until rg_hdr_1 exists each row pair's VDDV is a net of its own. A Metal2 spine left of the
# core joins them, and Metal1 stubs carry each rail out to it, so no VDDV shape lies above
# Metal1 inside the rows.
proc draw_vddv_spine {} {
  set net [special_net VDDV]
  set wire [odb::dbSWire_create $net ROUTED]
  set core [$::block getCoreArea]
  set centre [expr {[$core xMin] - [dbu 1.20]}]
  set half [dbu 0.20]
  set rail [dbu 0.22]
  set rails [edges VDDV]
  if {[llength $rails] == 0} {
    refuse "the core has no VDDV rail"
  }
  foreach y $rails {
    rect $wire Metal1 [list [expr {$centre - $half}] [expr {$y - $rail}] [expr {[$core xMin] + [dbu 0.24]}] [expr {$y + $rail}]]
    via $wire Via1_s $centre $y
  }
  set spine [list [expr {$centre - $half}] [expr {[lindex $rails 0] - $half}] [expr {$centre + $half}] [expr {[lindex $rails end] + $half}]]
  rect $wire Metal2 $spine
  block_pin $net POWER Metal2 $spine
  puts "VDDV: [llength $rails] rails joined by a Metal2 spine at x = [expr {double($centre) / [$::block getDbUnitsPerMicron]}] um"
}
