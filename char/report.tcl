#!/usr/bin/env tclsh
# usage: tclsh char/report.tcl CORNER ...
# Runs every bench of char/char.toml at the given corners and writes doc/characterisation.md.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set corners $argv
if {![llength $corners]} { puts stderr "usage: tclsh char/report.tcl CORNER ..."; exit 2 }
set config char/char.toml
set out build/char

proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Figures of one run into the page's rows; returns a failure reason, or nothing.
proc read_figures {log corner} {
    upvar figures figures rows rows
    if {![file readable $log]} { return "no $log" }
    foreach line [split [read_text $log] \n] {
        # echo and print write "name = value", and meas pads its name, which keeps it out
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            if {$figure ni $figures} { lappend figures $figure }
            dict set rows $corner $figure $value
        }
    }
    if {![dict exists $rows $corner]} { return "no figures in $log" }
    return {}
}

# Temperature of one run, from the deck that signoff wrote for it
proc run_temperature {out bench corner} {
    set deck [file join $out spec $bench $corner run.sp]
    if {[file readable $deck] && [regexp -line {^\.temp\s+(\S+)} [read_text $deck] -> temperature]} {
        return $temperature
    }
    return {}
}

proc source_state {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} { return "an unknown commit" }
    if {[catch {exec git -C $root status --porcelain -- xschem spice benches char tcl signoff} changes]} { set changes {} }
    if {$changes ne {}} { return "commit $commit with uncommitted changes to the cells, decks or post step" }
    return "commit $commit"
}

set version unknown
catch {
    regexp {ngspice-(\d+)} [exec ngspice -v] -> number
    set version "ngspice-$number"
}

# BENCHES
# Every bench of the configuration is a deck in char/, and its title line heads its section.
set benches {}
set titles {}
foreach line [split [read_text $config] \n] {
    if {[regexp {^name\s*=\s*"(\w+)"} $line -> name]} { set bench $name }
    if {[regexp {^deck\s*=\s*"(char/\w+\.sp)"} $line -> deck]} {
        lappend benches $bench
        dict set titles $bench [list $deck [string trim [lindex [split [read_text $deck] \n] 0]]]
    }
}
if {![llength $benches]} { puts stderr "char: no deck in $config"; exit 2 }

# RUNS
# signoff prints one line a run, "BENCH CORNER: " and then either its figures or the
# reason it failed. The figures are read back from each run's log, where the deck
# printed them in full.
set started [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set command [list signoff sim $config {*}$benches --schematic --corner [join $corners ,] --out $out -j 2]
puts "char: [join $command]"
file mkdir build
set status [catch {exec {*}$command |& tee build/char.log >@stdout} message]
set summary [read_text build/char.log]

set failures 0
set failed {}
set warm {}
set sections {}
foreach bench $benches {
    lassign [dict get $titles $bench] deck title
    set figures {}
    set rows {}
    set reasons {}
    foreach corner $corners {
        set log [file join $out spec $bench $corner run.log]
        if {![regexp -line "^$bench $corner: (.*)\$" $summary -> verdict]} {
            set verdict "signoff printed no line for this run"
        } elseif {[regexp {^\w+=\S+(, \w+=\S+)*( and \d+ more)?$} $verdict]} {
            # signoff shortens a long list of figures with "and N more"; the log has them all
            set verdict [read_figures $log $corner]
        }
        if {$verdict ne {}} {
            dict set reasons $corner [string map [list "$root/" {}] $verdict]
            dict lappend failed $bench $corner
            if {[string match "*fell back to a transient*" $verdict]} {
                set temperature [run_temperature $out $bench $corner]
                if {$temperature eq {} || $temperature > 0} { lappend warm "$bench at $corner" }
            }
            incr failures
        }
    }

    # one row a figure, one column a corner
    set text "\n## $bench\n\n$title ($deck).\n\n"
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

# PAGE
set text "# Characterisation\n\n"
append text "These figures come from the schematic netlists (build/netlist, written by xschem) and the SPICE levels "
append text "in spice/, simulated with $version at [source_state $root]. "
append text "They were made on $started by `make char`, which runs every bench of char/char.toml at the corners "
append text "[join $corners {, }] of the locked limits and writes this page through char/report.tcl. "
append text "The run was `[join $command]`, and each run's deck, log and netlists are in $out/spec/BENCH/CORNER. "
append text "The models, temperature, supply, vlogic and leaf cells of each corner come from signoff. "
append text "A failed run keeps its column, marked failed, and the reason signoff gave is listed under the table. "
append text "Rerun `make char` after a change to a cell or a deck.\n"
if {[dict size $failed]} {
    append text "\nRuns failed for these decks:\n\n"
    dict for {bench where} $failed { append text "- $bench at [join $where {, }]\n" }
    if {[string match "*fell back to a transient*" [join $sections]]} {
        append text "\nA run whose operating point fell back to a transient one is refused. At 0 C each bulk "
        append text "sees about 1e-14 S and Newton iteration finds no settle-low DC point, so the decks that "
        append text "take that point from `op` fail at the cold corners. The benches take it from a 20 s "
        append text "transient instead (benches/settle.sp).\n"
    }
    if {[llength $warm]} {
        append text "\nThe fallback also struck above 0 C ([join $warm {, }]), which the cold-corner cause "
        append text "does not explain.\n"
    }
}
append text [join $sections {}]

set file [open [file join $root doc characterisation.md] w]
puts -nonewline $file $text
close $file
puts "char: [llength $benches] decks at [llength $corners] corners, $failures runs failed"
if {$failures == 0 && $status} {
    puts stderr "char: signoff sim failed with no failed run: $message"
    exit 1
}
exit [expr {$failures > 0}]
