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
