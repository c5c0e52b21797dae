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

# NOISE AND LEVEL MEASURES
proc tone {frequency amplitude interval count {offset 0.0}} {
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [expr {$offset + $amplitude * sin(2 * acos(-1) * $frequency * $n * $interval)}]
    }
    return $samples
}

proc white {sigma count seed} {
    expr {srand($seed)}
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [expr {$sigma * sqrt(-2.0 * log(1.0 - rand())) * cos(2 * acos(-1) * rand())}]
    }
    return $samples
}

test noise-tone-in-band {a 10 mV tone at 430 Hz on an offset reads 7.07 mV rms} -body {
    format %.3f [expr {1e3 * [sievemodel::band_noise [tone 430 0.01 50e-6 8192 0.3] 50e-6 10 2000]}]
} -result 7.071

test noise-tone-above {a tone at 3 kHz lies outside the band} -body {
    expr {[sievemodel::band_noise [tone 3000 0.01 50e-6 8192] 50e-6 10 2000] < 1e-5}
} -result 1

# white noise of 1 V rms at 20 kHz has 10 mV/rtHz, so 0.446 V over 1990 Hz
test noise-white {white noise reads its density times the root of the bandwidth} -body {
    set vn [sievemodel::band_noise [white 1.0 16384 3] 50e-6 10 2000]
    expr {abs($vn / sqrt(2 * 50e-6 * 1990) - 1) < 0.06}
} -result 1

test noise-white-half-band {half the band holds half the power} -body {
    set samples [white 1.0 16384 3]
    set full [sievemodel::band_noise $samples 50e-6 10 2000]
    set half [sievemodel::band_noise $samples 50e-6 10 1005]
    expr {abs(($half / $full) ** 2 - 0.5) < 0.05}
} -result 1

test noise-short {fewer samples than one segment fail} -body {
    sievemodel::band_noise [tone 430 0.01 50e-6 1000] 50e-6 10 2000
} -returnCodes error -match glob -result {*fewer than one segment*}

test noise-garbled {a sample that is no number fails} -body {
    sievemodel::band_noise [lreplace [tone 430 0.01 50e-6 2048] 7 7 x] 50e-6 10 2000
} -returnCodes error -match glob -result {*is no number*}

test noise-above-nyquist {a band above half the sample rate fails} -body {
    sievemodel::band_noise [tone 430 0.01 50e-6 2048] 50e-6 10 20000
} -returnCodes error -match glob -result {*above half the sample rate*}

test noise-segment {a segment that is no power of two fails} -body {
    sievemodel::band_noise [tone 430 0.01 50e-6 4096] 50e-6 10 2000 2000
} -returnCodes error -match glob -result {*no power of two*}

# pi f0 / (2 Q) for a unity band-pass over all frequencies
test power-wide {a unity band-pass of 430 Hz and Q 2 passes 337.7 Hz of white noise} -body {
    expr {abs([sievemodel::bandpass_power 430 2 1 0 0.43 430e3] / 337.72 - 1) < 0.002}
} -result 1

test power-gain {twice the gain passes four times the power, whatever its sign} -body {
    set ratio [expr {[sievemodel::bandpass_power 430 2 -2 0 10 2000] / [sievemodel::bandpass_power 430 2 1 0 10 2000]}]
    format %.4f $ratio
} -result 4.0000

test power-band {the band 10 Hz to 2 kHz misses the tails} -body {
    set part [sievemodel::bandpass_power 430 2 1 0 10 2000]
    expr {$part > 300 && $part < 320}
} -result 1

test power-garbled {a Q that is no number fails} -body {
    sievemodel::bandpass_power 430 q 1 0 10 2000
} -returnCodes error -match glob -result {*no number*}

test tone-level {a tone of 0.1 V reads 70.7 mV rms} -body {
    set time {}
    for {set n 0} {$n <= 1000} {incr n} { lappend time [expr {$n * 1e-5}] }
    set signal {}
    foreach t $time { lappend signal [expr {0.3 + 0.1 * sin(2 * acos(-1) * 500 * $t)}] }
    format %.2f [expr {1e3 * [sievemodel::tone_rms $time $signal 500 0.0 0.01]}]
} -result 70.71

# BISECTION
proc square_law {scale drive} { return [dict create thd [expr {2.0 * ($drive / $scale) ** 2}]] }
proc falling {drive} { return [dict create thd [expr {1.0 / $drive}]] }

test bisect-known {2% at a drive of 0.5} -body {
    format %.3f [dict get [sievemodel::bisect {square_law 0.5} thd 0.01 4.0 2.0 14] drive]
} -result 0.500

test bisect-twice {twice the scale is found at twice the drive} -body {
    format %.3f [dict get [sievemodel::bisect {square_law 1.0} thd 0.01 4.0 2.0 14] drive]
} -result 1.000

test bisect-below {the result lies below the target} -body {
    expr {[dict get [sievemodel::bisect {square_law 0.5} thd 0.01 4.0 2.0 14] thd] < 2.0}
} -result 1

test bisect-falling {a measure that falls with the drive fails} -body {
    sievemodel::bisect falling thd 0.01 4.0 2.0 14
} -returnCodes error -match glob -result {*already at*}

test bisect-unreached {a target not reached in the bracket fails} -body {
    sievemodel::bisect {square_law 10.0} thd 0.01 4.0 2.0 14
} -returnCodes error -match glob -result {*stays below*}

# THD OF THE MODEL
# With noise off the model is homogeneous apart from tanh, so twice the drive on
# twice the linear range gives the same THD, and the THD grows with the square of
# the drive.
set work [file join $root build model test]
file mkdir $work
set here [pwd]
cd $work

proc model_thd {drive range} {
    set options [sievemodel::options [dict create LINEAR_RANGE $range]]
    return [dict get [sievemodel::tone_thd thd $options 430 $drive] thd]
}

test thd-scale {twice the drive on twice the range gives the same THD} -body {
    set ratio [expr {[model_thd 0.1 0.6] / [model_thd 0.05 0.3]}]
    expr {abs($ratio - 1) < 0.01}
} -result 1

test thd-square {twice the drive gives about four times the THD} -body {
    set ratio [expr {[model_thd 0.1 0.3] / [model_thd 0.05 0.3]}]
    expr {$ratio > 3.5 && $ratio < 4.2}
} -result 1

test thd-straight {a linear range far beyond the drive leaves no THD} -body {
    expr {[model_thd 0.1 1000.0] < 0.001}
} -result 1

test options-garbled {a parameter that is no number fails} -body {
    sievemodel::options {G4 fast}
} -returnCodes error -match glob -result {*is no number*}

cd $here

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "model: $passed passed, $failed failed"
exit [expr {$failed > 0}]
