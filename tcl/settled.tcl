#!/usr/bin/env tclsh
# usage: tclsh tcl/settled.tcl ac BASE_HZ HARMONIC...
#        tclsh tcl/settled.tcl testmode BASE_HZ HARMONIC... normal BASE_HZ HARMONIC...
# (a command bench: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set)

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl runs.tcl]
set runs::who settled

if {[catch {
    set mode [lindex $argv 0]
    switch -- $mode {
        ac { set decks {ac} }
        testmode { set decks {ac testmode} }
        default { error "usage: tclsh tcl/settled.tcl ac|testmode BASE_HZ HARMONIC..." }
    }
    set folder [runs::environment SIGNOFF_DIR]
    set header [runs::environment SIGNOFF_HEADER]
    set netlist [runs::environment SIGNOFF_NETLIST]
    cd $folder
    runs::spice_init $folder

    # SETTLING, THEN THE RECORDS
    runs::deck $root settle $header $netlist
    runs::ngspice $folder settle.sp settle.log
    if {![file readable settled.ic]} { error "settled: the settling run wrote no settled.ic" }
    foreach deck $decks {
        runs::deck $root $deck $header $netlist
        # the last deck's log is run.log, which the post step checks
        set log [expr {$deck eq [lindex $decks end] ? "run.log" : "$deck.log"}]
        runs::ngspice $folder $deck.sp $log
    }

    # FIGURES
    set ::env(SIGNOFF_DIR) $folder
    if {[catch {exec tclsh [file join $root tcl post.tcl] {*}$argv 2>@1} output]} {
        regsub {\nchild process exited abnormally$} $output {} output
        error $output
    }
    puts $output
} message]} {
    puts stderr $message
    exit 1
}
