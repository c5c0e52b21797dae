#!/usr/bin/env tclsh
# usage: tclsh char/run.tcl DECK CORNER ?OUTDIR?
# Runs one characterisation deck at one corner of the locked limits file. The deck
# includes corner.spi (models, temperature, vdd) and cells.spi (the netlists that its
# "* cells:" line names, looked up in build/netlist, spice and benches).

set root [file normalize [file join [file dirname [info script]] ..]]
set limits [file join $root signoff monotone_sieve.limits.toml]

proc read_corners {path} {
    set corners {}
    set current {}
    set file [open $path]
    foreach line [split [read $file] \n] {
        set line [string trim $line]
        if {$line eq {[[corner]]}} {
            if {[dict size $current]} { lappend corners $current }
            set current [dict create res typ cap typ]
            continue
        }
        if {[string match {\[*} $line]} {
            if {[dict size $current]} { lappend corners $current }
            set current {}
            continue
        }
        if {[dict size $current] && [regexp {^(\w+)\s*=\s*"?([^"#]*?)"?\s*(#.*)?$} $line -> key value]} {
            dict set current $key $value
        }
    }
    close $file
    if {[dict size $current]} { lappend corners $current }
    if {![llength $corners]} { error "no \[\[corner\]\] in $path" }
    return $corners
}

proc corner_header {corner} {
    set process [dict get $corner process]
    set cap [dict get $corner cap]
    set res [dict get $corner res]
    set dio [dict get {tt dio_tt ss dio_ss ff dio_ff} $process]
    return [join [list \
        "* corner [dict get $corner name]" \
        ".lib cornerMOSlv.lib mos_$process" \
        ".lib cornerMOShv.lib mos_$process" \
        ".lib cornerCAP.lib cap_$cap" \
        ".lib cornerRES.lib res_$res" \
        ".lib cornerDIO.lib $dio" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]" \
        ".options method=gear gmin=1e-15"] \n]\n
}

if {[info script] eq $argv0} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh char/run.tcl DECK CORNER ?OUTDIR?"
        exit 2
    }
    lassign $argv deck corner_name outdir
    set deck [file normalize $deck]
    if {![file exists $deck]} { puts stderr "no deck $deck"; exit 2 }
    set corner {}
    foreach candidate [read_corners $limits] {
        if {[dict get $candidate name] eq $corner_name} { set corner $candidate }
    }
    if {$corner eq {}} { puts stderr "no corner $corner_name in $limits"; exit 2 }
    if {$outdir eq {}} {
        set outdir [file join $root build char [file rootname [file tail $deck]] $corner_name]
    }
    file mkdir $outdir
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $outdir
    set out [open [file join $outdir corner.spi] w]
    puts -nonewline $out [corner_header $corner]
    close $out
    # a "* cells: NAME ..." line in the deck picks the netlists, leaf cells first
    set file [open $deck]
    set text [read $file]
    close $file
    if {![regexp -line {^\*[ \t]*cells:[ \t]*(.*)$} $text -> cells]} {
        puts stderr "$deck has no '* cells:' line"
        exit 2
    }
    set out [open [file join $outdir cells.spi] w]
    foreach cell $cells {
        set netlist [file join $root build netlist $cell.spice]
        if {![file exists $netlist]} { set netlist [file join $root spice $cell.spice] }
        if {![file exists $netlist]} { set netlist [file join $root benches $cell.spice] }
        if {![file exists $netlist]} { puts stderr "no netlist for $cell"; exit 2 }
        puts $out ".include $netlist"
    }
    close $out
    file copy -force $deck [file join $outdir deck.sp]
    cd $outdir
    set ::env(PDK) ihp-sg13g2
    if {[catch {exec ngspice -b deck.sp > run.log 2>@1} message]} {
        puts stderr "ngspice failed at $corner_name: see $outdir/run.log"
        exit 1
    }
    set log [open run.log]
    set text [read $log]
    close $log
    if {[regexp -line {^.*(Error|error:|Transient op).*$} $text match]} {
        puts stderr "$corner_name: $match (see $outdir/run.log)"
        exit 1
    }
    set figures {}
    foreach line [split $text \n] {
        # echo and print write "name = value", and meas pads its name, which keeps it out
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {[regexp -nocase {^[-+]?(nan|inf)} $value]} {
                puts stderr "$corner_name: $name is $value (see $outdir/run.log)"
                exit 1
            }
            lappend figures "$corner_name $name = $value"
        }
    }
    if {![llength $figures]} {
        puts stderr "$corner_name: no figures in $outdir/run.log"
        exit 1
    }
    puts [join $figures \n]
}
