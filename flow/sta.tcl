# get_nets gives NULL for a pin left open
proc pin_net {pin} {
  set net [get_nets -quiet -of_objects $pin]
  if {$net eq "NULL"} {
    return ""
  }
  return $net
}

proc register_cell {cell registers} {
  return [expr {[lsearch -exact $registers [get_full_name $cell]] >= 0}]
}

# start points of a pin's fan-in cone, up to ports and register outputs
proc fanin_starts {pin registers} {
  set starts {}
  set net [pin_net $pin]
  if {$net eq ""} {
    return $starts
  }
  foreach port [get_ports -quiet -of_objects $net] {
    if {[get_property $port direction] eq "input"} {
      lappend starts [get_full_name $port]
    }
  }
  foreach driver [get_pins -quiet -of_objects $net -filter "direction == output"] {
    set cell [get_cells -of_objects $driver]
    if {[register_cell $cell $registers]} {
      lappend starts [get_full_name $driver]
      continue
    }
    foreach input [get_pins -quiet -of_objects $cell -filter "direction == input"] {
      lappend starts {*}[fanin_starts $input $registers]
    }
  }
  return [lsort -unique $starts]
}

read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design dsm_seq
read_spef $::env(STA_SPEF)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
set_cmd_units -time ns
set report $::env(STA_REPORT)

# every driven net must carry extracted parasitics
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
foreach line [split $annotation "\n"] {
  if {[regexp {^\s+(\S+)$} $line -> name]} {
    if {[pin_net [get_pins $name]] ne ""} {
      error "no parasitics on the net of $name"
    }
  }
}

# coverage: register data pins and clock gate enables
# A pin without a check is accepted only where pd is its sole start, since pd is a false path.
set registers {}
foreach cell [all_registers -cells] {
  lappend registers [get_full_name $cell]
}
set gates [get_pins -quiet -of_objects [get_cells -quiet -filter "ref_name =~ sg13g2_*lgcp*"] -filter "name == GATE"]
set checked 0
set exempt {}
foreach pin [concat [all_registers -data_pins] $gates] {
  set name [get_full_name $pin]
  set setup [llength [find_timing_paths -to $pin -path_delay max]]
  set hold [llength [find_timing_paths -to $pin -path_delay min]]
  if {$setup && $hold} {
    incr checked
    continue
  }
  set starts [fanin_starts $pin $registers]
  if {$starts ne [list pd]} {
    error "$name has no setup or no hold check (starts: $starts)"
  }
  lappend exempt $name
}
puts "coverage $checked [llength $exempt] [join $exempt { }]"

# worst paths
foreach {check delay} {setup max hold min} {
  set paths [find_timing_paths -path_delay $delay -group_path_count 1 -sort_by_slack]
  if {![llength $paths]} {
    error "no $check path"
  }
  set path [lindex $paths 0]
  set start [get_full_name [get_property $path startpoint]]
  set end [get_full_name [get_property $path endpoint]]
  puts "worst $check [get_property $path slack] $start $end"
}

check_setup -verbose > $report
report_checks -path_delay max -format full_clock_expanded -digits 3 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 3 >> $report
report_checks -path_delay max -group_path_count 100 -format end -digits 3 >> $report
report_checks -path_delay min -group_path_count 100 -format end -digits 3 >> $report
