#!/usr/bin/env tclsh
# sar_cal through the stock OpenROAD flow on ihp-sg13g2, timed at the slow and fast corners

set flow_dir [file normalize [file dirname [info script]]]
set root [file dirname $flow_dir]

proc fail {message} {
  puts stderr "sar_flow: $message"
  exit 1
}

foreach name {FLOW_HOME PDK_ROOT} {
  if {![info exists ::env($name)]} {
    fail "$name is not set"
  }
}

# one openroad for the flow and the timing
set openroad [lindex [auto_execok openroad] 0]
if {$openroad eq ""} {
  fail "openroad is not installed"
}

# work folder
# The flow writes only here: the signoff run folder when there is one,
# otherwise build/flow.
if {[info exists env(SIGNOFF_DIR)]} {
  set work [file normalize $env(SIGNOFF_DIR)/orfs]
} else {
  set work [file join $root build flow orfs]
}
file delete -force $work
file mkdir $work

set variant base
set results $work/results/ihp-sg13g2/sar_cal/$variant
set reports $work/reports/ihp-sg13g2/sar_cal/$variant
set logs $work/logs/ihp-sg13g2/sar_cal/$variant

# flow
# The stock flow's Makefile runs serially. A calling make's -j, handed down
# in MAKEFLAGS (make -j2 in CI), made it lose a floorplan prerequisite.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
  unset -nocomplain ::env($name)
}
set flow_log $work/flow.log
set started [clock seconds]
set make_command [list make -C $work -f $env(FLOW_HOME)/Makefile \
    DESIGN_CONFIG=$flow_dir/config.mk WORK_HOME=$work FLOW_VARIANT=$variant \
    OPENROAD_EXE=$openroad NUM_CORES=2 finish]
if {[catch {exec {*}$make_command >& $flow_log}]} {
  if {[file exists $flow_log]} {
    set channel [open $flow_log]
    set lines [split [read $channel] \n]
    close $channel
    puts stderr [join [lrange $lines end-30 end] \n]
  }
  fail "the flow failed, see $flow_log"
}
puts stderr "sar_flow: flow done in [expr {[clock seconds] - $started}] s"

foreach file [list $results/6_final.odb $results/6_final.spef $results/6_final.gds] {
  if {![file exists $file]} {
    fail "the flow wrote no [file tail $file]"
  }
}

proc read_text {path} {
  if {![file exists $path]} {
    fail "missing report $path"
  }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# timing, one corner a session
set corners [dict create \
    slow $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    fast $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]

set setup_worst ""
set hold_worst ""
dict for {corner liberty} $corners {
  set script $work/sta_$corner.tcl
  set channel [open $script w]
  puts $channel [join [list \
      "read_liberty $liberty" \
      "read_db $results/6_final.odb" \
      "read_sdc $flow_dir/constraint.sdc" \
      "set_propagated_clock \[all_clocks\]" \
      "read_spef $results/6_final.spef" \
      "report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3" \
      "report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3" \
      "report_check_types -max_slew -max_capacitance -max_fanout -violators" \
      "report_worst_slack -max -digits 3" \
      "report_worst_slack -min -digits 3" \
      "exit"] \n]
  close $channel

  set sta_log $work/sta_$corner.log
  if {[catch {exec $openroad -no_init -no_splash -exit -threads 1 $script >& $sta_log}]} {
    fail "timing at $corner failed, see $sta_log"
  }
  set text [read_text $sta_log]
  if {[regexp -line {^(Error|\[ERROR).*$} $text line]} {
    fail "timing at $corner: $line"
  }
  foreach kind {setup hold} path {max min} {
    if {![regexp "worst slack $path (\\S+)" $text -> slack] || ![string is double -strict $slack]} {
      fail "no $kind slack at $corner in $sta_log"
    }
    if {abs($slack) > 1e6} {
      fail "no constrained $kind path at $corner"
    }
    puts stderr "sar_flow: $corner $kind slack $slack ns"
    puts [format "${kind}_slack_${corner}_ns = %.3f" $slack]
    set variable ${kind}_worst
    if {[set $variable] eq "" || $slack < [set $variable]} {
      set $variable $slack
    }
  }
}

# routing violations
set route_log [read_text $logs/5_2_route.log]
set counts [regexp -all -inline {Number of violations = (\d+)} $route_log]
if {$counts eq ""} {
  fail "no violation count in 5_2_route.log"
}
set route_violations [lindex $counts end]
set drc_report [read_text $reports/5_route_drc.rpt]
set drc_entries [regexp -all {violation type:} $drc_report]
if {$drc_entries != $route_violations} {
  fail "5_route_drc.rpt lists $drc_entries violations, the log $route_violations"
}

set antenna_report [read_text $reports/drt_antennas.log]
set net_counts [regexp -all -inline {Found (\d+) net violations} $route_log]
set pin_counts [regexp -all -inline {Found (\d+) pin violations} $route_log]
if {$net_counts eq "" || $pin_counts eq ""} {
  fail "no antenna count in 5_2_route.log"
}
set antenna_nets [lindex $net_counts end]
set antenna_pins [lindex $pin_counts end]
if {$antenna_pins > 0 && [string trim $antenna_report] eq ""} {
  fail "drt_antennas.log is empty while the log counts $antenna_pins antenna pins"
}

puts stderr "sar_flow: $route_violations routing, $antenna_nets antenna nets, $antenna_pins antenna pins"
puts [format "setup_slack_ns = %.3f" $setup_worst]
puts [format "hold_slack_ns = %.3f" $hold_worst]
puts "violations = [expr {$route_violations + $antenna_pins}]"
