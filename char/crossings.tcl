#!/usr/bin/env tclsh
# usage: tclsh char/crossings.tcl PAGE
# Runs the shortest bench of each block at the crossing corners of char/crossings.toml
# and writes the Crossings page from signoff's table of values.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
if {[llength $argv] != 1} { puts stderr "usage: tclsh char/crossings.tcl PAGE"; exit 2 }
set page [lindex $argv 0]

# BENCHES AND CORNERS
set benches {ac code_ac noise codes testmode buffer}
set corners {
    slow_cold fast_hot_low
    typical_passives_low typical_passives_high
    slow_cold_passives_low slow_cold_high_passives_high
    fast_hot_passives_high fast_hot_low_passives_low
    slow_hot_low slow_hot_high typical_hot_low typical_hot_high
}
set out build/crossings

# A row that misses still leaves its figure in values.csv, so the run's exit status
# only decides whether the table can be trusted at all.
set status [catch {
    exec signoff sim char/crossings.toml {*}$benches --corner [join $corners ,] -j 4 --out $out 2>@1
} message]
puts $message
set verdicts [regexp -all -inline -line {^row .*$} $message]
if {![llength $verdicts]} { error "crossings: signoff printed no row verdicts" }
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

# A run that stopped later, after its operating point had fallen back, says so only in
# the simulator's log.
proc fell_back {folder} {
    set path [file join $folder run.log]
    if {![file readable $path]} { return 0 }
    set file [open $path]
    set text [read $file]
    close $file
    return [string match "*Transient op started*" $text]
}

# ROWS WITH A FAILED RUN
# signoff leaves a row out of values.csv when any of its runs gave no value, so those
# rows are read from each run's command or post log, and a failed run shows the
# bench's message.
set figures {f0 {ac f0_hz Hz} q {ac q {}} q_codes {code_ac q_worst {}} test_f0 {testmode f0_error_pct %} testmode_halves {testmode halves_pct %}}
dict for {row source} $figures {
    if {[dict exists $rows $row]} { continue }
    lassign $source bench figure unit
    lappend order $row
    dict set units $row $unit
    foreach corner $corners {
        set log [file join $out spec $bench $corner command.log]
        if {![file readable $log]} { set log [file join $out spec $bench $corner post.log] }
        if {![file readable $log]} { error "crossings: no command or post log in [file dirname $log]" }
        set file [open $log]
        set text [string trim [read $file]]
        close $file
        if {[regexp -line "^$figure = (\\S+)$" $text -> value]} {
            dict set rows $row $corner $value
        } elseif {[string match "*fell back to a transient*" $text] || [fell_back [file dirname $log]]} {
            dict set rows $row $corner "no operating point"
        } else {
            error "crossings: $log holds neither $figure nor a known failure"
        }
    }
}

# PAGE
set text "# Crossings\n\n"
append text "The shortest bench of each block (ac, code_ac and noise for the biquad, codes for the bias bank,\n"
append text "testmode for the test path, buffer for the test-bus buffer) at the crossings of the\n"
append text "specification's ranges, on the schematic, from `tclsh char/crossings.tcl` ([clock format [clock seconds] -format %Y-%m-%d -gmt 1]).\n"
append text "The corners beyond the locked five are in char/crossings.toml. A cell left empty\n"
append text "had no value (a failed run), and \"no operating point\" marks a run whose operating\npoint fell back to a transient one.\n\n"
append text "| row | unit | [join $corners { | }] |\n"
append text "|---|---|[string repeat ---| [llength $corners]]\n"
foreach row $order {
    set cells {}
    foreach corner $corners {
        lappend cells [expr {[dict exists $rows $row $corner] ? [dict get $rows $row $corner] : ""}]
    }
    append text "| $row | [dict get $units $row] | [join $cells { | }] |\n"
}
append text "\nsignoff's verdict on each row over these corners:\n\n"
foreach line $verdicts { append text "- $line\n" }
set file [open $page w]
puts -nonewline $file $text
close $file
puts "crossings: [llength $order] rows written to $page (signoff sim exit [expr {$status ? "non-zero" : 0}])"
