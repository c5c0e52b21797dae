#!/usr/bin/env tclsh
# usage: tclsh char/report.tcl CORNER ...
# Runs every deck in char/ at the given corners and writes doc/characterisation.md.

set root [file normalize [file join [file dirname [info script]] ..]]
set corners $argv
if {![llength $corners]} { puts stderr "usage: tclsh char/report.tcl CORNER ..."; exit 2 }

set decks [lsort [glob -directory [file join $root char] *.sp]]
set failures 0
set text "# Characterisation\n\n"
append text "Written by char/report.tcl (`make char`) from ngspice runs of the schematic netlists. "
append text "Each deck is run at each corner below by char/run.tcl. Rerun it after a change to a cell and commit the result.\n"

foreach deck $decks {
    set name [file rootname [file tail $deck]]
    set file [open $deck]
    set title [string trim [lindex [split [read $file] \n] 0]]
    close $file
    set figures {}
    set rows {}
    foreach corner $corners {
        set outdir [file join $root build char $name $corner]
        if {[catch {exec tclsh [file join $root char run.tcl] $deck $corner $outdir 2>@1} output]} {
            regsub {\nchild process exited abnormally$} $output {} output
            dict set rows $corner failed [string map {\n " "} $output]
            incr failures
            continue
        }
        foreach line [split $output \n] {
            if {[regexp {^\S+ (\w+) = (\S+)$} $line -> figure value]} {
                if {$figure ni $figures} { lappend figures $figure }
                dict set rows $corner $figure $value
            }
        }
    }
    append text "\n## $name\n\n$title (char/$name.sp).\n\n"
    append text "| corner | [join $figures { | }] |\n"
    append text "|---[string repeat |--- [llength $figures]]|\n"
    foreach corner $corners {
        if {[dict exists $rows $corner failed]} {
            append text "| $corner | run failed: [dict get $rows $corner failed] |\n"
            continue
        }
        set cells {}
        foreach figure $figures {
            lappend cells [expr {[dict exists $rows $corner $figure] ? [dict get $rows $corner $figure] : "no value"}]
        }
        append text "| $corner | [join $cells { | }] |\n"
    }
}

set out [open [file join $root doc characterisation.md] w]
puts -nonewline $out $text
close $out
puts "char: [llength $decks] decks at [llength $corners] corners, $failures runs failed"
exit [expr {$failures > 0}]
