# Run by python3 -m stilt.block.sta once per Liberty corner, with the inputs in the environment.
# Every part of the output starts with a line "%% NAME ARGS", and the judgement fails on any line
# that it does not expect, so nothing else may be printed.

proc input {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "%% error $name is not set"
    exit 1
  }
  return $::env($name)
}

proc section {args} {
  puts "%% [join $args]"
}

set corner [input STA_CORNER]
set stilt_liberty [input STA_STILT_LIBERTY]
set kit_liberty [input STA_KIT_LIBERTY]
set netlist [input STA_NETLIST]
set top [input STA_TOP]
set sdc [input STA_SDC]
set spef [input STA_SPEF]
set run_dir [input STA_RUN_DIR]

foreach path [list $stilt_liberty $kit_liberty $netlist $sdc $spef] {
  if {![file readable $path]} {
    section error "$path: no such file"
    exit 1
  }
}

section corner $corner

# libraries
# Each read lists the libraries it added by name, so that a file of the wrong corner is caught.
# They are told apart by handle, because OpenSTA adds a second library of a known name beside the first.
proc read_library {role path} {
  set before [get_libs -quiet *]
  section liberty $path
  read_liberty $path
  set added {}
  foreach library [get_libs -quiet *] {
    if {$library ni $before} {
      lappend added $library
    }
  }
  section library $role $path
  foreach library $added {
    puts [get_name $library]
  }
  return $added
}

set stilt_libraries [read_library stilt $stilt_liberty]
read_library kit $kit_liberty

# design
section netlist $netlist
read_verilog $netlist
section link $top
link_design $top

# OpenSTA links a cell that no library defines as a black box with a warning only, so every
# instance is checked for a Liberty cell here.
section instances
set stilt_cells {}
set count 0
foreach cell [get_cells -hierarchical *] {
  incr count
  set lib_cell [$cell liberty_cell]
  if {$lib_cell eq "NULL"} {
    puts "unlinked [get_full_name $cell] [get_property $cell ref_name]"
  } elseif {[$lib_cell liberty_library] in $stilt_libraries} {
    puts "stilt [get_full_name $cell] [$lib_cell name]"
    lappend stilt_cells $cell
  }
}
puts "count $count"

section sdc $sdc
read_sdc $sdc
section spef $spef
read_spef $spef

# parasitics
section annotation
report_parasitic_annotation -report_unannotated
section floating
foreach pin [get_pins -hierarchical *] {
  if {[get_property $pin direction] eq "output" && [$pin net] eq "NULL"} {
    puts [get_full_name $pin]
  }
}

section checks
check_setup -verbose

# worst paths, one per path group
section setup
report_checks -path_delay max -group_path_count 1 -format json
section worst max
report_worst_slack -max -digits 4
section hold
report_checks -path_delay min -group_path_count 1 -format json
section worst min
report_worst_slack -min -digits 4

# paths through the STILT cells, the worst one to each endpoint
foreach cell $stilt_cells {
  set name [get_full_name $cell]
  set outputs [get_pins -of_objects $cell -filter "direction == output"]
  foreach delay {max min} {
    section through $name [get_name [$cell liberty_cell]] $delay
    report_checks -through $outputs -path_delay $delay -group_path_count 100000 \
      -endpoint_path_count 1 -format json
  }
}

# readable copy for the run folder
set paths [file join $run_dir $corner.paths]
report_checks -path_delay min_max -format full_clock_expanded -fields {cap slew fanout} -digits 3 > $paths
foreach cell $stilt_cells {
  report_checks -through [get_pins -of_objects $cell -filter "direction == output"] -path_delay min_max \
    -group_path_count 100000 -endpoint_path_count 1 -format full_clock_expanded \
    -fields {cap slew fanout} -digits 3 >> $paths
}

section end
