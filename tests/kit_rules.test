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

test metal2-both-wide {two wide lines at 0.22 um} -body {
    rules [case metal2_both_wide]
} -result {0 {M2.e 1}}

test metal1-very-wide {12 um lines at 0.5 um break the 0.6 um rule only} -body {
    rules [case metal1_very_wide]
} -result {0 {M1.f 1}}

test topmetal2-wide {6 um lines over 60 um at 4 um} -body {
    rules [case topmetal2_wide]
} -result {0 {TM2.bR 1}}

# PLANTED CASES ON THE DRAWN OTA
# Each draws a copy of the layout script with one patch from tests/faults/ applied,
# in a folder of its own, and the clean copy must give nothing.
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set netlist [file join $root build netlist mimo_ota.spice]
if {![file readable $netlist]} {
    error "kit_rules.test: no $netlist; the layout script checks its table against it (make netlist)"
}

proc drawn {name {patch ""}} {
    set folder [file join [temporaryDirectory] drawn_$name]
    file mkdir [file join $folder layout] [file join $folder build netlist]
    file copy -force [file join $::root layout mimo_ota.tcl] [file join $folder layout]
    file copy -force $::netlist [file join $folder build netlist]
    if {$patch ne ""} {
        exec patch -p1 -s -d $folder -i [file join $::root tests faults $patch]
    }
    set here [pwd]
    cd $folder
    set failed [catch {
        exec magic -dnull -noconsole -rcfile $::magicrc layout/mimo_ota.tcl < /dev/null > magic.log 2>@1
    } output]
    cd $here
    set layout [file join $folder build layout mimo_ota.gds]
    if {$failed || ![file exists $layout]} { error "$name: no layout drawn ($output), see $folder/magic.log" }
    return $layout
}

test drawn-clean {the drawn OTA as committed} -body {
    rules [drawn clean] mimo_ota
} -result {0 {}}

test drawn-short-ties {tie strips cut to a tap at the start of each segment} -body {
    lassign [rules [drawn short_ties latchup_short_ties.patch] mimo_ota] status found
    list $status [dict keys $found] [expr {[dict get $found LU.b] > 0}]
} -result {0 LU.b 1}

# Every gap between neighbouring divider units is one violation, 4 in each of the two
# rows. The kit deck gives none here, because it misses two wide lines facing each other.
test drawn-plates-close {Metal5 plates of the divider 0.3 um apart} -body {
    rules [drawn plates_close divider_plates_close.patch] mimo_ota
} -result {0 {M5.f 8}}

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

# A failed case keeps its drawn copy and Magic's log for a look.
if {!$failed} {
    file delete -force {*}[glob -nocomplain -directory [temporaryDirectory] drawn_*]
}
cleanupTests
puts "kit_rules: $passed passed, $failed failed"
exit [expr {$failed > 0}]
