# expects the array pinaccess: cell, lefs, tracks, die, core, routing_layers, via_in_pin

proc stop {message} {
  puts "pinaccess: error $message"
  exit 1
}

proc to_dbu {value} {
  global dbu
  set scaled [expr {$value * $dbu}]
  set rounded [expr {round($scaled)}]
  if {abs($scaled - $rounded) > 1e-6} {
    stop "$value um is off the database grid"
  }
  return $rounded
}

proc rect {box} {
  lassign [lmap value $box {to_dbu $value}] x1 y1 x2 y2
  return [odb::new_Rect $x1 $y1 $x2 $y2]
}

# libraries
foreach lef $pinaccess(lefs) {
  utl::teeStringBegin
  set status [catch {read_lef $lef} message]
  set log [utl::teeStringEnd]
  if {$status} {
    stop "$lef: $message"
  }
  if {[regexp {\[(WARNING|ERROR) ODB-\d+\][^\n]*} $log problem]} {
    stop "$lef: $problem"
  }
}

set db [ord::get_db]
set tech [$db getTech]
set dbu [$tech getDbUnitsPerMicron]
set master [$db findMaster $pinaccess(cell)]
if {$master eq "NULL"} {
  stop "no macro $pinaccess(cell) in the LEF files read"
}
set site [$master getSite]
if {$site eq "NULL" || [$site getName] ne "CoreSiteDH"} {
  stop "$pinaccess(cell) is not on site CoreSiteDH"
}

# die, core and one double-height row per orientation
set chip [odb::dbChip_create $db $tech]
set block [odb::dbBlock_create $chip pinaccess]
$block setDefUnits $dbu
$block setDieArea [rect $pinaccess(die)]
$block setCoreArea [rect $pinaccess(core)]

lassign [lmap value $pinaccess(core) {to_dbu $value}] core_x1 core_y1 core_x2 core_y2
set site_width [$site getWidth]
set row_height [$site getHeight]
set sites [expr {($core_x2 - $core_x1) / $site_width}]
if {$sites * $site_width < [$master getWidth]} {
  stop "$pinaccess(cell) is wider than the core"
}

# R0 and MY sit in even rows (R0), MX and R180 in odd rows (MX)
set orientations {R0 MX MY R180}
if {$core_y1 + [llength $orientations] * $row_height > $core_y2} {
  stop "the core holds fewer than [llength $orientations] double-height rows"
}
set signal_iterms {}
set index 0
foreach orientation $orientations {
  set y [expr {$core_y1 + $index * $row_height}]
  set row_orientation [expr {$index % 2 ? "MX" : "R0"}]
  odb::dbRow_create $block row_$index $site $core_x1 $y $row_orientation HORIZONTAL $sites $site_width
  set inst [odb::dbInst_create $block $master $orientation]
  $inst setOrient $orientation
  $inst setLocation $core_x1 $y
  $inst setPlacementStatus FIRM
  foreach iterm [$inst getITerms] {
    set mterm [$iterm getMTerm]
    if {[$mterm getSigType] in {POWER GROUND}} {
      continue
    }
    $iterm connect [odb::dbNet_create $block "${orientation}_[$mterm getName]"]
    lappend signal_iterms $iterm
  }
  incr index
}

source $pinaccess(tracks)
set_routing_layers -signal [join $pinaccess(routing_layers) -]

set arguments {}
if {[llength $pinaccess(via_in_pin)] == 2} {
  lassign $pinaccess(via_in_pin) bottom top
  lappend arguments -via_in_pin_bottom_layer $bottom -via_in_pin_top_layer $top
}

# the router stops at the first pin of each instance that has no access point, so each named pin
# is disconnected and pin access is run again until it passes
set failed [dict create]
set rounds [expr {[llength $signal_iterms] + 1}]
set passed 0
for {set round 1} {$round <= $rounds && !$passed} {incr round} {
  utl::teeStringBegin
  set status [catch {pin_access {*}$arguments} message]
  set log [utl::teeStringEnd]
  if {!$status} {
    set passed 1
    continue
  }
  set named 0
  foreach {code pattern} {
    DRT-0073 {\[ERROR DRT-0073\] No access point for ([^/\s]+)/(\S+) \(}
    DRT-0086 {\[ERROR DRT-0086\] Term ([^/\s]+)/(\S+) \(}
  } {
    foreach {- name term} [regexp -all -inline $pattern $log] {
      set inst [$block findInst $name]
      if {$inst eq "NULL"} {
        continue
      }
      set iterm [$inst findITerm $term]
      if {$iterm ne "NULL" && [$iterm getNet] ne "NULL"} {
        $iterm disconnect
        dict set failed $name $term $code
        incr named
      }
    }
  }
  if {!$named} {
    stop "pin_access failed without naming a new pin: $message"
  }
}
if {!$passed} {
  stop "pin access still fails after $rounds rounds"
}

# results
foreach iterm $signal_iterms {
  set orientation [[$iterm getInst] getName]
  set term [[$iterm getMTerm] getName]
  if {[dict exists $failed $orientation $term]} {
    puts "pinaccess: $orientation $term none [dict get $failed $orientation $term]"
  } else {
    puts "pinaccess: $orientation $term [llength [$iterm getPrefAccessPoints]]"
  }
}
puts "pinaccess: done"
