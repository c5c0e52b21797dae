#!/usr/bin/env tclsh
# usage: tclsh char/report.tcl CORNER ...
# Runs every deck in char/ at the given corners and writes doc/characterisation.md.

set root [file normalize [file join [file dirname [info script]] ..]]
set corners $argv
if {![llength $corners]} { puts stderr "usage: tclsh char/report.tcl CORNER ..."; exit 2 }

proc source_state {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} { return "an unknown commit" }
    if {[catch {exec git -C $root status --porcelain -- xschem spice benches char} changes]} { set changes {} }
    if {$changes ne {}} { return "commit $commit with uncommitted changes to the cells or decks" }
    return "commit $commit"
}

set version unknown
catch {
    regexp {ngspice-(\d+)} [exec ngspice -v] -> number
    set version "ngspice-$number"
}

set decks [lsort [glob -directory [file join $root char] *.sp]]
set failures 0
set sections {}

foreach deck $decks {
    set name [file rootname [file tail $deck]]
    set file [open $deck]
    set title [string trim [lindex [split [read $file] \n] 0]]
    close $file
    set figures {}
    set rows {}
    set reasons {}
    foreach corner $corners {
        set outdir [file join $root build char $name $corner]
        puts "char: $name at $corner"
        if {[catch {exec tclsh [file join $root char run.tcl] $deck $corner $outdir 2>@1} output]} {
            regsub {\nchild process exited abnormally$} $output {} output
            set output [string map [list "$root/" {} \n " "] $output]
            regsub "^$corner: " $output {} output
            dict set reasons $corner $output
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

    # one row a figure, one column a corner
    set text "\n## $name\n\n$title (char/$name.sp).\n\n"
    append text "| figure | [join $corners { | }] |\n"
    append text "|---[string repeat |--- [llength $corners]]|\n"
    foreach figure $figures {
        set cells {}
        foreach corner $corners {
            if {[dict exists $reasons $corner]} {
                lappend cells failed
            } elseif {[dict exists $rows $corner $figure]} {
                lappend cells [dict get $rows $corner $figure]
            } else {
                lappend cells "no value"
            }
        }
        append text "| $figure | [join $cells { | }] |\n"
    }
    if {![llength $figures]} {
        append text "| (no figures) |[string repeat { failed |} [llength $corners]]\n"
    }
    if {[dict size $reasons]} {
        append text "\nFailed runs:\n\n"
        dict for {corner reason} $reasons {
            append text "- $corner: $reason\n"
        }
    }
    lappend sections $text
}

set text "# Characterisation\n\n"
append text "These figures come from $version runs of the schematic netlists "
append text "(build/netlist, written by xschem) and the SPICE levels in spice/, at [source_state $root]. "
append text "They were made by `make char`, which runs every deck in char/ through char/run.tcl at the corners "
append text "[join $corners {, }] of the locked limits and writes this page through char/report.tcl. "
append text "A failed run keeps its column, marked failed, and its reason is listed under the table. "
append text "Rerun `make char` after a change to a cell or a deck.\n"
append text [join $sections {}]

set out [open [file join $root doc characterisation.md] w]
puts -nonewline $out $text
close $out
puts "char: [llength $decks] decks at [llength $corners] corners, $failures runs failed"
exit [expr {$failures > 0}]
