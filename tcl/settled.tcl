#!/usr/bin/env tclsh
# usage: tclsh tcl/settled.tcl ac BASE_HZ HARMONIC...
#        tclsh tcl/settled.tcl testmode BASE_HZ HARMONIC... normal BASE_HZ HARMONIC...
#        tclsh tcl/settled.tcl startup
# (a command bench: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set)

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl runs.tcl]
set runs::who settled

if {[catch {
    set mode [lindex $argv 0]
    switch -- $mode {
        ac { set decks {ac} }
        testmode { set decks {ac testmode} }
        startup { set decks {startup} }
        default { error "usage: tclsh tcl/settled.tcl ac|testmode BASE_HZ HARMONIC...|startup" }
    }
    set folder [runs::environment SIGNOFF_DIR]
    set header [runs::environment SIGNOFF_HEADER]
    set netlist [runs::environment SIGNOFF_NETLIST]
    cd $folder
    runs::spice_init $folder

    # SETTLING, THEN THE RECORDS
    # Every deck of a sample reads the same header and seed. The kit draws mismatch
    # while the deck is parsed, so the decks see the same draw only while their kit
    # devices are the same and come in the same order (the fixtures add none).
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
