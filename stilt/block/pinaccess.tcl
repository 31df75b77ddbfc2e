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
  if {[regexp {\[(WARNING|ERROR) ODB-\d+\][^\n]*} $log problem]} {
    stop "$lef: $problem"
  }
  if {$status} {
    stop "$lef: $message"
  }
}

set db [ord::get_db]
set tech [$db getTech]
set dbu [$tech getDbUnitsPerMicron]
set master [$db findMaster $pinaccess(cell)]
if {$master eq "NULL"} {
  stop "no macro $pinaccess(cell) in the LEF files read"
}

# the master as the database holds it, for the judge
puts "pinaccess: master [$master getName] [$master getType] [$master getWidth] [$master getHeight] $dbu"
set site [$master getSite]
if {$site eq "NULL"} {
  stop "$pinaccess(cell) has no SITE"
}
puts "pinaccess: site [$site getName] [$site getWidth] [$site getHeight]"
foreach mterm [$master getMTerms] {
  puts "pinaccess: pin [$mterm getName] [$mterm getSigType] [llength [$mterm getMPins]]"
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
set queue [dict create]
set index 0
foreach orientation $orientations {
  set y [expr {$core_y1 + $index * $row_height}]
  set row_orientation [expr {$index % 2 ? "MX" : "R0"}]
  odb::dbRow_create $block row_$index $site $core_x1 $y $row_orientation HORIZONTAL $sites $site_width
  set inst [odb::dbInst_create $block $master $orientation]
  $inst setOrient $orientation
  $inst setLocation $core_x1 $y
  $inst setPlacementStatus FIRM
  dict set queue $orientation {}
  foreach iterm [$inst getITerms] {
    set mterm [$iterm getMTerm]
    if {[$mterm getSigType] in {POWER GROUND}} {
      continue
    }
    odb::dbNet_create $block "${orientation}_[$mterm getName]"
    lappend signal_iterms $iterm
    dict lappend queue $orientation $iterm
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

# Each instance gets one more signal pin per round, and a round that fails disconnects the pin it
# names. A pin without an access point stops the router at the first such pin of an instance, and
# DRT-0087 names only the instance whose pins have access points that no via pattern joins, so
# adding one pin at a time is what ties either message to a pin.
set failed [dict create]
set kept [dict create]
set trial [dict create]
set rounds [expr {2 * [llength $signal_iterms] + 1}]
set round 0
while {1} {
  incr round
  if {$round > $rounds} {
    stop "pin access still fails after $rounds rounds"
  }
  dict for {name iterms} $queue {
    if {![dict exists $trial $name] && [llength $iterms]} {
      set iterm [lindex $iterms 0]
      dict set queue $name [lrange $iterms 1 end]
      $iterm connect [$block findNet "${name}_[[$iterm getMTerm] getName]"]
      dict set trial $name $iterm
    }
  }

  utl::teeStringBegin
  set status [catch {pin_access {*}$arguments} message]
  set log [utl::teeStringEnd]
  if {!$status} {
    dict for {name iterm} $trial {
      dict lappend kept $name [[$iterm getMTerm] getName]
    }
    set trial [dict create]
    set waiting 0
    dict for {name iterms} $queue {
      incr waiting [llength $iterms]
    }
    if {!$waiting} {
      break
    }
    continue
  }

  set named 0
  foreach {code pattern} {
    DRT-0073 {\[ERROR DRT-0073\] No access point for ([^/\s]+)/(\S+) \(}
    DRT-0086 {\[ERROR DRT-0086\] Term ([^/\s]+)/(\S+) \(}
  } {
    foreach {- name term} [regexp -all -inline $pattern $log] {
      if {![dict exists $trial $name]} {
        continue
      }
      set iterm [dict get $trial $name]
      if {[[$iterm getMTerm] getName] eq $term} {
        $iterm disconnect
        dict set failed $name $term [list $code]
        dict unset trial $name
        incr named
      }
    }
  }
  set pattern {\[WARNING DRT-0087\] No valid pattern for unique instance (\S+), master is }
  foreach {- name} [regexp -all -inline $pattern $log] {
    if {![dict exists $trial $name]} {
      continue
    }
    set iterm [dict get $trial $name]
    set others [expr {[dict exists $kept $name] ? [dict get $kept $name] : {}}]
    $iterm disconnect
    dict set failed $name [[$iterm getMTerm] getName] [list DRT-0087 {*}$others]
    dict unset trial $name
    incr named
  }
  if {!$named} {
    stop "pin_access failed without naming a new pin: $message"
  }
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
