# The level shifters and the clamp are buffers and an AND gate by function, so the resizer
# would otherwise remove, resize or swap them. Nets on their 3.3 V side must not get a kit buffer.
set stilt_masters {iso_and_x1 lsdn_x1 lsup_ccm_x1 lsup_xc_x1}

set stilt_insts {}
set high_nets {}
foreach inst [[ord::get_db_block] getInsts] {
  set master [[$inst getMaster] getName]
  if { [lsearch -exact $stilt_masters $master] < 0 } {
    continue
  }
  lappend stilt_insts [$inst getName]

  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if { $net == "NULL" } {
      continue
    }
    set port [[$iterm getMTerm] getName]
    if { ($master eq "lsdn_x1" && $port eq "A") || ([string match lsup_* $master] && $port eq "X") } {
      lappend high_nets [$net getName]
    }
  }
}
if { [llength $stilt_insts] == 0 } {
  error "no STILT cell in the netlist"
}

# global_connect skips instances that are dont_touch, so the supplies are joined first
source [file join [file dirname [info script]] global_connect.tcl]

set_dont_touch [get_cells $stilt_insts]
set_dont_touch [get_nets $high_nets]
puts "dont_touch: [llength $stilt_insts] STILT cells, [llength $high_nets] nets on 3.3 V"
