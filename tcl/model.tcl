package require Tcl 8.6
package provide sievemodel 1.0

namespace eval sievemodel {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# FIGURES FROM A SIMULATOR LOG
# Returns a dict of the "name = value" lines, and fails on a missing, repeated or
# non-numeric figure among the names asked for.
proc sievemodel::figures {path names} {
    if {![file readable $path]} { error "model: no log $path" }
    set file [open $path]
    set text [read $file]
    close $file
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> name value]} {
            if {[dict exists $found $name]} { error "model: $name printed twice in $path" }
            dict set found $name $value
        }
    }
    set result {}
    foreach name $names {
        if {![dict exists $found $name]} { error "model: $path has no figure $name" }
        set value [dict get $found $name]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "model: $name = '$value' in $path is no number"
        }
        dict set result $name $value
    }
    return $result
}

# LINEAR RANGE OF A TANH CURVE
# drive and current are a sweep symmetric about zero on one grid. The odd part of the
# current is fitted as i0 tanh(v / range), with the slope at zero from the two points
# beside it, and range solved at every drive whose compression exceeds 0.1%. Returns the
# median of those, in the unit of drive. The difference slope reads a 0.2 V range
# about 0.4% high on a 10 mV grid.
proc sievemodel::linear_range {drive current} {
    if {[llength $drive] < 7 || [llength $drive] != [llength $current]} {
        error "model: the sweep has too few points or unequal columns"
    }
    foreach v $drive i $current {
        if {![string is double -strict $v] || ![string is double -strict $i]} {
            error "model: sample '$v $i' is no number"
        }
        set key [format %.6g $v]
        set sample($key) $i
    }
    set step [expr {abs([lindex $drive 1] - [lindex $drive 0])}]
    if {$step == 0} { error "model: the sweep does not move" }
    set plus [format %.6g $step]
    set minus [format %.6g [expr {-$step}]]
    if {![info exists sample($plus)] || ![info exists sample($minus)]} {
        error "model: the sweep has no points beside zero"
    }
    set slope [expr {($sample($plus) - $sample($minus)) / (2.0 * $step)}]
    if {$slope == 0} { error "model: the curve has no slope at zero" }

    set ranges {}
    foreach v $drive {
        if {$v <= 0} continue
        set opposite [format %.6g [expr {-$v}]]
        if {![info exists sample($opposite)]} continue
        set odd [expr {($sample([format %.6g $v]) - $sample($opposite)) / 2.0}]
        set ratio [expr {$odd / ($slope * $v)}]
        if {$ratio >= 0.999 || $ratio <= 0} continue
        # tanh(x)/x falls from 1 at x = 0, so bisect for x
        set low 1e-6
        set high 50.0
        for {set k 0} {$k < 100} {incr k} {
            set x [expr {($low + $high) / 2.0}]
            if {tanh($x) / $x > $ratio} { set low $x } else { set high $x }
        }
        lappend ranges [expr {$v / $x}]
    }
    if {![llength $ranges]} { error "model: the curve compresses by less than 0.1% over the sweep" }
    set ranges [lsort -real $ranges]
    return [lindex $ranges [expr {[llength $ranges] / 2}]]
}

# COMMON-MODE SLOPE OF THE KJ STAGE
# drive is one grid symmetric about zero, plus the current against the + bulk and
# minus against the - bulk. The stage is taken as odd(d) (1 + slope cm) in the bulk
# difference d and common mode cm, so the even parts of the two sweeps are equal and
# opposite. Returns the median slope (per volt of bulk common mode) over the drives
# beside zero.
proc sievemodel::common_mode_slope {drive plus minus} {
    if {[llength $drive] < 7 || [llength $drive] != [llength $plus] || [llength $drive] != [llength $minus]} {
        error "model: the sweeps have too few points or unequal columns"
    }
    foreach v $drive p $plus m $minus {
        foreach value [list $v $p $m] {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "model: sample '$value' is no number"
            }
        }
        set key [expr {round($v * 1e6)}]
        set up($key) $p
        set down($key) $m
    }
    if {![info exists up(0)]} { error "model: the sweeps have no point at zero" }

    set slopes {}
    foreach v $drive {
        set key [expr {round($v * 1e6)}]
        if {$key <= 0} continue
        set opposite [expr {-$key}]
        if {![info exists up($opposite)]} continue
        set odd [expr {($up($key) - $up($opposite) - $down($key) + $down($opposite)) / 4.0}]
        set even [expr {($up($key) + $up($opposite) - $down($key) - $down($opposite)) / 2.0 - $up(0) + $down(0)}]
        if {$odd == 0} { error "model: the curve has no slope at $v" }
        lappend slopes [expr {$even / ($odd * $v)}]
    }
    if {[llength $slopes] < 3} { error "model: the sweeps have fewer than three drives each side of zero" }
    set slopes [lsort -real $slopes]
    return [lindex $slopes [expr {[llength $slopes] / 2}]]
}

# OUTPUT STAGE
# sweeps is a list of {voltage current} pairs, each an output swept from vss to
# supply at one drive. The stage is taken as source h(supply - v) - sink l(v) less a
# straight line, with h and l of the form 1 - exp(-headroom / knee). The line is
# fitted over the middle third, sink is the excess over it at vss and source the
# deficit at supply. Each knee is the median over the points whose excess is 0.3% to
# 10% of its value at the rail, the tail that a swing near 2% THD reaches. Returns
# iq (the mean of source and sink, averaged over the sweeps) and the two knees, and
# fails where the sweeps' tail currents differ by over 10%.
proc sievemodel::output_stage {sweeps supply} {
    if {![string is double -strict $supply] || $supply <= 0} { error "model: supply '$supply' is not positive" }
    if {![llength $sweeps]} { error "model: no output sweep" }
    set tails {}
    set highs {}
    set lows {}
    foreach sweep $sweeps {
        lassign $sweep voltage current
        if {[llength $voltage] < 7 || [llength $voltage] != [llength $current]} {
            error "model: an output sweep has too few points or unequal columns"
        }
        foreach v $voltage i $current {
            if {![string is double -strict $v] || ![string is double -strict $i] || [regexp -nocase {nan|inf} "$v $i"]} {
                error "model: sample '$v $i' is no number"
            }
        }
        if {abs([lindex $voltage 0]) > 1e-3 || abs([lindex $voltage end] - $supply) > 1e-3} {
            error "model: an output sweep runs from [lindex $voltage 0] to [lindex $voltage end] V, not from 0 to $supply V"
        }

        # middle line
        set count 0
        set sx 0.0
        set sy 0.0
        set sxx 0.0
        set sxy 0.0
        foreach v $voltage i $current {
            if {$v < $supply / 3.0 || $v > 2.0 * $supply / 3.0} continue
            incr count
            set sx [expr {$sx + $v}]
            set sy [expr {$sy + $i}]
            set sxx [expr {$sxx + $v * $v}]
            set sxy [expr {$sxy + $v * $i}]
        }
        if {$count < 3 || $count * $sxx == $sx * $sx} { error "model: an output sweep has too few points in its middle third" }
        set slope [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
        set offset [expr {($sy - $slope * $sx) / $count}]

        # rails
        set sink [expr {[lindex $current 0] - $offset - $slope * [lindex $voltage 0]}]
        set source [expr {$offset + $slope * [lindex $voltage end] - [lindex $current end]}]
        if {$sink <= 0 || $source <= 0} { error "model: an output sweep's current does not collapse at the rails" }
        lappend tails [expr {$source + $sink}]
        foreach v $voltage i $current {
            set excess [expr {$i - $offset - $slope * $v}]
            if {$v > 0 && $v < $supply / 2.0} {
                set ratio [expr {$excess / $sink}]
                if {$ratio >= 0.003 && $ratio <= 0.1} { lappend lows [expr {-$v / log($ratio)}] }
            }
            if {$v < $supply && $v > $supply / 2.0} {
                set ratio [expr {-$excess / $source}]
                if {$ratio >= 0.003 && $ratio <= 0.1} { lappend highs [expr {-($supply - $v) / log($ratio)}] }
            }
        }
    }
    if {![llength $lows] || ![llength $highs]} { error "model: the output sweeps have no points in the tail of a rail" }
    set tails [lsort -real $tails]
    if {[lindex $tails end] > 1.1 * [lindex $tails 0]} {
        error [format "model: the output branches sum to %.4g A to %.4g A over the drives, no constant tail" \
            [lindex $tails 0] [lindex $tails end]]
    }
    set lows [lsort -real $lows]
    set highs [lsort -real $highs]
    return [dict create iq [expr {[tcl::mathop::+ {*}$tails] / (2.0 * [llength $tails])}] \
        knee_high [lindex $highs [expr {[llength $highs] / 2}]] \
        knee_low [lindex $lows [expr {[llength $lows] / 2}]]]
}

# NOISE IN A BAND
# samples are taken every interval seconds. Welch's average over segments of length
# samples (a power of two) with a Hann window, each segment less its own mean. A bin
# counts with the share of its width inside low to high. Returns the rms in the unit
# of samples.
proc sievemodel::band_noise {samples interval low high {length 2048}} {
    package require math::fourier
    if {![string is double -strict $interval] || $interval <= 0} { error "model: sample interval '$interval' is not positive" }
    if {$length < 16 || ($length & ($length - 1))} { error "model: segment length $length is no power of two" }
    if {$low < 0 || $high <= $low} { error "model: empty band $low to $high Hz" }
    set width [expr {1.0 / ($length * $interval)}]
    if {$high > $width * $length / 2} { error "model: $high Hz lies above half the sample rate" }
    foreach x $samples {
        if {![string is double -strict $x]} { error "model: sample '$x' is no number" }
    }
    set segments [expr {[llength $samples] / $length}]
    if {$segments < 1} { error "model: [llength $samples] samples, fewer than one segment of $length" }

    set pi [expr {acos(-1)}]
    set window {}
    set norm 0.0
    for {set n 0} {$n < $length} {incr n} {
        set w [expr {0.5 * (1.0 - cos(2.0 * $pi * $n / $length))}]
        lappend window $w
        set norm [expr {$norm + $w * $w}]
    }

    set share {}
    for {set k 0} {$k < $length / 2} {incr k} {
        set left [expr {max($low, ($k - 0.5) * $width)}]
        set right [expr {min($high, ($k + 0.5) * $width)}]
        lappend share [expr {$right > $left ? ($right - $left) / $width : 0.0}]
    }

    set power 0.0
    for {set segment 0} {$segment < $segments} {incr segment} {
        set part [lrange $samples [expr {$segment * $length}] [expr {($segment + 1) * $length - 1}]]
        set mean [expr {[tcl::mathop::+ {*}$part] / double($length)}]
        set weighted {}
        foreach x $part w $window { lappend weighted [expr {($x - $mean) * $w}] }
        set spectrum [math::fourier::dft $weighted]
        foreach bin [lrange $spectrum 0 [expr {$length / 2 - 1}]] fraction $share {
            if {$fraction == 0} continue
            lassign $bin re im
            set power [expr {$power + 2.0 * ($re * $re + $im * $im) / ($length * $norm) * $fraction}]
        }
    }
    return [expr {sqrt($power / $segments)}]
}

# BAND-PASS POWER GAIN
# Integral of |H|^2 over low to high in Hz, for the fit's H: peak gain, pole f0 and
# Q, and a zero at zero times f0 (|H|^2 = gain^2 (zero^2 + x^2) / (q^2 ((1 - x^2)^2
# + (x/q)^2)) at x = f/f0). Simpson's rule on a logarithmic grid.
proc sievemodel::bandpass_power {f0 q gain zero low high {points 4000}} {
    foreach value [list $f0 $q $gain $zero $low $high] {
        if {![string is double -strict $value]} { error "model: '$value' is no number" }
    }
    if {$f0 <= 0 || $q <= 0 || $low <= 0 || $high <= $low} { error "model: no band-pass over $low to $high Hz" }
    set points [expr {2 * ($points / 2)}]
    set step [expr {log($high / $low) / $points}]
    set sum 0.0
    for {set n 0} {$n <= $points} {incr n} {
        set f [expr {$low * exp($n * $step)}]
        set x [expr {$f / $f0}]
        set h2 [expr {$gain * $gain * ($zero * $zero + $x * $x) / ($q * $q * ((1.0 - $x * $x) ** 2 + ($x / $q) ** 2))}]
        set weight [expr {$n == 0 || $n == $points ? 1 : ($n % 2 ? 4 : 2)}]
        set sum [expr {$sum + $weight * $h2 * $f}]
    }
    return [expr {$sum * $step / 3.0}]
}

# TONE LEVEL
# rms of the component at frequency over [start, stop], a whole number of periods.
proc sievemodel::tone_rms {time signal frequency start stop} {
    lassign [bandpass::transform $time $signal $frequency $start $stop] re im
    return [expr {sqrt(2.0) * hypot($re, $im) / ($stop - $start)}]
}

# LEVEL AT A THRESHOLD
# command, called with a drive, returns a dict whose key rises with the drive. The
# drive is bisected on a log scale between low and high in count runs after the two
# at the ends. Returns the dict of the last run below target, with the drive added.
proc sievemodel::bisect {command key low high target count} {
    if {$low <= 0 || $high <= $low} { error "model: bracket $low to $high is no rising pair of drives" }
    set below [{*}$command $low]
    if {[dict get $below $key] >= $target} { error "model: $key is already at $target at the lowest drive $low" }
    set above [{*}$command $high]
    if {[dict get $above $key] < $target} { error "model: $key stays below $target up to the drive $high" }
    dict set below drive $low
    for {set run 0} {$run < $count} {incr run} {
        set middle [expr {sqrt($low * $high)}]
        set result [{*}$command $middle]
        if {[dict get $result $key] < $target} {
            set low $middle
            set below $result
            dict set below drive $low
        } else {
            set high $middle
        }
    }
    return $below
}

# MODEL RUNS IN ICARUS
# Parameters of the model's testbench as iverilog options.
proc sievemodel::options {settings} {
    set options {}
    dict for {name value} $settings {
        if {![string is double -strict $value]} { error "model: parameter $name = '$value' is no number" }
        lappend options -Pmonotone_sieve_tb.$name=[format %.9g $value]
    }
    return $options
}

# Compiles and runs the testbench in the current folder, and returns its table, kept
# as name.dat.
proc sievemodel::icarus {name options} {
    set sources [list [file join $sievemodel::root model monotone_sieve_tb.sv] [file join $sievemodel::root model monotone_sieve.sv]]
    file delete model.dat
    if {[catch {exec iverilog -g2012 -o $name.vvp {*}$options {*}$sources > $name.iverilog.log 2>@1}]} {
        error "model: iverilog failed (see $name.iverilog.log)"
    }
    if {[catch {exec vvp -n $name.vvp > $name.vvp.log 2>@1}]} { error "model: vvp failed (see $name.vvp.log)" }
    file rename -force model.dat $name.dat
    return [bandpass::read_table $name.dat]
}

# THD and vo level of one tone, noise off, over the last ten of twelve periods.
proc sievemodel::tone_thd {name options frequency amplitude} {
    set settings [dict create TONE_HZ $frequency AMPLITUDE $amplitude NOISE_DENSITY 0 RECORD_TIME [expr {12.0 / $frequency}]]
    set table [sievemodel::icarus $name [concat $options [sievemodel::options $settings]]]
    set time [dict get $table time]
    set vo [dict get $table vo]
    set stop [lindex $time end]
    set start [expr {$stop - 10.0 / $frequency}]
    return [dict create thd [bandpass::thd $time $vo $frequency $start $stop] \
        level [sievemodel::tone_rms $time $vo $frequency $start $stop]]
}
