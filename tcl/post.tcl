#!/usr/bin/env tclsh
# usage: tclsh tcl/post.tcl ac|buffer|code_ac|codes|dcstate|job|log|startup|testmode|thd ARGS
# Reads what a bench deck wrote into its run folder ($SIGNOFF_DIR, else the current
# folder) and prints its figures as "name = value".

source [file join [file dirname [info script]] bandpass.tcl]
source [file join [file dirname [info script]] loop.tcl]
source [file join [file dirname [info script]] runs.tcl]
set runs::who post

proc run_file {name} {
    set folder .
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne {}} { set folder $::env(SIGNOFF_DIR) }
    return [file join $folder $name]
}

proc read_numbers {path count} {
    if {![file readable $path]} { error "post: no file $path" }
    set file [open $path]
    set values [regexp -all -inline {\S+} [read $file]]
    close $file
    if {[llength $values] != $count} { error "post: $path holds [llength $values] values, not $count" }
    foreach value $values {
        if {![string is double -strict $value]} { error "post: '$value' in $path is no number" }
    }
    return $values
}

# A base frequency and its harmonics from the command line; returns {base tones}.
proc tones {mode arguments least} {
    if {[llength $arguments] < $least + 1} {
        error "post: $mode needs a base frequency and at least $least harmonics"
    }
    set harmonics [lassign $arguments base]
    return [list $base [runs::harmonics $base $harmonics]]
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc check_log {} {
    set path [run_file run.log]
    if {![file readable $path]} { error "post: no simulator log $path" }
    runs::refuse_fallback [runs::read_text $path] run.log
}

set usage "usage: tclsh tcl/post.tcl ac BASE_HZ HARMONIC...|buffer|code_ac CENTRE|codes|dcstate|job BASE_HZ HARMONIC...|log|startup|testmode BASE_HZ HARMONIC... normal BASE_HZ HARMONIC...|thd"
if {![llength $argv]} { puts stderr $usage; exit 2 }
set arguments [lassign $argv mode]

if {[catch {
    if {$mode ni {ac buffer code_ac codes dcstate job log startup testmode thd}} { error $usage }
    check_log
    switch -- $mode {
        log {}
        dcstate {
            set state [runs::dc_state [runs::read_text [run_file run.log]]]
            dict for {name value} $state { figure $name $value }
        }
        ac {
            lassign [tones ac $arguments 3] base tones
            set result [runs::multitone [run_file ac.dat] $base $tones "vo/vin"]
            figure f0_hz [dict get $result f0]
            figure q [dict get $result q]
            figure gain_db [expr {20.0 * log10(abs([dict get $result gain]))}]
            figure zero_ratio [dict get $result zero]
            figure fit_residual [dict get $result residual]
        }
        testmode {
            set split [lsearch -exact $arguments normal]
            if {$split < 0} { error "post: testmode needs the normal-mode tones after the word normal" }
            lassign [tones testmode [lrange $arguments 0 [expr {$split - 1}]] 4] base tones
            lassign [tones testmode [lrange $arguments [expr {$split + 1}] end] 3] normal_base normal_tones
            set normal [runs::multitone [run_file ac.dat] $normal_base $normal_tones "vo/vin"]
            set table [bandpass::read_table [run_file test.dat]]
            foreach column {time v(tones) v(tbus)} {
                if {![dict exists $table $column]} { error "post: test.dat has no column $column" }
            }
            set time [dict get $table time]
            set input [dict get $table v(tones)]
            set output [dict get $table v(tbus)]

            # the record is the last two periods of the base tone, fitted whole and by halves
            set stop [lindex $time end]
            set middle [expr {$stop - 1.0 / $base}]
            set start [expr {$stop - 2.0 / $base}]
            if {$start < [lindex $time 0]} { error "post: test.dat is shorter than two periods of $base Hz" }
            set whole [runs::checked_fit [bandpass::response $time $input $output $tones $start $stop] "tbus/iinj"]
            set first [runs::checked_fit [bandpass::response $time $input $output $tones $start $middle] "the first half of tbus/iinj"]
            set second [runs::checked_fit [bandpass::response $time $input $output $tones $middle $stop] "the second half of tbus/iinj"]

            set f0normal [dict get $normal f0]
            set f0test [dict get $whole f0]
            set f0first [dict get $first f0]
            set f0second [dict get $second f0]
            figure f0_normal_hz $f0normal
            figure f0_test_hz $f0test
            figure q_test [dict get $whole q]
            figure f0_first_half_hz $f0first
            figure f0_second_half_hz $f0second
            figure halves_pct [expr {200.0 * abs($f0second - $f0first) / ($f0first + $f0second)}]
            figure f0_error_pct [expr {100.0 * abs($f0test - $f0normal) / $f0normal}]
        }
        startup {
            set settled [runs::read_ic [run_file settled.ic]]
            set powerup [runs::read_ic [run_file powerup.ic]]
            set nodes {vo vo bp xdut.bp lp xdut.lp}
            foreach {name node} $nodes {
                foreach {file levels} [list settled.ic $settled powerup.ic $powerup] {
                    if {![dict exists $levels $node]} { error "post: $file holds no level of $node" }
                }
            }
            foreach {name node} $nodes {
                set level [dict get $settled $node]
                figure ${name}_error_mv [expr {1000.0 * abs([dict get $powerup $node] - $level)}]
                figure ${name}_settled_v $level
            }
        }
        job {
            lassign [tones job $arguments 3] base tones
            set result [runs::multitone [run_file job.dat] $base $tones "the multitone response"]
            figure f0_hz [dict get $result f0]
            figure q [dict get $result q]
            figure zero_ratio [dict get $result zero]
            figure fit_residual [dict get $result residual]
        }
        thd {
            lassign [read_numbers [run_file thd.window] 3] fundamental start stop
            set table [bandpass::read_table [run_file thd.dat]]
            foreach column {time v(vo)} {
                if {![dict exists $table $column]} { error "post: thd.dat has no column $column" }
            }
            set time [dict get $table time]
            set signal [dict get $table v(vo)]
            figure thd_pct [bandpass::thd $time $signal $fundamental $start $stop]
            set low Inf
            set high -Inf
            foreach t $time v $signal {
                if {$t >= $start && $t <= $stop} {
                    if {$v < $low} { set low $v }
                    if {$v > $high} { set high $v }
                }
            }
            figure vo_pp_mv [expr {1000.0 * ($high - $low)}]
        }
        codes {
            set table [bandpass::read_table [run_file codes.dat]]
            set outputs {iset1 iset2 iset3 iset4}
            foreach column [concat {code2 code1 code0} $outputs] {
                if {![dict exists $table $column]} { error "post: codes.dat has no column $column" }
            }
            set worst -1.0
            set seen {}
            set row 0
            foreach level2 [dict get $table code2] level1 [dict get $table code1] level0 [dict get $table code0] {
                set code [expr {4 * ($level2 > 0.6) + 2 * ($level1 > 0.6) + ($level0 > 0.6)}]
                if {$code in $seen} { error "post: code $code appears twice in codes.dat" }
                lappend seen $code
                set expected [expr {4e-9 * ($code + 1)}]
                foreach output $outputs {
                    set current [lindex [dict get $table $output] $row]
                    set error [expr {100.0 * abs($current / $expected - 1.0)}]
                    if {$error > $worst} {
                        set worst $error
                        set worst_code $code
                    }
                }
                incr row
            }
            if {[llength $seen] != 8} { error "post: codes.dat holds [llength $seen] of the 8 codes" }
            figure iset_error_pct $worst
            figure worst_code $worst_code
        }
        code_ac {
            lassign $arguments centre
            if {[llength $arguments] != 1 || ![string is double -strict $centre]} {
                error "post: code_ac needs the centre of the Q range as one number"
            }

            # RESPONSE OF EACH CODE
            # The figures are held back until the log has passed too, because a failed
            # run must print none of them.
            set figures {}
            set farthest -1.0
            for {set code 0} {$code < 8} {incr code} {
                set name code_ac_[format %03b $code].dat
                set table [bandpass::read_table [run_file $name]]
                foreach column {frequency hre him} {
                    if {![dict exists $table $column]} { error "post: $name has no column $column" }
                }
                set points {}
                foreach frequency [dict get $table frequency] real [dict get $table hre] imaginary [dict get $table him] {
                    lappend points [list $frequency $real $imaginary]
                }
                set result [bandpass::peak $points]
                set q [dict get $result q]
                lappend figures f0_code${code}_hz [dict get $result f0] q_code$code $q \
                    gain_code${code}_db [expr {20.0 * log10([dict get $result gain])}]
                if {abs($q - $centre) > $farthest} {
                    set farthest [expr {abs($q - $centre)}]
                    set worst_q $q
                    set worst_code $code
                }
            }
            lappend figures q_worst $worst_q q_worst_code $worst_code

            # DC LEVELS OF EACH CODE
            set sections [dict create]
            set code {}
            foreach line [split [runs::read_text [run_file run.log]] \n] {
                if {[regexp {^code\s*=\s*(.*)$} [string trim $line] -> bits]} {
                    if {![regexp {^[01]{3}$} $bits]} { error "post: run.log has no three-bit code in '$line'" }
                    scan $bits %b code
                    if {[dict exists $sections $code]} { error "post: run.log gives code $bits twice" }
                    dict set sections $code {}
                } elseif {$code ne {}} {
                    dict append sections $code $line\n
                }
            }
            set worst 0.0
            for {set code 0} {$code < 8} {incr code} {
                set bits [format %03b $code]
                if {![dict exists $sections $code]} { error "post: run.log holds no levels of code $bits" }
                if {[catch {runs::dc_state [dict get $sections $code]} state]} {
                    error [regsub {^post: } $state "post: code $bits: "]
                }
                set worst [expr {max($worst, [dict get $state dc_offset_mv])}]
            }
            lappend figures dc_offset_mv $worst
            foreach {name value} $figures { figure $name $value }
        }
        buffer {
            set table [bandpass::read_table [run_file buffer.dat]]
            set names {}
            foreach column [dict keys $table] {
                if {[regexp {^hre_(\w+)$} $column -> name]} {
                    if {![dict exists $table him_$name]} { error "post: buffer.dat has hre_$name but no him_$name" }
                    lappend names $name
                }
            }
            if {![llength $names]} { error "post: buffer.dat holds no response" }
            set worst Inf
            foreach name $names {
                set points {}
                foreach frequency [dict get $table frequency] real [dict get $table hre_$name] imaginary [dict get $table him_$name] {
                    lappend points [list $frequency $real $imaginary]
                }
                set result [loop::margin $points]
                figure pm_${name}_deg [dict get $result pm]
                figure ugf_${name}_khz [expr {[dict get $result ugf] / 1000.0}]
                figure cl_bw_${name}_khz [expr {[dict get $result bandwidth] / 1000.0}]
                set worst [expr {min($worst, [dict get $result pm])}]
            }
            figure pm_deg $worst
        }
    }
} message]} {
    puts stderr $message
    exit 1
}
