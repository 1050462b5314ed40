#!/usr/bin/env tclsh
# Bench flow: pll_ctrl through the stock flow on sky130hd, and the figures of its reports

proc fail {message} {
  puts "flow: $message"
  exit 1
}

proc read_file {path} {
  if {![file isfile $path]} {
    fail "no report $path"
  }
  set f [open $path]
  set text [read $f]
  close $f
  return $text
}

# The detailed router's report: each violation is three lines (type, sources, box).
proc route_violations {path} {
  set count 0
  foreach line [split [read_file $path] \n] {
    if {[regexp {^\s*violation type:} $line]} {
      incr count
    } elseif {[string trim $line] ne "" && ![regexp {^\s*(srcs:|bbox = )} $line]} {
      fail "unreadable line in $path: $line"
    }
  }
  return $count
}

# KLayout's report database lists each marker as an item.
proc drc_violations {path} {
  set text [read_file $path]
  if {![string match "*<report-database>*" $text] || ![string match "*</report-database>*" $text]} {
    fail "$path is not a whole KLayout report database"
  }
  return [regexp -all {<item>} $text]
}

# Nets that break the antenna rule at the router's last check
proc antenna_violations {path} {
  set text [read_file $path]
  set nets [regexp -all -inline -line {ANT-0002\] Found (\d+) net violations} $text]
  if {[llength $nets] == 0} {
    fail "no antenna check in $path"
  }
  return [lindex $nets end]
}

# Lines "CORNER setup|hold SLACK" from flow/slack.tcl, as a dict corner -> check -> slack
proc corner_slacks {path corners} {
  set seen [dict create]
  foreach line [split [read_file $path] \n] {
    if {[string trim $line] eq ""} continue
    if {![regexp {^(\S+) (setup|hold) (-?[0-9]+\.[0-9]+)$} $line -> corner check slack]} {
      fail "unreadable line in $path: $line"
    }
    if {$corner ni $corners} {
      fail "unknown corner $corner in $path"
    }
    # OpenSTA reports an unconstrained check as a huge slack
    if {abs($slack) > 1e6} {
      fail "no constrained $check path at $corner"
    }
    dict set seen $corner $check $slack
  }
  foreach corner $corners {
    foreach check {setup hold} {
      if {![dict exists $seen $corner $check]} {
        fail "no $check slack at $corner in $path"
      }
    }
  }
  return $seen
}

# One metric of the flow's final JSON report (a flat object of numbers)
proc metric {path key} {
  set text [read_file $path]
  set found [regexp -all -inline "\"$key\":\\s*(-?\[0-9.eE+-\]+)" $text]
  if {[llength $found] == 0} {
    fail "no $key in $path"
  }
  return [lindex $found end]
}

proc print_figures {reports logs} {
  set route [route_violations $reports/5_route_drc.rpt]
  set drc [drc_violations $reports/6_drc.lyrdb]
  set antenna [antenna_violations $logs/5_2_route.log]
  set corners {slow fast}
  set slacks [corner_slacks $reports/6_slack.txt $corners]
  set json $logs/6_report.json

  puts "route_violations = $route"
  puts "drc_violations = $drc"
  puts "antenna_violations = $antenna"
  puts "violations = [expr {$route + $drc + $antenna}]"
  foreach check {setup hold} {
    set worst {}
    foreach corner $corners {
      set slack [dict get $slacks $corner $check]
      puts "${check}_slack_${corner}_ns = $slack"
      if {$worst eq "" || $slack < $worst} {
        set worst $slack
      }
    }
    puts "${check}_slack_ns = $worst"
  }
  puts "core_area_um2 = [format %.0f [metric $json finish__design__core__area]]"
  puts "cell_area_um2 = [format %.0f [metric $json finish__design__instance__area__stdcell]]"
  puts "cells = [format %.0f [metric $json finish__design__instance__count__stdcell]]"
}

set root [file normalize [file join [file dirname [info script]] ..]]

if {[lindex $argv 0] eq "--figures"} {
  if {[llength $argv] != 3} {
    fail "usage: flow.tcl --figures REPORTS LOGS"
  }
  print_figures [lindex $argv 1] [lindex $argv 2]
  exit 0
}

# The run folder is made afresh, so no step is taken from an earlier run.
if {![info exists env(FLOW_HOME)] || ![file isfile $env(FLOW_HOME)/Makefile]} {
  fail "no stock flow at \$FLOW_HOME"
}
set work $root/build/flow
file delete -force $work
file mkdir $work

# Yosys's abc can hang with a long TMPDIR.
set env(TMPDIR) /tmp
set cores [exec nproc]
if {$cores > 4} {
  set cores 4
}
set make [list make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk PROJECT=$root \
  WORK_HOME=$work NUM_CORES=$cores]

# bash's times gives the CPU of every step, make's children included.
set started [clock seconds]
set script "[join $make] finish drc > $work/flow.log 2>&1; rc=\$?; times > $work/cpu.txt; exit \$rc"
if {[catch {exec bash -c $script} message]} {
  fail "the flow stopped (see $work/flow.log): [lindex [split $message \n] 0]"
}
set wall [expr {[clock seconds] - $started}]

set base sky130hd/pll_ctrl/base
print_figures $work/reports/$base $work/logs/$base

set cpu_lines [split [string trim [read_file $work/cpu.txt]] \n]
if {![regexp {^(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s$} [lindex $cpu_lines end] -> um us sm ss]} {
  fail "unreadable CPU times in $work/cpu.txt"
}
puts "flow_wall_s = $wall"
puts "flow_cpu_s = [format %.0f [expr {$um * 60 + $us + $sm * 60 + $ss}]]"
