package require Tcl 8.6

# Error messages start with the caller's name, set in runs::who.
namespace eval runs {
    variable who run
    # fits above this share of the peak gain are no band-pass and fail
    variable residual_limit 0.05
}

# FALLBACK OPERATING POINT
# A failed operating point becomes a transient one without an error, and leaves the
# teraohm bulks wherever the short transient stopped, so any run that fell back fails.
proc runs::refuse_fallback {text log} {
    if {[string match "*Transient op started*" $text]} {
        error "$runs::who: the operating point fell back to a transient one (see $log)"
    }
}

proc runs::checked_fit {points what} {
    set result [bandpass::fit $points]
    if {[dict get $result residual] > $runs::residual_limit} {
        error [format "%s: %s is no clean band-pass (fit residual %.3f of the peak)" \
            $runs::who $what [dict get $result residual]]
    }
    return $result
}

# TONES
# The frequencies of the given harmonics of a base tone.
proc runs::harmonics {base harmonics} {
    set tones {}
    foreach harmonic $harmonics { lappend tones [expr {$base * $harmonic}] }
    return $tones
}

# MULTITONE RESPONSE
# The band-pass fitted to the last period of the base tone of a record with the
# columns time, v(src) and v(vo).
proc runs::multitone {path base tones what} {
    set table [bandpass::read_table $path]
    foreach column {time v(src) v(vo)} {
        if {![dict exists $table $column]} { error "$runs::who: [file tail $path] has no column $column" }
    }
    set time [dict get $table time]
    set stop [lindex $time end]
    set start [expr {$stop - 1.0 / $base}]
    if {$start < [lindex $time 0]} { error "$runs::who: [file tail $path] is shorter than one period of $base Hz" }
    set points [bandpass::response $time [dict get $table v(src)] [dict get $table v(vo)] $tones $start $stop]
    return [runs::checked_fit $points $what]
}

# NODE LEVELS
# The node voltages of a file that wrnodev wrote, as a dict from node name to volts.
proc runs::read_ic {path} {
    if {![file readable $path]} { error "$runs::who: no file $path" }
    set levels [dict create]
    set number 0
    foreach line [split [runs::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} { continue }
        if {![regexp {^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)$} $line -> node value]} {
            error "$runs::who: [file tail $path] line $number is no .ic line: '$line'"
        }
        if {![string is double -strict $value]} {
            error "$runs::who: [file tail $path] line $number: '$value' is no number"
        }
        if {[dict exists $levels $node]} { error "$runs::who: [file tail $path] gives $node twice" }
        dict set levels $node $value
    }
    if {![dict size $levels]} { error "$runs::who: [file tail $path] holds no node" }
    return $levels
}

# COMMAND BENCHES
proc runs::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} { error "$runs::who: $name is not set" }
    return $::env($name)
}

proc runs::write_file {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

proc runs::read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# The run folder gets its own init file, because ngspice must load the kit's OSDI
# models and keep to one thread.
proc runs::spice_init {folder} {
    set kit [file join [runs::environment PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    file mkdir [file join $folder spice]
    set lines {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"}
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        lappend lines "osdi [file join $kit $model.osdi]"
    }
    runs::write_file [file join $folder spice .spiceinit] [join $lines \n]\n
}

# A bench deck as the signoff tool would run it: its own text after the title, with
# the corner's header and the cells of this run included, written as NAME.sp.
proc runs::deck {root name header netlist} {
    set deck [runs::read_text [file join $root benches $name.sp]]
    set title [lindex [split $deck \n] 0]
    set body [join [lrange [split $deck \n] 1 end] \n]
    set body [string map [list {$ROOT} $root] $body]
    runs::write_file $name.sp "$title\n.include $header\n.include $netlist\n$body"
}

proc runs::ngspice {folder deck log} {
    set ::env(SPICE_USERINIT_DIR) [file join $folder spice]
    set ::env(PDK) ihp-sg13g2
    if {[catch {exec ngspice -b [file join $folder $deck] > [file join $folder $log] 2>@1}]} {
        error "$runs::who: ngspice failed on $deck (see $log)"
    }
    set text [runs::read_text [file join $folder $log]]
    runs::refuse_fallback $text $log
    if {[regexp -line {^.*(Error|error:).*$} $text match]} { error "$runs::who: $deck: $match" }
}

# DC STATE
# The levels that a DC bench echoes as "dc_NAME_v = VALUE": vref, bp, lp and vo, and
# each bulk with its slot-1 input (bulkp1 and slotp1 to bulkn4 and slotn4). Returns
# dc_offset_mv, the largest distance of bp, lp or vo from vref, and each bulk's offset
# from its slot in mV.
proc runs::dc_state {log} {
    set levels {}
    foreach line [split $log \n] {
        if {[regexp {^dc_(\w+)_v = (.*)$} $line -> name value]} {
            if {![string is double -strict [string trim $value]]} {
                error "$runs::who: dc_${name}_v is no number: '$value'"
            }
            dict set levels $name [string trim $value]
        }
    }
    set bulks {}
    foreach side {p n} {
        foreach ota {1 2 3 4} { lappend bulks bulk$side$ota slot$side$ota }
    }
    foreach name [list vref bp lp vo {*}$bulks] {
        if {![dict exists $levels $name]} { error "$runs::who: the log has no dc_${name}_v" }
    }
    set worst 0.0
    foreach node {bp lp vo} {
        set offset [expr {1000.0 * abs([dict get $levels $node] - [dict get $levels vref])}]
        if {$offset > $worst} { set worst $offset }
    }
    set state [dict create dc_offset_mv $worst]
    foreach side {p n} {
        foreach ota {1 2 3 4} {
            dict set state bulk${side}${ota}_mv \
                [expr {1000.0 * ([dict get $levels bulk$side$ota] - [dict get $levels slot$side$ota])}]
        }
    }
    return $state
}
