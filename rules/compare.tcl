#!/usr/bin/env tclsh
# usage: tclsh rules/compare.tcl LAYOUT.gds TOPCELL FOLDER
# Counts the substrate-tie and wide-metal rules with our own script and with the kit's
# KLayout deck on one layout, prints both, and fails unless both find nothing.

if {[llength $argv] != 3} { puts stderr "usage: tclsh rules/compare.tcl LAYOUT.gds TOPCELL FOLDER"; exit 2 }
lassign $argv layout topcell folder
set root [file normalize [file join [file dirname [info script]] ..]]
foreach name {PYTHON_EXE PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { puts stderr "compare: $name is not set"; exit 2 }
}
if {![file readable $layout]} { puts stderr "compare: no layout $layout"; exit 2 }
file delete -force $folder
file mkdir $folder

# OWN COUNTS
set own {}
foreach line [split [exec $::env(PYTHON_EXE) [file join $root rules kit_rules.py] $layout $topcell] \n] {
    if {![regexp {^(\S+) = (\d+)$} $line -> rule count]} { puts stderr "compare: unparsed line '$line'"; exit 2 }
    dict set own $rule $count
}

# KIT DECK
# Only the tables that hold these rules, one thread. The deck exits non-zero when it
# finds a violation, so its report decides and a missing report fails.
set deck [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc run_drc.py]
catch {
    exec $::env(PYTHON_EXE) $deck --path $layout --topcell $topcell --run_dir $folder --mp 1 \
        --table latchup --table metal1 --table metaln --table topmetal2 > [file join $folder deck.log] 2>@1
}
set reports [glob -nocomplain -directory $folder *.lyrdb]
if {[llength $reports] != 1} { puts stderr "compare: the kit deck left [llength $reports] reports in $folder"; exit 2 }
set file [open [lindex $reports 0]]
set report [read $file]
close $file
if {![string match *</report-database>* $report]} { puts stderr "compare: the kit deck's report is cut short"; exit 2 }
set kit {}
foreach {match rule} [regexp -all -inline {<item>\s*<tags/>\s*<category>'([^']+)'</category>} $report] {
    dict incr kit $rule
}

# COMPARISON
set failed 0
puts [format "%-8s %6s %6s" rule own kit]
foreach rule [dict keys $own] {
    set mine [dict get $own $rule]
    set theirs [expr {[dict exists $kit $rule] ? [dict get $kit $rule] : 0}]
    puts [format "%-8s %6d %6d" $rule $mine $theirs]
    if {$mine || $theirs} { set failed 1 }
}
if {$failed} { puts "compare: violations found"; exit 1 }
puts "compare: no violation of LU.b or the wide-metal spacing rules, by either count"
