# read by stilt.block.judge: BLOCK_ODB in, BLOCK_REPORT out

read_db $::env(BLOCK_ODB)
set block [ord::get_db_block]
set scale [expr {1.0 / [$block getDbUnitsPerMicron]}]
set out [open $::env(BLOCK_REPORT) w]

proc um { values } {
  global scale
  set result {}
  foreach value $values {
    lappend result [format %.3f [expr {$value * $scale}]]
  }
  return [join $result " "]
}

proc rect { box } {
  return [um [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]]
}

puts $out "design [$block getName]"
puts $out "die [rect [$block getDieArea]]"
puts $out "core [rect [$block getCoreArea]]"

set masters {}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set origin [$inst getLocation]
  puts $out "inst [$inst getName] [$master getName] [$master getType] [$inst getOrient]\
    [um $origin] [$inst getPlacementStatus]"
  dict set masters [$master getName] [um [list [$master getWidth] [$master getHeight]]]
}
dict for {name size} $masters {
  puts $out "master $name $size"
}

# via cuts, moved to the via's position
proc cuts { out net box } {
  set via [$box getTechVia]
  if { $via eq "NULL" } {
    set via [$box getBlockVia]
  }
  if { [$via isViaRotated] } {
    error "via [$via getName] of $net is rotated"
  }
  lassign [$box getViaXY] x y
  foreach shape [$via getBoxes] {
    set layer [$shape getTechLayer]
    if { [$layer getType] ne "CUT" } {
      continue
    }
    puts $out "cut $net [$layer getName] [um [list [expr {$x + [$shape xMin]}] [expr {$y + [$shape yMin]}] \
      [expr {$x + [$shape xMax]}] [expr {$y + [$shape yMax]}]]]"
  }
}

foreach net [$block getNets] {
  if { [$net getSigType] ni {POWER GROUND} } {
    continue
  }
  puts $out "net [$net getName] [$net getSigType]"
  foreach swire [$net getSWires] {
    foreach box [$swire getWires] {
      if { [$box isVia] } {
        cuts $out [$net getName] $box
      } else {
        puts $out "shape [$net getName] [[$box getTechLayer] getName] [rect $box]"
      }
    }
  }
}

# signal nets: terminals and the entries of the routed wire, 0 for a net without one
foreach net [$block getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  set wire [$net getWire]
  puts $out "signal [$net getName] $terminals [expr {$wire eq "NULL" ? 0 : [$wire count]}]"
}

# power pins on the upper layers, moved into the block's coordinates
proc placed { transform box } {
  set offset [$transform getOffset]
  set x [lindex $offset 0]
  set y [lindex $offset 1]
  switch [$transform getOrient] {
    R0 { set signs {1 1} }
    MX { set signs {1 -1} }
    MY { set signs {-1 1} }
    R180 { set signs {-1 -1} }
    default { error "pin of a cell in orientation [$transform getOrient]" }
  }
  lassign $signs sx sy
  set xs [list [expr {$x + $sx * [$box xMin]}] [expr {$x + $sx * [$box xMax]}]]
  set ys [list [expr {$y + $sy * [$box yMin]}] [expr {$y + $sy * [$box yMax]}]]
  return [um [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
    [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]]
}

foreach inst [$block getInsts] {
  set transform [$inst getTransform]
  foreach iterm [$inst getITerms] {
    set mterm [$iterm getMTerm]
    if { [$mterm getSigType] ni {POWER GROUND} } {
      continue
    }
    set net [$iterm getNet]
    set net_name [expr {$net eq "NULL" ? "-" : [$net getName]}]
    foreach mpin [$mterm getMPins] {
      foreach box [$mpin getGeometry] {
        set layer [$box getTechLayer]
        if { $layer eq "NULL" || [$layer getRoutingLevel] < 3 } {
          continue
        }
        puts $out "pin [$inst getName] [[$inst getMaster] getName] [$mterm getName] $net_name\
          [$layer getName] [placed $transform $box]"
      }
    }
  }
}

close $out
