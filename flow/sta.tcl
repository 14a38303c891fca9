# Final database at one corner (TIMING_CORNER), alone in the session, with parasitics extracted afresh
set corner $::env(TIMING_CORNER)
set side [string toupper $corner]

foreach library $::env(${side}_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb

# The committed SDC carries the 5 % early and late derate on cells and nets.
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# parasitics
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $::env(${side}_RCX_RULES)
set spef $::env(RESULTS_DIR)/6_final_$corner.spef
write_spef $spef
read_spef $spef

# An unannotated or partly annotated driver is timed without its wire, so it counts as a violation, unless
# its output pin has no net (the clock tree's dummy loads, clkload*) or it is an input port that no cell
# reads (wide, while both of trap 2's offsets are 0), where there is no wire to annotate.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts -nonewline $annotation
set block [ord::get_db_block]
set unannotated 0
set unloaded 0
set listed 0
set section ""
foreach line [split $annotation "\n"] {
  if {[regexp {^Found (\d+) (unannotated|partially unannotated) drivers\.$} $line -> count section]} {
    incr listed $count
    continue
  }
  if {[string trim $line] eq ""} {
    continue
  }
  if {$section eq "" || ![regexp {^\s+(\S+)$} $line -> pin_name]} {
    error "unread line in the annotation report: $line"
  }
  if {[string first / $pin_name] < 0} {
    set bterm [$block findBTerm $pin_name]
    if {$bterm eq "NULL" || $bterm eq ""} {
      error "unannotated driver $pin_name is not in the database"
    }
    set net [$bterm getNet]
    if {$section eq "unannotated" && ($net eq "NULL" || $net eq "" || ![llength [$net getITerms]])} {
      incr unloaded
    } else {
      incr unannotated
    }
    continue
  }
  set iterm [$block findITerm $pin_name]
  if {$iterm eq "NULL" || $iterm eq ""} {
    error "unannotated driver $pin_name is not in the database"
  }
  set net [$iterm getNet]
  if {$section eq "unannotated" && ($net eq "NULL" || $net eq "")} {
    incr unloaded
  } else {
    incr unannotated
  }
}
if {$listed != $unannotated + $unloaded} {
  error "the annotation report counts $listed drivers and lists [expr {$unannotated + $unloaded}]"
}

# An empty timing graph would report an infinite slack, so it stops the run instead.
foreach delay {max min} {
  if {![llength [find_timing_paths -path_delay $delay]]} {
    error "no $delay path is timed at $corner"
  }
}

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# layout figures
set cells 0
foreach instance [$block getInsts] {
  if {[[$instance getMaster] getType] ne "CORE_SPACER"} {
    incr cells
  }
}
set core [$block getCoreArea]
set core_area [expr {[ord::dbu_to_microns [$core dx]] * [ord::dbu_to_microns [$core dy]]}]
set antennas [check_antennas]

set report [open $::env(REPORTS_DIR)/timing_$corner.txt w]
puts $report "corner = $corner"
puts $report "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts $report "hold_slack_ns = [format %.4f [worst_slack -min]]"
puts $report "antenna_violations = $antennas"
puts $report "slew_violations = [sta::max_slew_violation_count]"
puts $report "capacitance_violations = [sta::max_capacitance_violation_count]"
puts $report "fanout_violations = [sta::max_fanout_violation_count]"
puts $report "unannotated_drivers = $unannotated"
puts $report "unloaded_drivers = $unloaded"
puts $report "cells = $cells"
puts $report "core_area_um2 = [format %.1f $core_area]"
close $report
