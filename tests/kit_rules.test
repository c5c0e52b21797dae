package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] kit_rules_test_[pid]]
file mkdir [temporaryDirectory]
set cases [file join $root tests cases]

if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
    error "kit_rules.test: PYTHON_EXE is not set; the rule scripts need its klayout module"
}
set python $::env(PYTHON_EXE)
exec $python [file join $cases rule_layouts.py] [temporaryDirectory]

# Runs the rule script on a layout and returns its exit status and the counts that
# are not zero, or its error text.
proc rules {layout args} {
    if {[catch {exec $::python [file join $::root rules kit_rules.py] $layout {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process code
        if {$kind ne "CHILDSTATUS"} { error $output }
        return [list $code [lindex [split $output \n] 0]]
    }
    set status 0
    set found {}
    foreach line [split $output \n] {
        if {![regexp {^(\S+) = (\d+)$} $line -> rule count]} { error "unparsed line '$line'" }
        if {$count} { lappend found $rule $count }
    }
    return [list $status $found]
}

proc case {name} { file join [temporaryDirectory] $name.gds }

# KNOWN ANSWERS
test clean {a tie 5 um from its N+ and no metal} -body {
    rules [case clean]
} -result {0 {}}

test latchup-far {N+ reaching 40 um from its only tie} -body {
    rules [case latchup_far]
} -result {0 {LU.b 1}}

test latchup-in-well {the same strip inside an n-well} -body {
    rules [case latchup_in_well]
} -result {0 {}}

test metal1-wide-left {wide line left of a narrow one at 0.21 um} -body {
    rules [case metal1_wide_left]
} -result {0 {M1.e 1}}

test metal1-wide-right {the same pair in the other order} -body {
    rules [case metal1_wide_right]
} -result {0 {M1.e 1}}

test metal1-legal {0.23 um beside a wide line, 0.21 between narrow lines or over 0.8 um} -body {
    rules [case metal1_legal]
} -result {0 {}}

test metal2-wide {0.23 um breaks the 0.24 of Metal2} -body {
    rules [case metal2_wide]
} -result {0 {M2.e 1}}

test metal1-very-wide {12 um lines at 0.5 um break the 0.6 um rule only} -body {
    rules [case metal1_very_wide]
} -result {0 {M1.f 1}}

test topmetal2-wide {6 um lines over 60 um at 4 um} -body {
    rules [case topmetal2_wide]
} -result {0 {TM2.bR 1}}

# INPUTS THAT MUST FAIL
test missing-layout {a layout that is not there} -body {
    lindex [rules [file join [temporaryDirectory] nothing.gds]] 0
} -result 2

test garbled-layout {a text file in place of a layout} -body {
    lindex [rules [file join $cases garbled_layout.gds]] 0
} -result 2

test missing-cell {a top cell that the layout does not hold} -body {
    lindex [rules [case clean] nocell] 0
} -result 2

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "kit_rules: $passed passed, $failed failed"
exit [expr {$failed > 0}]
