package require Tcl 8.6
package provide bandpass 1.0

namespace eval bandpass {
    namespace export fit response thd read_table
}

# READ NGSPICE WRDATA
# Reads a table written by wrdata with wr_singlescale and wr_vecnames set and
# returns a dict of column name to list of values.
proc bandpass::read_table {path} {
    if {![file readable $path]} { error "bandpass: no data file $path" }
    set file [open $path]
    set lines [split [string trim [read $file]] \n]
    close $file
    if {[llength $lines] < 2} { error "bandpass: $path holds no data" }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [llength $names]
    foreach name $names { dict set table $name {} }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $columns} {
            error "bandpass: $path line $row has [llength $values] columns, the header $columns"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "bandpass: $path line $row: '$value' is no number"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

# SOLVE SMALL LINEAR SYSTEM
proc bandpass::solve {matrix vector} {
    set size [llength $vector]
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} { set best $row }
        }
        if {abs([lindex $matrix $best $pivot]) < 1e-300} { error "bandpass: singular fit" }
        if {$best != $pivot} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $best]
            lset matrix $best $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $best]
            lset vector $best $swap
        }
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            for {set column $pivot} {$column < $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $pivot]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $matrix $row $column] * [lindex $result $column]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# ONE RESPONSE POINT
# A point {frequency real imaginary} of numbers at a positive frequency, returned as it is.
proc bandpass::check_point {point} {
    if {[llength $point] != 3} { error "bandpass: point '$point' is not {frequency real imaginary}" }
    foreach value $point {
        if {![string is double -strict $value]} { error "bandpass: '$value' is no number" }
    }
    if {[lindex $point 0] <= 0} { error "bandpass: frequency [lindex $point 0] is not positive" }
    return $point
}

# BAND-PASS FIT
# points: list of {frequency_hz real imaginary}. The model is
# H(s) = (b0 + b1 s) / (1 + a1 s + a2 s^2) with s = j f / fref, a band-pass whose
# zero may sit off the origin, as conductance at the low-pass node puts it. f0 and
# Q are the poles'. Levy's linearisation is reweighted by the last denominator
# (Sanathanan-Koerner), so the answer does not lean towards the high-frequency points.
# A zero above 0.3 f0 is no band-pass and fails.
proc bandpass::fit {points} {
    if {[llength $points] < 5} { error "bandpass: need at least 5 points, got [llength $points]" }
    set logsum 0.0
    foreach point $points {
        lassign [bandpass::check_point $point] frequency real imaginary
        if {[info exists seen($frequency)]} { error "bandpass: frequency $frequency given twice" }
        set seen($frequency) 1
        set logsum [expr {$logsum + log($frequency)}]
    }
    set reference [expr {exp($logsum / [llength $points])}]

    set weights [lrepeat [llength $points] 1.0]
    for {set iteration 0} {$iteration < 8} {incr iteration} {
        set normal [lrepeat 4 [lrepeat 4 0.0]]
        set right [lrepeat 4 0.0]
        foreach point $points weight $weights {
            lassign $point frequency real imaginary
            set w [expr {$frequency / $reference}]
            # unknowns b0 b1 a1 a2: b0 + j w b1 - a1 j w H + a2 w^2 H = H
            set rowre [list 1.0 0.0 [expr {$w * $imaginary}] [expr {$w * $w * $real}]]
            set rowim [list 0.0 $w [expr {-$w * $real}] [expr {$w * $w * $imaginary}]]
            foreach row [list $rowre $rowim] target [list $real $imaginary] {
                for {set i 0} {$i < 4} {incr i} {
                    lset right $i [expr {[lindex $right $i] + $weight * [lindex $row $i] * $target}]
                    for {set j 0} {$j < 4} {incr j} {
                        lset normal $i $j [expr {[lindex $normal $i $j] + $weight * [lindex $row $i] * [lindex $row $j]}]
                    }
                }
            }
        }
        lassign [bandpass::solve $normal $right] b0 b1 a1 a2
        set weights {}
        foreach point $points {
            set w [expr {[lindex $point 0] / $reference}]
            lappend weights [expr {1.0 / ((1.0 - $a2 * $w * $w) ** 2 + ($a1 * $w) ** 2)}]
        }
    }
    if {$a2 <= 0 || $a1 <= 0} { error "bandpass: the points show no band-pass resonance" }

    set f0 [expr {$reference / sqrt($a2)}]
    set q [expr {sqrt($a2) / $a1}]
    set gain [expr {$b1 / $a1}]
    if {$b1 == 0} { error "bandpass: the response has no band-pass zero near the origin" }
    set zero [expr {abs($b0 * sqrt($a2) / $b1)}]
    if {$zero > 0.3} { error "bandpass: the response has no band-pass zero near the origin" }

    set worst 0.0
    foreach point $points {
        lassign $point frequency real imaginary
        set w [expr {$frequency / $reference}]
        set denre [expr {1.0 - $a2 * $w * $w}]
        set denim [expr {$a1 * $w}]
        set magnitude [expr {$denre * $denre + $denim * $denim}]
        set numim [expr {$b1 * $w}]
        set modelre [expr {($b0 * $denre + $numim * $denim) / $magnitude}]
        set modelim [expr {($numim * $denre - $b0 * $denim) / $magnitude}]
        set error [expr {hypot($real - $modelre, $imaginary - $modelim) / abs($gain)}]
        if {$error > $worst} { set worst $error }
    }
    return [dict create f0 $f0 q $q gain $gain zero $zero residual $worst]
}

# FOURIER INTEGRAL
# Trapezoidal integral of signal times exp(-j 2 pi f t) over [start, stop], on any
# time grid. Returns {real imaginary}. The segments that cross start or stop are cut
# there by linear interpolation, because a simulator's grid seldom lands on the window
# edges and a missing piece of a large DC level leaks into every tone.
proc bandpass::transform {time signal frequency start stop} {
    if {[llength $time] < 2 || [llength $time] != [llength $signal]} {
        error "bandpass: time and signal differ in length or are empty"
    }
    if {$stop <= $start} { error "bandpass: empty window" }
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set real 0.0
    set imaginary 0.0
    set count 0
    set previous {}
    foreach t $time x $signal {
        if {![string is double -strict $t] || ![string is double -strict $x]} {
            error "bandpass: sample '$t $x' is no number"
        }
        if {$t >= $start && $t <= $stop} { incr count }
        if {$previous ne {}} {
            lassign $previous t0 x0
            if {$t <= $t0} { error "bandpass: time does not rise at $t" }
            set left [expr {max($t0, $start)}]
            set right [expr {min($t, $stop)}]
            if {$right > $left} {
                set slope [expr {($x - $x0) / ($t - $t0)}]
                set xleft [expr {$x0 + $slope * ($left - $t0)}]
                set xright [expr {$x0 + $slope * ($right - $t0)}]
                set half [expr {($right - $left) / 2.0}]
                set real [expr {$real + $half * ($xleft * cos($omega * $left) + $xright * cos($omega * $right))}]
                set imaginary [expr {$imaginary - $half * ($xleft * sin($omega * $left) + $xright * sin($omega * $right))}]
            }
        }
        set previous [list $t $x]
    }
    if {$count < 8} { error "bandpass: only $count samples in the window" }
    return [list $real $imaginary]
}

# TONE RESPONSE
# Complex ratio output/input at each tone over a window holding a whole number
# of periods of every tone. Returns points for bandpass::fit.
proc bandpass::response {time input output tones start stop} {
    if {[llength $input] != [llength $output]} { error "bandpass: input and output differ in length" }
    set spectra {}
    set largest 0.0
    foreach tone $tones {
        set spectrum [concat [bandpass::transform $time $input $tone $start $stop] \
            [bandpass::transform $time $output $tone $start $stop]]
        lassign $spectrum inre inim
        set largest [expr {max($largest, hypot($inre, $inim))}]
        lappend spectra $spectrum
    }
    # a tone a million times below the strongest is leakage, not drive
    set points {}
    foreach tone $tones spectrum $spectra {
        lassign $spectrum inre inim outre outim
        if {hypot($inre, $inim) <= 1e-6 * $largest} { error "bandpass: no input at $tone Hz" }
        set magnitude [expr {$inre * $inre + $inim * $inim}]
        lappend points [list $tone \
            [expr {($outre * $inre + $outim * $inim) / $magnitude}] \
            [expr {($outim * $inre - $outre * $inim) / $magnitude}]]
    }
    return $points
}

# TOTAL HARMONIC DISTORTION
# Harmonics 2 to 9 against the fundamental, in percent, over a window holding a
# whole number of periods of the fundamental.
proc bandpass::thd {time signal fundamental start stop {harmonics 9}} {
    set sum 0.0
    for {set k 1} {$k <= $harmonics} {incr k} {
        lassign [bandpass::transform $time $signal [expr {$k * $fundamental}] $start $stop] real imaginary
        set power [expr {$real * $real + $imaginary * $imaginary}]
        if {$k == 1} { set first $power } else { set sum [expr {$sum + $power}] }
    }
    if {$first == 0} { error "bandpass: no fundamental at $fundamental Hz" }
    return [expr {100.0 * sqrt($sum / $first)}]
}

# PEAK OF |H|
# points: list of {frequency_hz real imaginary} in rising frequency. f0 and the peak
# gain come from a parabola through the largest sample and its neighbours, in log
# frequency and dB. Q is f0 over the bandwidth between the -3 dB crossings nearest
# the peak. Each crossing is interpolated in dB against log frequency, because
# interpolating |H| itself leaves Q 4e-4 low at 100 points a decade.
proc bandpass::peak {points} {
    if {[llength $points] < 5} { error "bandpass: need at least 5 points, got [llength $points]" }
    set logs {}
    set magnitudes {}
    set previous {}
    foreach point $points {
        lassign [bandpass::check_point $point] frequency real imaginary
        if {$previous ne {} && $frequency <= $previous} {
            error "bandpass: frequency $frequency does not rise above $previous"
        }
        set previous $frequency
        lappend logs [expr {log($frequency)}]
        lappend magnitudes [expr {hypot($real, $imaginary)}]
    }
    set last [expr {[llength $magnitudes] - 1}]

    # largest sample, the first of equals
    set top 0
    for {set i 1} {$i <= $last} {incr i} {
        if {[lindex $magnitudes $i] > [lindex $magnitudes $top]} { set top $i }
    }
    if {$top == 0 || $top == $last} {
        error "bandpass: the peak of |H| lies at the edge of the sweep ([lindex $points $top 0] Hz)"
    }

    # parabola through the top three samples
    foreach i [list [expr {$top - 1}] $top [expr {$top + 1}]] name {0 1 2} {
        if {[lindex $magnitudes $i] == 0} { error "bandpass: |H| is zero beside the peak" }
        set x$name [lindex $logs $i]
        set y$name [expr {20.0 * log10([lindex $magnitudes $i])}]
    }
    set left [expr {($y1 - $y0) / ($x1 - $x0)}]
    set right [expr {($y2 - $y1) / ($x2 - $x1)}]
    set curvature [expr {($right - $left) / ($x2 - $x0)}]
    set slope [expr {$left + $curvature * ($x1 - $x0)}]
    set offset [expr {-$slope / (2.0 * $curvature)}]
    set f0 [expr {exp($x1 + $offset)}]
    set gain [expr {10.0 ** (($y1 + $slope * $offset / 2.0) / 20.0)}]

    # -3 dB crossings
    set level [expr {$gain / sqrt(2.0)}]
    foreach side {low high} step {-1 1} where {below above} {
        set inside $top
        set outside [expr {$top + $step}]
        while {[lindex $magnitudes $outside] >= $level} {
            set inside $outside
            incr outside $step
            if {$outside < 0 || $outside > $last} { error "bandpass: no -3 dB crossing $where the peak" }
        }
        set near [lindex $magnitudes $inside]
        set far [lindex $magnitudes $outside]
        set base [lindex $logs $inside]
        set span [expr {[lindex $logs $outside] - $base}]
        set crossing($side) [expr {exp($base + $span * log($near / $level) / log($near / $far))}]
    }
    set q [expr {$f0 / ($crossing(high) - $crossing(low))}]
    return [dict create f0 $f0 q $q gain $gain low $crossing(low) high $crossing(high)]
}
