package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root tcl bandpass.tcl]
source [file join $root tcl model.tcl]

proc range_case {name} {
    set table [bandpass::read_table [file join $::cases $name]]
    return [format %.2f [sievemodel::linear_range [dict get $table bulk_v] [dict get $table outp_a]]]
}

# KNOWN ANSWERS
test range-200mv {linear range of a tanh of 0.2 V} -body {
    range_case tanh_range_200mv.dat
} -result 0.20

test range-inverted {the same curve inverted and offset gives the same range} -body {
    range_case tanh_range_200mv_inverted.dat
} -result 0.20

test range-400mv {twice the range is found as twice} -body {
    range_case tanh_range_400mv.dat
} -result 0.40

test figures-read {figures of a log by name} -body {
    sievemodel::figures [file join $cases model_ota.log] {g_ns beta}
} -result {g_ns 55.9 beta 0.43}

# BAD INPUTS
test range-garbled {a sample that is no number fails} -body {
    sievemodel::linear_range {0 0.01 0.02 0.03 -0.01 -0.02 -0.03} {0 1 2 x -1 -2 -3}
} -returnCodes error -match glob -result {*is no number*}

test range-garbled-file {a garbled table fails} -body {
    range_case tanh_garbled.dat
} -returnCodes error -match glob -result {*no number*}

test range-straight {a straight line has no range} -body {
    sievemodel::linear_range {-0.03 -0.02 -0.01 0 0.01 0.02 0.03} {-3 -2 -1 0 1 2 3}
} -returnCodes error -match glob -result {*less than 0.1%*}

test range-short {a sweep of too few points fails} -body {
    sievemodel::linear_range {0 0.01} {0 1}
} -returnCodes error -match glob -result {*too few points*}

test figures-missing {a figure that the log lacks fails} -body {
    sievemodel::figures [file join $cases model_ota_missing.log] {g_ns}
} -returnCodes error -match glob -result {*no figure g_ns*}

test figures-nan {a figure printed as nan fails} -body {
    sievemodel::figures [file join $cases model_ota_nan.log] {g_ns}
} -returnCodes error -match glob -result {*is no number*}

test figures-no-log {a missing log fails} -body {
    sievemodel::figures [file join $cases no_such.log] {g_ns}
} -returnCodes error -match glob -result {*no log*}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "model: $passed passed, $failed failed"
exit [expr {$failed > 0}]
