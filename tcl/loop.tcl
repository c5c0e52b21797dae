package require Tcl 8.6
package provide loop 1.0

namespace eval loop {}

# PHASE MARGIN OF A FOLLOWER
# points: list of {frequency_hz real imaginary} of the closed-loop response
# H = out/in of a unity-feedback loop. The loop gain is T = H/(1 - H). Returns
# the phase margin at the first unity crossing of |T|, that frequency, and the
# closed-loop -3 dB bandwidth.
proc loop::margin {points} {
    if {[llength $points] < 4} { error "loop: need at least 4 points, got [llength $points]" }
    foreach point $points {
        if {[llength $point] != 3} { error "loop: point '$point' is not {frequency real imaginary}" }
        foreach value $point {
            if {![string is double -strict $value]} { error "loop: '$value' is no number" }
        }
        if {[lindex $point 0] <= 0} { error "loop: frequency [lindex $point 0] is not positive" }
    }
    set points [lsort -real -index 0 -unique $points]

    set previous {}
    set unwrap 0.0
    foreach point $points {
        lassign $point frequency real imaginary
        set denre [expr {1.0 - $real}]
        set denim [expr {-$imaginary}]
        set magnitude [expr {$denre * $denre + $denim * $denim}]
        if {$magnitude == 0} { error "loop: H is exactly 1 at $frequency Hz" }
        set tre [expr {($real * $denre + $imaginary * $denim) / $magnitude}]
        set tim [expr {($imaginary * $denre - $real * $denim) / $magnitude}]
        set gain [expr {log10(hypot($tre, $tim))}]
        set phase [expr {atan2($tim, $tre) * 180.0 / acos(-1)}]
        set closed [expr {hypot($real, $imaginary)}]
        if {$previous ne {}} {
            lassign $previous f0 g0 p0 c0
            # follow the phase through the atan2 cut
            while {$phase + $unwrap - $p0 > 180.0} { set unwrap [expr {$unwrap - 360.0}] }
            while {$phase + $unwrap - $p0 < -180.0} { set unwrap [expr {$unwrap + 360.0}] }
        }
        set phase [expr {$phase + $unwrap}]
        if {$previous ne {}} {
            set share [expr {log10($frequency / $f0)}]
            if {![info exists ugf] && $g0 >= 0 && $gain < 0} {
                set fraction [expr {$g0 / ($g0 - $gain)}]
                set ugf [expr {$f0 * pow(10.0, $fraction * $share)}]
                set margin [expr {180.0 + $p0 + $fraction * ($phase - $p0)}]
            }
            set edge [expr {sqrt(0.5) * $reference}]
            if {![info exists bandwidth] && $c0 >= $edge && $closed < $edge} {
                set fraction [expr {($c0 - $edge) / ($c0 - $closed)}]
                set bandwidth [expr {$f0 * pow(10.0, $fraction * $share)}]
            }
        } else {
            if {$gain < 0} { error "loop: the loop gain is below 1 at the lowest frequency" }
            set reference $closed
        }
        set previous [list $frequency $gain $phase $closed]
    }
    if {![info exists ugf]} { error "loop: the loop gain never falls through 1" }
    if {![info exists bandwidth]} { error "loop: the closed-loop response never falls 3 dB" }
    return [dict create pm $margin ugf $ugf bandwidth $bandwidth]
}
