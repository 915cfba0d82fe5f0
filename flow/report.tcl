# ==============================================================================
# report.tcl  -  final timing report read by kemram.flow_report
# ==============================================================================

set report $::env(REPORTS_DIR)/6_kemram.rpt
set file [open $report w]
close $file

proc heading {report text} {
  set file [open $report a]
  puts $file "\n#### $text"
  close $file
}

# A cell arc on the path, found from the endpoint back: {input output}
proc last_arc {path_end} {
  set pins [[$path_end path] pins]
  for {set index 0} {$index < [llength $pins] - 1} {incr index} {
    set output [lindex $pins $index]
    set input [lindex $pins [expr {$index + 1}]]
    if {[$output is_top_level_port] || [$input is_top_level_port]} continue
    if {[$output instance] ne [$input instance]} continue
    if {[get_property $output direction] ne "output"} continue
    return [list $input $output]
  }
  error "report.tcl: no cell arc on the path to [get_full_name [$path_end pin]]"
}

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

heading $report "clock"
report_clock_properties >> $report

foreach scene $::env(CORNERS) {

  # Worst path of each group
  heading $report "paths $scene"
  report_checks -path_delay min_max -scenes $scene -group_path_count 1 \
    -digits 4 -format full >> $report

  # Derate as applied: one arc's delay on a path against the same arc alone
  foreach side {max min} {
    set path_end [lindex [find_timing_paths -path_delay $side -scenes $scene -sort_by_slack] 0]
    lassign [last_arc $path_end] input output
    heading $report "derate $scene $side [get_full_name $input] [get_full_name $output]"
    report_checks -path_delay $side -scenes $scene -through $output -to [$path_end pin] \
      -digits 6 -format full_clock_expanded -fields input_pin >> $report
    report_dcalc -from $input -to $output -scene $scene -$side -digits 6 >> $report
  }

  # Each input's worst setup and hold path
  heading $report "inputs $scene"
  foreach port [all_inputs -no_clocks] {
    report_checks -from $port -path_delay min_max -scenes $scene -digits 4 -format full >> $report
  }
}

# ------------------------------------------------------------------------------
# Input pins
# ------------------------------------------------------------------------------

# Each input's load as the macro presents it: the cells it drives and its wire
heading $report "pins"
foreach port [all_inputs] {
  report_net -digits 4 [get_full_name $port] >> $report
}
