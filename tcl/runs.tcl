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

# AC RESPONSE
# Points {frequency real imaginary} from a table with the columns frequency, hre and him.
proc runs::ac_points {path} {
    set table [bandpass::read_table $path]
    foreach column {frequency hre him} {
        if {![dict exists $table $column]} { error "$runs::who: $path has no column $column" }
    }
    set points {}
    foreach frequency [dict get $table frequency] real [dict get $table hre] imaginary [dict get $table him] {
        lappend points [list $frequency $real $imaginary]
    }
    return $points
}

proc runs::checked_fit {points what} {
    set result [bandpass::fit $points]
    if {[dict get $result residual] > $runs::residual_limit} {
        error [format "%s: %s is no clean band-pass (fit residual %.3f of the peak)" \
            $runs::who $what [dict get $result residual]]
    }
    return $result
}
