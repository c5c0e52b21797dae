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

# COMMON MODE AND OUTPUT STAGE
proc common_mode_case {plus minus} {
    set plus [bandpass::read_table [file join $::cases $plus]]
    set minus [bandpass::read_table [file join $::cases $minus]]
    return [sievemodel::common_mode_slope [dict get $plus bulk_v] [dict get $plus outp_a] [dict get $minus outp_a]]
}

proc stage_case {names {supply 0.6}} {
    set sweeps {}
    foreach name $names {
        set table [bandpass::read_table [file join $::cases $name]]
        lappend sweeps [list [dict get $table out_v] [dict get $table out_a]]
    }
    return [sievemodel::output_stage $sweeps $supply]
}

proc scaled {values factor} { lmap value $values {expr {$factor * $value}} }

test common-mode-known {a common-mode slope of -0.5/V} -body {
    format %.3f [common_mode_case common_mode_plus.dat common_mode_minus.dat]
} -result -0.500

test common-mode-none {two mirror-image odd curves have no common-mode slope} -body {
    set table [bandpass::read_table [file join $cases tanh_range_200mv.dat]]
    set drive [dict get $table bulk_v]
    format %.3f [sievemodel::common_mode_slope $drive [dict get $table outp_a] [scaled [dict get $table outp_a] -1]]
} -result 0.000

test common-mode-sign {the slope takes the sign of the even part} -body {
    set table [bandpass::read_table [file join $cases tanh_range_200mv.dat]]
    set drive [dict get $table bulk_v]
    set plus {}
    set minus {}
    foreach v $drive i [dict get $table outp_a] {
        lappend plus [expr {$i * (1.0 + 0.25 * $v)}]
        lappend minus [expr {-$i * (1.0 + 0.25 * $v)}]
    }
    format %.3f [sievemodel::common_mode_slope $drive $plus $minus]
} -result 0.500

# The line over the middle third takes in a little of each tail, which reads the
# knees about 1.5% short.
proc stage_near {stage iq high low} {
    list [expr {abs([dict get $stage iq] / $iq - 1) < 0.01}] \
        [expr {abs([dict get $stage knee_high] / $high - 1) < 0.03}] \
        [expr {abs([dict get $stage knee_low] / $low - 1) < 0.03}]
}

test stage-known {30 nA a branch, knees of 25 mV at vdd and 30 mV at vss} -body {
    stage_near [stage_case {stage_zero.dat stage_plus.dat stage_minus.dat}] 30e-9 0.025 0.030
} -result {1 1 1}

test stage-one-sweep {the sweep at no drive alone gives the same stage} -body {
    stage_near [stage_case stage_zero.dat] 30e-9 0.025 0.030
} -result {1 1 1}

test stage-twice {twice the current and twice the voltage give twice the knees} -body {
    set table [bandpass::read_table [file join $cases stage_zero.dat]]
    set stage [sievemodel::output_stage [list [list [scaled [dict get $table out_v] 2] [scaled [dict get $table out_a] 2]]] 1.2]
    stage_near $stage 60e-9 0.050 0.060
} -result {1 1 1}

test stage-mirrored {a sweep mirrored about vref swaps the knees} -body {
    set table [bandpass::read_table [file join $cases stage_zero.dat]]
    set voltage [lreverse [lmap v [dict get $table out_v] {expr {0.6 - $v}}]]
    set stage [sievemodel::output_stage [list [list $voltage [lreverse [scaled [dict get $table out_a] -1]]]] 0.6]
    stage_near $stage 30e-9 0.030 0.025
} -result {1 1 1}

test stage-inverted {a current of the wrong sign has no collapse at the rails} -body {
    set table [bandpass::read_table [file join $cases stage_zero.dat]]
    sievemodel::output_stage [list [list [dict get $table out_v] [scaled [dict get $table out_a] -1]]] 0.6
} -returnCodes error -match glob -result {*does not collapse at the rails*}

test stage-unequal-tails {sweeps whose branches sum to different tails fail} -body {
    set zero [bandpass::read_table [file join $cases stage_zero.dat]]
    set plus [bandpass::read_table [file join $cases stage_plus.dat]]
    sievemodel::output_stage [list [list [dict get $zero out_v] [dict get $zero out_a]] \
        [list [dict get $plus out_v] [scaled [dict get $plus out_a] 2]]] 0.6
} -returnCodes error -match glob -result {*no constant tail*}

test stage-short-sweep {a sweep that stops short of vdd fails} -body {
    stage_case stage_zero.dat 0.65
} -returnCodes error -match glob -result {*not from 0 to 0.65 V*}

test stage-garbled {a garbled sweep fails} -body {
    stage_case stage_garbled.dat
} -returnCodes error -match glob -result {*no number*}

test stage-nan {a sample printed as nan fails} -body {
    set table [bandpass::read_table [file join $cases stage_zero.dat]]
    sievemodel::output_stage [list [list [dict get $table out_v] [lreplace [dict get $table out_a] 9 9 nan]]] 0.6
} -returnCodes error -match glob -result {*is no number*}

test stage-garbled-sample {a sample that is no number fails} -body {
    set table [bandpass::read_table [file join $cases stage_zero.dat]]
    sievemodel::output_stage [list [list [dict get $table out_v] [lreplace [dict get $table out_a] 9 9 x]]] 0.6
} -returnCodes error -match glob -result {*is no number*}

test stage-none {no sweep fails} -body {
    sievemodel::output_stage {} 0.6
} -returnCodes error -match glob -result {*no output sweep*}

test common-mode-garbled {a sample that is no number fails} -body {
    sievemodel::common_mode_slope {-0.03 -0.02 -0.01 0 0.01 0.02 0.03} {-3 -2 -1 0 1 2 3} {3 2 1 0 -1 x -3}
} -returnCodes error -match glob -result {*is no number*}

test common-mode-no-zero {sweeps without a point at zero fail} -body {
    sievemodel::common_mode_slope {-0.035 -0.025 -0.015 -0.005 0.005 0.015 0.025} {-3 -2 -1 0 1 2 3} {3 2 1 0 -1 -2 -3}
} -returnCodes error -match glob -result {*no point at zero*}

test common-mode-unequal {sweeps of unequal length fail} -body {
    sievemodel::common_mode_slope {-0.03 -0.02 -0.01 0 0.01 0.02 0.03} {-3 -2 -1 0 1 2 3} {3 2 1 0 -1 -2}
} -returnCodes error -match glob -result {*unequal columns*}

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
# With noise off, no common-mode term and output stages that never reach their rails,
# the model is homogeneous apart from tanh, so twice the drive on twice the linear
# range gives the same THD, and the THD grows with the square of the drive.
set work [file join $root build model test]
file mkdir $work
set here [pwd]
cd $work

set ideal [dict create CM_SLOPE 0 IQ_P 1 IQ_N 1 KNEE_HIGH_P 1e-9 KNEE_LOW_P 1e-9 KNEE_HIGH_N 1e-9 KNEE_LOW_N 1e-9]

proc model_thd {drive settings} {
    set options [sievemodel::options [dict merge $::ideal $settings]]
    return [dict get [sievemodel::tone_thd thd $options 430 $drive] thd]
}

test thd-scale {twice the drive on twice the range gives the same THD} -body {
    set ratio [expr {[model_thd 0.1 {LINEAR_RANGE 0.6}] / [model_thd 0.05 {LINEAR_RANGE 0.3}]}]
    expr {abs($ratio - 1) < 0.01}
} -result 1

test thd-square {twice the drive gives about four times the THD} -body {
    set ratio [expr {[model_thd 0.1 {LINEAR_RANGE 0.3}] / [model_thd 0.05 {LINEAR_RANGE 0.3}]}]
    expr {$ratio > 3.5 && $ratio < 4.2}
} -result 1

test thd-straight {a linear range far beyond the drive leaves no THD} -body {
    expr {[model_thd 0.1 {LINEAR_RANGE 1000.0}] < 0.001}
} -result 1

# The common-mode term is of second order, so its THD grows with the drive itself.
test thd-common-mode {the common-mode term's THD doubles with the drive and with the slope} -body {
    set base [model_thd 0.05 {LINEAR_RANGE 1000.0 CM_SLOPE -0.2}]
    set drive [expr {[model_thd 0.1 {LINEAR_RANGE 1000.0 CM_SLOPE -0.2}] / $base}]
    set slope [expr {[model_thd 0.05 {LINEAR_RANGE 1000.0 CM_SLOPE -0.4}] / $base}]
    list [expr {$base > 0.05}] [expr {$drive > 1.9 && $drive < 2.1}] [expr {$slope > 1.9 && $slope < 2.1}]
} -result {1 1 1}

# lp holds the mean of OTA1's outn current at zero, so the mean of bp, and with it
# of vo, is -CM_SLOPE times the mean square of bp.
test common-mode-offset {vo sits -CM_SLOPE times its mean square above vref} -body {
    set result {}
    foreach slope {-0.2 0.4} {
        set settings [dict merge $ideal [dict create LINEAR_RANGE 1000.0 CM_SLOPE $slope TONE_HZ 500 AMPLITUDE 0.1 \
            RECORD_TIME 0.024]]
        set table [sievemodel::icarus offset [sievemodel::options $settings]]
        set time [dict get $table time]
        set stop [lindex $time end]
        set start [expr {$stop - 0.02}]
        set sum 0.0
        set count 0
        foreach t $time v [dict get $table vo] {
            if {$t <= $start} continue
            set sum [expr {$sum + $v - 0.3}]
            incr count
        }
        set level [sievemodel::tone_rms $time [dict get $table vo] 500 $start $stop]
        lappend result [format %.1f [expr {$sum / $count / (-$slope * $level * $level)}]]
    }
    return $result
} -result {1.0 1.0}

# Rails, knees, branch currents and drive all scaled by two leave the same waveform
# at twice the size.
set rails [dict create LINEAR_RANGE 1000.0 IQ_P 30e-9 IQ_N 7.5e-9 KNEE_HIGH_P 0.025 KNEE_LOW_P 0.03 \
    KNEE_HIGH_N 0.025 KNEE_LOW_N 0.03]

test thd-rails-bend {the rails leave a small tone clean and bend a large one} -body {
    list [expr {[model_thd 0.05 $rails] < 0.05}] [expr {[model_thd 0.25 $rails] > 2.0}]
} -result {1 1}

test thd-rails-scale {twice the rails, knees, currents and drive give the same THD} -body {
    set small [model_thd 0.2 $rails]
    set large [model_thd 0.4 [dict create LINEAR_RANGE 1000.0 VDD 1.2 VREF 0.6 IQ_P 60e-9 IQ_N 15e-9 \
        KNEE_HIGH_P 0.05 KNEE_LOW_P 0.06 KNEE_HIGH_N 0.05 KNEE_LOW_N 0.06]]
    list [expr {$small > 0.3}] [expr {abs($large / $small - 1) < 0.01}]
} -result {1 1}

# A soft rail at vdd and a hard one at vss flatten the top of vo only.
test rails-top {a wide knee at vdd compresses the top of vo} -body {
    set settings [dict merge $ideal $rails [dict create KNEE_HIGH_P 0.06 KNEE_HIGH_N 0.06 KNEE_LOW_P 1e-9 KNEE_LOW_N 1e-9 \
        TONE_HZ 430 AMPLITUDE 0.25 RECORD_TIME [expr {12.0 / 430}]]]
    set table [sievemodel::icarus rails [sievemodel::options $settings]]
    set vo [lrange [dict get $table vo] end-2000 end]
    set top [expr {[tcl::mathfunc::max {*}$vo] - 0.3}]
    set bottom [expr {0.3 - [tcl::mathfunc::min {*}$vo]}]
    expr {$top < 0.9 * $bottom}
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
