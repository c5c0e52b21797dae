package require Tcl 8.6
package provide sievemodel 1.0

namespace eval sievemodel {}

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
