#!/usr/bin/env tclsh
# usage: tclsh char/crossings.tcl PAGE
# Runs the shortest bench of each block at the crossing corners of char/crossings.toml
# and writes the Crossings page from signoff's table of values.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
if {[llength $argv] != 1} { puts stderr "usage: tclsh char/crossings.tcl PAGE"; exit 2 }
set page [lindex $argv 0]

# BENCHES AND CORNERS
set benches {ac codes testmode buffer}
set corners {
    slow_cold fast_hot_low
    typical_passives_low typical_passives_high
    slow_cold_passives_low slow_cold_high_passives_high
    fast_hot_passives_high fast_hot_low_passives_low
}
set out build/crossings

# A row that misses still leaves its figure in values.csv, so the run's exit status
# only decides whether the table can be trusted at all.
set status [catch {
    exec signoff sim char/crossings.toml {*}$benches --corner [join $corners ,] -j 4 --out $out >@stdout 2>@stderr
} message]
set values [file join $out spec values.csv]
if {![file readable $values]} { error "crossings: no $values ($message)" }

# VALUES
set file [open $values]
set lines [split [string trim [read $file]] \n]
close $file
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { error "crossings: unexpected header in $values" }
set rows {}
foreach line [lrange $lines 1 end] {
    lassign [split $line ,] row where value unit netlist
    if {$where ni $corners} { continue }
    if {![dict exists $rows $row]} { lappend order $row }
    dict set rows $row $where $value
    dict set units $row $unit
}

# PAGE
set text "# Crossings\n\n"
append text "The shortest bench of each block (ac for the biquad, codes for the bias bank,\n"
append text "testmode for the test path, buffer for the test-bus buffer) at the crossings of the\n"
append text "specification's ranges, on the schematic, from `tclsh char/crossings.tcl` ([clock format [clock seconds] -format %Y-%m-%d -gmt 1]).\n"
append text "The corners beyond the locked five are in char/crossings.toml. A cell left empty\n"
append text "had no value (a failed run).\n\n"
append text "| row | unit | [join $corners { | }] |\n"
append text "|---|---|[string repeat ---| [llength $corners]]\n"
foreach row $order {
    set cells {}
    foreach corner $corners {
        lappend cells [expr {[dict exists $rows $row $corner] ? [dict get $rows $row $corner] : ""}]
    }
    append text "| $row | [dict get $units $row] | [join $cells { | }] |\n"
}
set file [open $page w]
puts -nonewline $file $text
close $file
puts "crossings: [llength $order] rows written to $page (signoff sim exit [expr {$status ? "non-zero" : 0}])"
