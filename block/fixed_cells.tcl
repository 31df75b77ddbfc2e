proc fix_cell { name master net orientation x y } {
  set block [ord::get_db_block]
  set dbu [$block getDbUnitsPerMicron]
  set inst [$block findInst $name]
  if { $inst eq "NULL" } {
    error "fixed cells: no instance $name"
  }
  if { [[$inst getMaster] getName] ne $master } {
    error "fixed cells: $name is a [[$inst getMaster] getName], not a $master"
  }
  set x [expr {round($x * $dbu)}]
  set y [expr {round($y * $dbu)}]
  set width [[$inst getMaster] getWidth]

  # a double-height row at y that holds the cell on its site grid
  set legal {R0 {R0 MY} MX {MX R180}}
  set found 0
  foreach row [$block getRows] {
    set site [$row getSite]
    lassign [$row getOrigin] row_x row_y
    set row_end [expr {$row_x + [$row getSiteCount] * [$row getSpacing]}]
    if { $site ne [[$inst getMaster] getSite] || $row_y != $y || $x < $row_x || $x + $width > $row_end } {
      continue
    }
    if { ($x - $row_x) % [$row getSpacing] } {
      error "fixed cells: $name at x = [expr {$x / double($dbu)}] um is off the sites of [$row getName]"
    }
    set row_orientation [$row getOrient]
    if { $orientation ni [dict get $legal $row_orientation] } {
      error "fixed cells: $name in $orientation on [$row getName], which is $row_orientation"
    }
    set found 1
    break
  }
  if { !$found } {
    error "fixed cells: no [[[$inst getMaster] getSite] getName] row holds $name at\
      ([expr {$x / double($dbu)}], [expr {$y / double($dbu)}]) um"
  }

  $inst setOrient $orientation
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
  puts "fixed cells: $name ($master) $orientation at ([expr {$x / double($dbu)}],\
    [expr {$y / double($dbu)}]) um under the $net stripe"
}

# positions from stilt.block.place, which make block runs first
source $::env(STILT_FIXED_CELLS)
