package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] bandpass_test_[pid]]
file mkdir [temporaryDirectory]
set cases [file join $root tests cases]
source [file join $root tcl bandpass.tcl]
source [file join $root tcl loop.tcl]

proc case_points {name} {
    set table [bandpass::read_table [file join $::cases $name]]
    set points {}
    foreach f [dict get $table frequency] re [dict get $table hre] im [dict get $table him] {
        lappend points [list $f $re $im]
    }
    return $points
}

proc fit_case {name} {
    set result [bandpass::fit [case_points $name]]
    return [format "%.4f %.4f %.4f" [dict get $result f0] [dict get $result q] [dict get $result gain]]
}

# Runs post.tcl in a scratch run folder holding the named case files.
proc post {mode files args} {
    set folder [makeDirectory run_$mode]
    foreach file [glob -nocomplain -directory $folder *] { file delete $file }
    if {"run.log" ni $files} { lappend files run_clean.log run.log }
    foreach {source target} $files {
        if {$source ne ""} { file copy -force [file join $::cases $source] [file join $folder $target] }
    }
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $::root tcl post.tcl] $mode {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} { return missing }
    return $value
}

# KNOWN ANSWERS
test fit-inverting {f0, Q and the sign of the gain of an inverting band-pass} -body {
    fit_case bp_430_q2_inverting.dat
} -result {430.0000 2.0000 -1.0000}

test fit-other-values {f0 doubled, Q halved, gain halved and not inverted} -body {
    fit_case bp_860_q1_half.dat
} -result {860.0000 1.0000 0.5000}

test fit-descending {the same points in the other order give the same answer} -body {
    fit_case bp_430_q2_descending.dat
} -result {430.0000 2.0000 -1.0000}

test fit-leaky {poles of a band-pass whose zero sits at 0.08 f0} -body {
    set result [bandpass::fit [case_points bp_430_leaky.dat]]
    format "%.4f %.4f %.4f %.4f" [dict get $result f0] [dict get $result q] [dict get $result gain] [dict get $result zero]
} -result {430.0000 1.8000 -1.0000 0.0800}

test fit-unequal-ascending {unequal spacing, ascending} -body {
    fit_case bp_430_unequal_ascending.dat
} -result {430.0000 2.0000 -1.0000}

test fit-unequal-descending {unequal spacing, descending} -body {
    fit_case bp_430_unequal_descending.dat
} -result {430.0000 2.0000 -1.0000}

test fit-noisy {one percent of noise moves f0 and Q by under one percent} -body {
    set result [bandpass::fit [case_points bp_430_noisy.dat]]
    list [expr {abs([dict get $result f0] / 430.0 - 1) < 0.01}] [expr {abs([dict get $result q] / 2.0 - 1) < 0.01}]
} -result {1 1}

test response-tones {gain 2 at one tone, -0.5 at the other} -body {
    set table [bandpass::read_table [file join $cases tones_50hz.dat]]
    set points [bandpass::response [dict get $table time] [dict get $table v(src)] [dict get $table v(vo)] {150 450} 0.02 0.04]
    lmap point $points { format "%.0f %.4f %.4f" [lindex $point 0] [lindex $point 1] [expr {abs([lindex $point 2])}] }
} -result {{150 2.0000 0.0000} {450 -0.5000 0.0000}}

test transform-offset-grid {a tone on a large DC level, on a grid that misses the window edges} -body {
    set table [bandpass::read_table [file join $cases offset_grid_200hz.dat]]
    lassign [bandpass::transform [dict get $table time] [dict get $table v(vo)] 200 0.01 0.02] real imaginary
    format "%.5f mV" [expr {1000.0 * 2.0 * hypot($real, $imaginary) / 0.01}]
} -result {1.00000 mV}

test transform-offset-grid-dc {the same window holds the DC level exactly} -body {
    set table [bandpass::read_table [file join $cases offset_grid_200hz.dat]]
    lassign [bandpass::transform [dict get $table time] [dict get $table v(vo)] 0 0.01 0.02] real imaginary
    format "%.6f V" [expr {$real / 0.01}]
} -result {0.300000 V}

test thd-known {2nd and 3rd harmonics of 1 and 2 percent give 2.2361 percent} -body {
    set table [bandpass::read_table [file join $cases thd_500hz.dat]]
    format %.4f [bandpass::thd [dict get $table time] [dict get $table v(vo)] 500 0.02 0.04]
} -result 2.2361

test margin-known {two-pole follower loop: 51.9 degrees at 39.31 kHz, 63.6 kHz closed-loop} -body {
    set table [bandpass::read_table [file join $cases buffer_worst_high.dat]]
    set points {}
    foreach f [dict get $table frequency] re [dict get $table hre_low] im [dict get $table him_low] { lappend points [list $f $re $im] }
    set result [loop::margin $points]
    format "%.1f %.2f %.1f" [dict get $result pm] [expr {[dict get $result ugf] / 1e3}] [expr {[dict get $result bandwidth] / 1e3}]
} -result {51.9 39.31 63.6}

test margin-descending {the same loop given from high to low frequency} -body {
    set table [bandpass::read_table [file join $cases buffer_worst_high.dat]]
    set points {}
    foreach f [dict get $table frequency] re [dict get $table hre_low] im [dict get $table him_low] { lappend points [list $f $re $im] }
    format %.1f [dict get [loop::margin [lreverse $points]] pm]
} -result 51.9

test margin-one-pole {a one-pole loop keeps 90 degrees} -body {
    set table [bandpass::read_table [file join $cases buffer_one_pole.dat]]
    set points {}
    foreach f [dict get $table frequency] re [dict get $table hre_mid] im [dict get $table him_mid] { lappend points [list $f $re $im] }
    format %.2f [dict get [loop::margin $points] pm]
} -result 90.06

# INPUTS THAT MUST FAIL
test fit-lowpass {a low-pass response is refused} -body {
    bandpass::fit [case_points lowpass_430.dat]
} -returnCodes error -match glob -result {bandpass: *}

test fit-zero-at-f0 {a zero at f0 is no band-pass} -body {
    bandpass::fit [case_points bp_430_zero_at_f0.dat]
} -returnCodes error -result {bandpass: the response has no band-pass zero near the origin}

test fit-short {three points are too few} -body {
    bandpass::fit [case_points short_three_points.dat]
} -returnCodes error -result {bandpass: need at least 5 points, got 3}

test fit-duplicate {a frequency given twice is refused} -body {
    bandpass::fit [case_points duplicate_frequency.dat]
} -returnCodes error -result {bandpass: frequency 3.000000000000e+02 given twice}

test read-garbled {a garbled number is refused with its line} -body {
    bandpass::read_table [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*line 3: 'x.5e-01' is no number}

test read-missing {a missing file is refused} -body {
    bandpass::read_table [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {bandpass: no data file *}

test thd-short-window {a window with too few samples is refused} -body {
    set table [bandpass::read_table [file join $cases thd_500hz.dat]]
    bandpass::thd [dict get $table time] [dict get $table v(vo)] 500 0.02 0.02003
} -returnCodes error -match glob -result {bandpass: only * samples in the window}

# THE POST COMMAND
test post-ac {figures of the ac bench} -body {
    lassign [post ac {job_430.dat ac.dat} 50 3 5 7 9 12 16 24] status output
    list $status [figure $output f0_hz] [figure $output q] [expr {abs([figure $output gain_db]) < 1e-6}]
} -result {0 430 2 1}

set tones {100 2 3 4 5 6 8 12 normal 50 3 5 7 9 12 16 24}

test post-testmode-high {test f0 above normal f0, a steady record} -body {
    lassign [post testmode {job_430.dat ac.dat testmode_steady_440.dat test.dat} {*}$tones] status output
    list $status [figure $output f0_test_hz] [figure $output f0_error_pct] [expr {[figure $output halves_pct] < 1e-6}]
} -result {0 440 2.32558 1}

test post-testmode-low {normal f0 above test f0: the error is taken against normal f0} -body {
    lassign [post testmode {multitone_440.dat ac.dat testmode_steady_430.dat test.dat} {*}$tones] status output
    list $status [figure $output f0_normal_hz] [figure $output f0_test_hz] [figure $output f0_error_pct]
} -result {0 440 430 2.27273}

test post-testmode-drift-up {f0 430 Hz in the first half of the record and 440 Hz in the second} -body {
    lassign [post testmode {job_430.dat ac.dat testmode_drift_up.dat test.dat} {*}$tones] status output
    list $status [figure $output f0_first_half_hz] [figure $output f0_second_half_hz] [figure $output halves_pct]
} -result {0 430 440 2.29885}

test post-testmode-drift-down {the same drift the other way gives the same halves figure} -body {
    lassign [post testmode {job_430.dat ac.dat testmode_drift_down.dat test.dat} {*}$tones] status output
    list $status [figure $output f0_first_half_hz] [figure $output f0_second_half_hz] [figure $output halves_pct]
} -result {0 440 430 2.29885}

test post-testmode-no-normal {a run without the normal-mode response fails} -body {
    lassign [post testmode {testmode_steady_440.dat test.dat} {*}$tones] status output
    list $status [string match {*no data file*ac.dat*} $output]
} -result {1 1}

test post-testmode-normal-lowpass {a normal-mode response that is no band-pass fails} -body {
    lassign [post testmode {multitone_lowpass.dat ac.dat testmode_steady_440.dat test.dat} {*}$tones] status output
    list $status [string match {bandpass:*} $output]
} -result {1 1}

test post-testmode-no-tbus {a record without tbus fails} -body {
    post testmode {job_430.dat ac.dat testmode_no_tbus.dat test.dat} {*}$tones
} -result {1 {post: test.dat has no column v(tbus)}}

test post-testmode-garbled {a garbled number in the record fails} -body {
    lassign [post testmode {job_430.dat ac.dat testmode_garbled.dat test.dat} {*}$tones] status output
    list $status [string match {*'3.O0e-01' is no number*} $output]
} -result {1 1}

test post-testmode-short {a record shorter than two base periods fails} -body {
    post testmode {job_430.dat ac.dat testmode_steady_440.dat test.dat} 50 2 3 4 5 6 normal 50 3 5 7 9 12 16 24
} -result {1 {post: test.dat is shorter than two periods of 50 Hz}}

test post-testmode-no-tones {the tones must be given} -body {
    post testmode {job_430.dat ac.dat testmode_steady_440.dat test.dat} 100 2 3 normal 50 3 5 7 9 12 16 24
} -result {1 {post: testmode needs a base frequency and at least 4 harmonics}}

test post-testmode-no-normal-tones {the normal-mode tones must be given} -body {
    post testmode {job_430.dat ac.dat testmode_steady_440.dat test.dat} 100 2 3 4 5 6 8 12
} -result {1 {post: testmode needs the normal-mode tones after the word normal}}

test post-job {f0 and Q fitted from a multitone record} -body {
    lassign [post job {job_430.dat job.dat} 50 3 5 7 9 12 16 24] status output
    list $status [figure $output f0_hz] [figure $output q]
} -result {0 430 2}

test post-job-missing-tone {a tone that the record does not hold fails} -body {
    lassign [post job {tones_50hz.dat job.dat} 50 3 9 5 7] status output
    list $status $output
} -result {1 {bandpass: no input at 250 Hz}}

test post-thd {THD and swing of the thd bench} -body {
    lassign [post thd {thd_500hz.dat thd.dat thd_500hz.window thd.window}] status output
    list $status [figure $output thd_pct] [figure $output vo_pp_mv]
} -result {0 2.23607 196.38}

test post-codes-worst {the worst bank error and its code} -body {
    lassign [post codes {codes_worst_at_3.dat codes.dat}] status output
    list $status [figure $output iset_error_pct] [figure $output worst_code]
} -result {0 5 3}

test post-codes-worst-reversed {the same rows in the other order} -body {
    lassign [post codes {codes_worst_at_3_reversed.dat codes.dat}] status output
    list $status [figure $output iset_error_pct] [figure $output worst_code]
} -result {0 5 3}

test post-codes-low-side {a current 5 percent low is as bad as one 5 percent high} -body {
    lassign [post codes {codes_worst_at_6.dat codes.dat}] status output
    list $status [figure $output iset_error_pct] [figure $output worst_code]
} -result {0 5 6}

test post-codes-low-side-reversed {the same rows in the other order} -body {
    lassign [post codes {codes_worst_at_6_reversed.dat codes.dat}] status output
    list $status [figure $output iset_error_pct] [figure $output worst_code]
} -result {0 5 6}

test post-codes-swapped-legs {swapped legs of bits 0 and 1 show as 50 percent at code 1} -body {
    lassign [post codes {codes_legs_swapped.dat codes.dat}] status output
    list $status [figure $output iset_error_pct] [figure $output worst_code]
} -result {0 50 1}

test post-codes-missing {a table without every code fails} -body {
    lassign [post codes {codes_missing_one.dat codes.dat}] status output
    list $status $output
} -result {1 {post: codes.dat holds 7 of the 8 codes}}

test post-buffer-worst-high {the worst margin of three copies, worst at the high end} -body {
    lassign [post buffer {buffer_worst_high.dat buffer.dat}] status output
    list $status [format %.1f [figure $output pm_deg]] [format %.1f [figure $output pm_mid_deg]] [format %.1f [figure $output pm_high_deg]]
} -result {0 38.8 65.6 38.8}

test post-buffer-worst-low {the same with the worst copy at the low end} -body {
    lassign [post buffer {buffer_worst_low.dat buffer.dat}] status output
    list $status [format %.1f [figure $output pm_deg]] [format %.1f [figure $output pm_low_deg]]
} -result {0 38.8 38.8}

test post-buffer-wrong-columns {a file without the buffer's columns fails} -body {
    lassign [post buffer {bp_430_q2_inverting.dat buffer.dat}] status output
    list $status $output
} -result {1 {post: buffer.dat holds no response}}

test margin-low-gain {a loop gain under 1 at the lowest frequency fails} -body {
    loop::margin {{10 0.3333 0} {100 0.3333 0} {1000 0.3333 0} {10000 0.3333 0}}
} -returnCodes error -result {loop: the loop gain is below 1 at the lowest frequency}

test post-missing-file {a run folder without the bench's data fails} -body {
    lassign [post ac {} 50 3 5 7 9 12 16 24] status output
    list $status $output
} -result {1 {bandpass: no data file */ac.dat}} -match glob

test post-missing-column {data without the needed column fails} -body {
    lassign [post ac {testmode_no_tbus.dat ac.dat} 50 3 5 7 9 12 16 24] status output
    list $status $output
} -result {1 {post: ac.dat has no column v(src)}}

test post-lowpass {a response that is no band-pass fails} -body {
    lassign [post ac {multitone_lowpass.dat ac.dat} 50 3 5 7 9 12 16 24] status output
    list $status [string match {bandpass:*} $output]
} -result {1 1}

set levels {startup_settled.ic settled.ic startup_powerup.ic powerup.ic}

test post-startup {vo 5 mV high, bp 2 mV low and lp 0.5 mV high against the settled state} -body {
    lassign [post startup $levels] status output
    list $status [figure $output vo_error_mv] [figure $output bp_error_mv] [figure $output lp_error_mv] [figure $output vo_settled_v]
} -result {0 5 2 0.5 0.2652}

test post-startup-swapped {the same states the other way round give the same errors} -body {
    lassign [post startup {startup_powerup.ic settled.ic startup_settled.ic powerup.ic}] status output
    list $status [figure $output vo_error_mv] [figure $output bp_error_mv] [figure $output lp_error_mv] [figure $output vo_settled_v]
} -result {0 5 2 0.5 0.2702}

test post-startup-no-settled {a run folder without the settled state fails} -body {
    lassign [post startup {startup_powerup.ic powerup.ic}] status output
    list $status [string match "post: no file */settled.ic" $output]
} -result {1 1}

test post-startup-no-powerup {a run folder without the power-up levels fails} -body {
    lassign [post startup {startup_settled.ic settled.ic}] status output
    list $status [string match "post: no file */powerup.ic" $output]
} -result {1 1}

test post-startup-no-node {a state without lp fails} -body {
    post startup {startup_settled.ic settled.ic startup_powerup_no_lp.ic powerup.ic}
} -result {1 {post: powerup.ic holds no level of xdut.lp}}

test post-startup-garbled {a garbled level fails} -body {
    post startup {startup_settled.ic settled.ic startup_powerup_garbled.ic powerup.ic}
} -result {1 {post: powerup.ic line 6: '0.27O2' is no number}}

test post-startup-no-equals {a line that is no .ic line fails} -body {
    post startup {startup_settled.ic settled.ic startup_powerup_no_equals.ic powerup.ic}
} -result {1 {post: powerup.ic line 9 is no .ic line: '.ic v(xdut.bp) 0.271'}}

test post-startup-fallback {a power-up run whose operating point fell back fails} -body {
    post startup [concat $levels run_transient_op.log run.log]
} -result {1 {post: the operating point fell back to a transient one (see run.log)}}

test post-log-clean {a clean simulator log passes the log check} -body {
    post log {}
} -result {0 {}}

test post-transient-op {a run whose operating point fell back to a transient one fails} -body {
    post ac {job_430.dat ac.dat run_transient_op.log run.log} 50 3 5 7 9 12 16 24
} -result {1 {post: the operating point fell back to a transient one (see run.log)}}

test post-no-log {a run folder without the simulator log fails} -body {
    lassign [post log {{} run.log}] status output
    list $status [string match "post: no simulator log *" $output]
} -result {1 1}

test post-unknown-mode {an unknown mode fails} -body {
    lassign [post noise {}] status output
    set status
} -result 1

# DC STATE
test dcstate-lp-worst {bp, lp and vo against vref: lp 12 mV below is the worst, and each bulk against its slot} -body {
    lassign [post dcstate {dcstate_lp_worst.log run.log}] status output
    list $status [figure $output dc_offset_mv] [figure $output bulkp2_mv] [figure $output bulkn3_mv]
} -result {0 12 2 -6}

test dcstate-bp-worst {the same offsets with bp and lp swapped give the same worst} -body {
    lassign [post dcstate {dcstate_bp_worst.log run.log}] status output
    list $status [figure $output dc_offset_mv]
} -result {0 12}

test dcstate-missing {a log without one of the levels fails} -body {
    post dcstate {dcstate_missing_lp.log run.log}
} -result {1 {post: the log has no dc_lp_v}}

test dcstate-garbled {a level that is no number fails} -body {
    post dcstate {dcstate_garbled.log run.log}
} -result {1 {post: dc_bp_v is no number: '0.30x5'}}

# CODE RESPONSES
proc peak_case {name} {
    set result [bandpass::peak [case_points $name]]
    return [format "%#.4g %#.4g %.4f" [dict get $result f0] [dict get $result q] [dict get $result gain]]
}

# The post files of a code_ac run: one response for each code, code 0 first ({} for
# none), and its log.
proc code_files {responses {log code_ac_run.log}} {
    set files [list $log run.log]
    set code 0
    foreach response $responses {
        lappend files $response code_ac_[format %03b $code].dat
        incr code
    }
    return $files
}

test peak-inverting {f0, Q and peak gain of an inverting band-pass on the bench's sweep} -body {
    peak_case code_ac_430_q2_inverting.dat
} -result {430.0 2.000 1.0000}

test peak-other-values {f0 at a fifth, a lower Q and a gain of 0.6} -body {
    peak_case code_ac_86_q1p3.dat
} -result {86.00 1.300 0.6000}

test peak-crossings {the -3 dB crossings of f0 430 Hz and Q 2} -body {
    set result [bandpass::peak [case_points code_ac_430_q2_inverting.dat]]
    format "%#.4g %#.4g" [dict get $result low] [dict get $result high]
} -result {335.7 550.7}

test peak-at-start {a low-pass peaks at the first sample} -body {
    bandpass::peak [case_points lowpass_430.dat]
} -returnCodes error -result {bandpass: the peak of |H| lies at the edge of the sweep (1.000000000000e+01 Hz)}

test peak-no-low-crossing {a sweep that starts above the low crossing} -body {
    bandpass::peak [case_points code_ac_no_low.dat]
} -returnCodes error -result {bandpass: no -3 dB crossing below the peak}

test peak-no-high-crossing {a sweep that stops below the high crossing} -body {
    bandpass::peak [case_points code_ac_no_high.dat]
} -returnCodes error -result {bandpass: no -3 dB crossing above the peak}

test peak-short {three points are too few} -body {
    bandpass::peak [case_points short_three_points.dat]
} -returnCodes error -result {bandpass: need at least 5 points, got 3}

test peak-duplicate {a frequency given twice is refused} -body {
    bandpass::peak [case_points duplicate_frequency.dat]
} -returnCodes error -result {bandpass: frequency 3.000000000000e+02 does not rise above 3.000000000000e+02}

test peak-descending {a falling sweep is refused} -body {
    bandpass::peak [case_points bp_430_q2_descending.dat]
} -returnCodes error -match glob -result {bandpass: frequency * does not rise above *}

set worst_low {code_ac_q2p0.dat code_ac_q2p1.dat code_ac_q1p9.dat code_ac_q1p6.dat code_ac_q2p35.dat code_ac_q2p0.dat code_ac_q1p9.dat code_ac_q2p1.dat}
set worst_high {code_ac_q2p0.dat code_ac_q2p1.dat code_ac_q1p7.dat code_ac_q1p9.dat code_ac_q2p0.dat code_ac_q2p1.dat code_ac_q2p35.dat code_ac_q1p9.dat}

proc worst {output} {
    list [format %#.3g [figure $output q_worst]] [figure $output q_worst_code]
}

test post-code-ac {figures of both known responses, the worst Q and the worst DC offset} -body {
    lassign [post code_ac [code_files [lrepeat 4 code_ac_430_q2_inverting.dat code_ac_86_q1p3.dat]] 2.0] status output
    set figures {}
    foreach name {f0_code0_hz q_code0 f0_code7_hz q_code7 gain_code7_db} {
        lappend figures [format %#.4g [figure $output $name]]
    }
    list $status {*}$figures [expr {abs([figure $output gain_code0_db]) < 1e-3}] {*}[worst $output] [figure $output dc_offset_mv]
} -result {0 430.0 2.000 86.00 1.300 -4.437 1 1.30 1 9}

test post-code-ac-worst-low {Q 1.6 at code 3 is farther from 2 than Q 2.35} -body {
    lassign [post code_ac [code_files $worst_low] 2.0] status output
    list $status {*}[worst $output]
} -result {0 1.60 3}

test post-code-ac-worst-low-reversed {the same responses with the codes reversed} -body {
    lassign [post code_ac [code_files [lreverse $worst_low]] 2.0] status output
    list $status {*}[worst $output]
} -result {0 1.60 4}

test post-code-ac-worst-high {Q 2.35 at code 6 is farther from 2 than Q 1.7} -body {
    lassign [post code_ac [code_files $worst_high] 2.0] status output
    list $status {*}[worst $output]
} -result {0 2.35 6}

test post-code-ac-worst-high-reversed {the same responses with the codes reversed} -body {
    lassign [post code_ac [code_files [lreverse $worst_high]] 2.0] status output
    list $status {*}[worst $output]
} -result {0 2.35 1}

test post-code-ac-centre {the same responses about a centre of 2.05 make Q 1.7 the worst} -body {
    lassign [post code_ac [code_files $worst_high] 2.05] status output
    list $status {*}[worst $output]
} -result {0 1.70 2}

test post-code-ac-missing-file {a run without the response of code 5 fails} -body {
    post code_ac [code_files [lreplace $worst_low 5 5 {}]] 2.0
} -result {1 {bandpass: no data file */code_ac_101.dat}} -match glob

test post-code-ac-garbled {a garbled number in one response fails} -body {
    post code_ac [code_files [lreplace $worst_low 2 2 garbled.dat]] 2.0
} -result {1 {*code_ac_010.dat line 3: 'x.5e-01' is no number}} -match glob

test post-code-ac-no-column {a response without the frequency column fails} -body {
    post code_ac [code_files [lreplace $worst_low 0 0 testmode_no_tbus.dat]] 2.0
} -result {1 {post: code_ac_000.dat has no column frequency}}

test post-code-ac-peak-at-edge {a response that still rises at the end of the sweep fails} -body {
    post code_ac [code_files [lreplace $worst_low 7 7 code_ac_peak_at_end.dat]] 2.0
} -result {1 {bandpass: the peak of |H| lies at the edge of the sweep (*)}} -match glob

test post-code-ac-no-crossing {a response without its low crossing fails} -body {
    post code_ac [code_files [lreplace $worst_low 4 4 code_ac_no_low.dat]] 2.0
} -result {1 {bandpass: no -3 dB crossing below the peak}}

test post-code-ac-log-missing {a log without the levels of code 6 fails} -body {
    post code_ac [code_files $worst_low code_ac_run_missing.log] 2.0
} -result {1 {post: run.log holds no levels of code 110}}

test post-code-ac-log-twice {a log that gives code 3 twice fails} -body {
    post code_ac [code_files $worst_low code_ac_run_twice.log] 2.0
} -result {1 {post: run.log gives code 011 twice}}

test post-code-ac-log-no-lp {a code whose levels lack lp fails and is named} -body {
    post code_ac [code_files $worst_low code_ac_run_no_lp.log] 2.0
} -result {1 {post: code 011: the log has no dc_lp_v}}

test post-code-ac-fallback {a run whose operating point fell back fails} -body {
    post code_ac [code_files $worst_low run_transient_op.log] 2.0
} -result {1 {post: the operating point fell back to a transient one (see run.log)}}

test post-code-ac-no-centre {the centre of the Q range must be given} -body {
    post code_ac [code_files $worst_low]
} -result {1 {post: code_ac needs the centre of the Q range as one number}}

test post-code-ac-garbled-centre {a centre that is no number fails} -body {
    post code_ac [code_files $worst_low] 2.O
} -result {1 {post: code_ac needs the centre of the Q range as one number}}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
