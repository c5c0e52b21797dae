#!/usr/bin/env tclsh
# Writes the synthetic responses of the band-pass fit tests into this folder.
# Run it here after a change and commit its output beside it.

set folder [file dirname [file normalize [info script]]]

proc bandpass_point {frequency f0 q gain} {
    set w [expr {double($frequency) / $f0}]
    set denre [expr {1.0 - $w * $w}]
    set denim [expr {$w / $q}]
    set magnitude [expr {$denre * $denre + $denim * $denim}]
    set numim [expr {$gain * $w / $q}]
    return [list $frequency [expr {$numim * $denim / $magnitude}] [expr {$numim * $denre / $magnitude}]]
}

# band-pass with its zero moved off the origin to zero x f0, as loss at lp does
proc leaky_point {frequency f0 q gain zero} {
    set w [expr {double($frequency) / $f0}]
    set denre [expr {1.0 - $w * $w}]
    set denim [expr {$w / $q}]
    set magnitude [expr {$denre * $denre + $denim * $denim}]
    set numre [expr {$gain * $zero / $q}]
    set numim [expr {$gain * $w / $q}]
    return [list $frequency [expr {($numre * $denre + $numim * $denim) / $magnitude}] \
        [expr {($numim * $denre - $numre * $denim) / $magnitude}]]
}

proc write_table {name header rows} {
    set file [open [file join $::folder $name] w]
    puts $file $header
    foreach row $rows {
        set line {}
        foreach value $row { append line [format " %.12e" $value] }
        puts $file $line
    }
    close $file
}

proc log_grid {low high count} {
    set grid {}
    for {set i 0} {$i < $count} {incr i} {
        lappend grid [expr {$low * pow(double($high) / $low, double($i) / ($count - 1))}]
    }
    return $grid
}

set header " frequency hre him"

# ideal responses
set rows {}
foreach frequency [log_grid 50 5000 41] { lappend rows [bandpass_point $frequency 430 2 -1] }
write_table bp_430_q2_inverting.dat $header $rows
write_table bp_430_q2_descending.dat $header [lreverse $rows]

set rows {}
foreach frequency [log_grid 100 10000 31] { lappend rows [bandpass_point $frequency 860 1 0.5] }
write_table bp_860_q1_half.dat $header $rows

# lossy band-pass, and a zero at f0 that must fail
set rows {}
foreach frequency [log_grid 50 5000 41] { lappend rows [leaky_point $frequency 430 1.8 -1 0.08] }
write_table bp_430_leaky.dat $header $rows
set rows {}
foreach frequency [log_grid 50 5000 41] { lappend rows [leaky_point $frequency 430 2 -1 1.0] }
write_table bp_430_zero_at_f0.dat $header $rows

# unequal spacing, dense below f0 and sparse above
set rows {}
foreach frequency {60 80 100 120 140 160 180 200 250 300 700 2000} { lappend rows [bandpass_point $frequency 430 2 -1] }
write_table bp_430_unequal_ascending.dat $header $rows
write_table bp_430_unequal_descending.dat $header [lreverse $rows]

# one percent of seeded noise on each part
set seed 12345
proc noise {} {
    set ::seed [expr {(1103515245 * $::seed + 12345) % 2147483648}]
    return [expr {0.02 * ($::seed / 2147483648.0 - 0.5)}]
}
set rows {}
foreach frequency [log_grid 50 5000 41] {
    lassign [bandpass_point $frequency 430 2 -1] f real imaginary
    lappend rows [list $f [expr {$real + [noise]}] [expr {$imaginary + [noise]}]]
}
write_table bp_430_noisy.dat $header $rows

# inputs that must fail
set rows {}
foreach frequency [log_grid 10 10000 31] {
    set w [expr {$frequency / 430.0}]
    set magnitude [expr {1.0 + $w * $w}]
    lappend rows [list $frequency [expr {1.0 / $magnitude}] [expr {-$w / $magnitude}]]
}
write_table lowpass_430.dat $header $rows
write_table short_three_points.dat $header [lrange [lsort -index 0 -real [lrange $rows 10 12]] 0 2]

set file [open [file join $folder garbled.dat] w]
puts $file $header
puts $file " 1.0e+02 -1.2e-01 3.0e-01"
puts $file " 2.0e+02 -2.4e-01 x.5e-01"
puts $file " 3.0e+02 -4.0e-01 6.0e-01"
puts $file " 4.0e+02 -9.0e-01 2.0e-01"
puts $file " 5.0e+02 -8.0e-01 -3.0e-01"
close $file

set file [open [file join $folder duplicate_frequency.dat] w]
puts $file $header
foreach frequency {100 200 300 300 500} {
    puts $file [format " %.12e %.12e %.12e" {*}[bandpass_point $frequency 430 2 -1]]
}
close $file

# waveforms: two tones through a known response, and a tone with known harmonics
set dt 1.0e-5
set rows {}
for {set i 0} {$i <= 4000} {incr i} {
    set t [expr {$i * $dt}]
    set omega [expr {2.0 * acos(-1) * 50.0 * $t}]
    set input [expr {0.01 * sin(3 * $omega) + 0.01 * sin(9 * $omega + 1.0)}]
    # gain 2 at 150 Hz and 0.5 with inversion at 450 Hz
    set output [expr {0.02 * sin(3 * $omega) - 0.005 * sin(9 * $omega + 1.0)}]
    lappend rows [list $t $input $output]
}
write_table tones_50hz.dat " time v(src) v(vo)" $rows

# multitone records at harmonics of 50 Hz through a known response; point is a
# command that gives {frequency real imaginary} for one frequency
proc multitone_record {name point} {
    set rows {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * $::dt}]
        set input 0.0
        set output 0.0
        foreach harmonic {3 5 7 9 12 16 24} {
            set frequency [expr {50.0 * $harmonic}]
            set phase [expr {2.0 * acos(-1) * $frequency * $t + 0.7 * $harmonic * $harmonic}]
            lassign [{*}$point $frequency] f real imaginary
            set input [expr {$input + 0.01 * sin($phase)}]
            set output [expr {$output + 0.01 * (hypot($real, $imaginary) * sin($phase + atan2($imaginary, $real)))}]
        }
        lappend rows [list $t $input $output]
    }
    write_table $name " time v(src) v(vo)" $rows
}

proc lowpass_point {frequency f0} {
    set w [expr {double($frequency) / $f0}]
    set magnitude [expr {1.0 + $w * $w}]
    return [list $frequency [expr {1.0 / $magnitude}] [expr {-$w / $magnitude}]]
}

multitone_record job_430.dat {apply {{frequency} {bandpass_point $frequency 430 2 -1}}}
multitone_record multitone_440.dat {apply {{frequency} {bandpass_point $frequency 440 2 1}}}
multitone_record multitone_lowpass.dat {apply {{frequency} {lowpass_point $frequency 430}}}

set rows {}
for {set i 0} {$i <= 4000} {incr i} {
    set t [expr {$i * $dt}]
    set omega [expr {2.0 * acos(-1) * 500.0 * $t}]
    lappend rows [list $t [expr {0.3 + 0.1 * sin($omega) + 0.002 * sin(3 * $omega + 0.4) - 0.001 * cos(2 * $omega)}]]
}
write_table thd_500hz.dat " time v(vo)" $rows
set file [open [file join $folder thd_500hz.window] w]
puts $file "500 0.02 0.04"
close $file

# bank currents through all eight codes
proc write_codes {name scale} {
    set rows {}
    for {set code 0} {$code < 8} {incr code} {
        set ideal [expr {4e-9 * ($code + 1)}]
        set currents [list $ideal $ideal $ideal $ideal]
        if {[dict exists $scale $code]} { lset currents 2 [expr {$ideal * [dict get $scale $code]}] }
        lappend rows [concat [list [expr {1.2 * ($code >> 2 & 1)}] [expr {1.2 * ($code >> 1 & 1)}] [expr {1.2 * ($code & 1)}]] $currents]
    }
    return $rows
}
set header " code2 code1 code0 iset1 iset2 iset3 iset4"
set rows [write_codes {} {3 1.05 6 0.98}]
write_table codes_worst_at_3.dat $header $rows
write_table codes_worst_at_3_reversed.dat $header [lreverse $rows]
set rows [write_codes {} {0 1.01 6 0.95}]
write_table codes_worst_at_6.dat $header $rows
write_table codes_worst_at_6_reversed.dat $header [lreverse $rows]

# legs of code bits 0 and 1 swapped: code 1 gives 3 units and code 2 gives 2
set rows {}
for {set code 0} {$code < 8} {incr code} {
    set units [expr {1 + 2 * ($code & 1) + ($code >> 1 & 1) + 4 * ($code >> 2 & 1)}]
    set current [expr {4e-9 * $units}]
    lappend rows [list [expr {1.2 * ($code >> 2 & 1)}] [expr {1.2 * ($code >> 1 & 1)}] [expr {1.2 * ($code & 1)}] $current $current $current $current]
}
write_table codes_legs_swapped.dat $header $rows
write_table codes_missing_one.dat $header [lrange $rows 0 6]

# a 1 mV tone at 200 Hz on 0.3 V, on a grid that misses the window edges by 1.66 us
set rows {}
for {set i 0} {$i <= 3000} {incr i} {
    set t [expr {1.66e-6 + $i * 1e-5}]
    lappend rows [list $t [expr {0.3 + 0.001 * sin(2.0 * acos(-1) * 200.0 * $t + 0.5)}]]
}
write_table offset_grid_200hz.dat " time v(vo)" $rows

# test-mode records: 100 Hz base, tones at its harmonics, each half with its own f0.
# The half-way sample is written twice, 1 ps apart, so each half holds one response.
proc testmode_record {name first second} {
    set harmonics {2 3 4 5 6 8 12}
    set rows {}
    for {set i 0} {$i <= 2000} {incr i} {
        set times [expr {$i == 1000 ? [list [expr {$i * 1e-5}] [expr {$i * 1e-5 + 1e-12}]] : [expr {$i * 1e-5}]}]
        foreach t $times f0 [expr {$i == 1000 ? [list $first $second] : ($i < 1000 ? $first : $second)}] {
            set input 0.0
            set output 0.0
            foreach harmonic $harmonics {
                set frequency [expr {100.0 * $harmonic}]
                set phase [expr {2.0 * acos(-1) * $frequency * $t + 0.9 * $harmonic}]
                lassign [bandpass_point $frequency $f0 2 1.8e7] f real imaginary
                set input [expr {$input + 0.02 * sin($phase)}]
                set output [expr {$output + 0.02 * hypot($real, $imaginary) * sin($phase + atan2($imaginary, $real))}]
            }
            lappend rows [list $t $input [expr {0.3 + 1e-9 * $output}]]
        }
    }
    write_table $name " time v(tones) v(tbus)" $rows
}
testmode_record testmode_steady_440.dat 440 440
testmode_record testmode_steady_430.dat 430 430
testmode_record testmode_drift_up.dat 430 440
testmode_record testmode_drift_down.dat 440 430
set file [open [file join $folder testmode_no_tbus.dat] w]
puts $file " time v(tones) v(vo)"
for {set i 0} {$i <= 20} {incr i} { puts $file [format " %.12e 0.0 0.3" [expr {$i * 1e-3}]] }
close $file
set file [open [file join $folder testmode_garbled.dat] w]
puts $file " time v(tones) v(tbus)"
puts $file " 0.0e+00 0.0e+00 3.0e-01"
puts $file " 1.0e-05 1.2e-03 3.0e-01"
puts $file " 2.0e-05 2.4e-03 3.O0e-01"
close $file

# follower loops T = 1000 / ((1 + jf/50) (1 + jf/p2)), closed-loop H = T/(1 + T)
proc follower_point {frequency second} {
    set are [expr {1.0}]
    set aim [expr {$frequency / 50.0}]
    set bre [expr {1.0}]
    set bim [expr {$frequency / $second}]
    set dre [expr {$are * $bre - $aim * $bim}]
    set dim [expr {$are * $bim + $aim * $bre}]
    # H = 1000 / (D + 1000)
    set re [expr {$dre + 1000.0}]
    set magnitude [expr {$re * $re + $dim * $dim}]
    return [list [expr {1000.0 * $re / $magnitude}] [expr {-1000.0 * $dim / $magnitude}]]
}
set rows {}
set rows_swapped {}
foreach frequency [log_grid 10 1e7 601] {
    set row [list $frequency]
    foreach second {100e3 50e3 25e3} { lappend row {*}[follower_point $frequency $second] }
    lappend rows $row
    set row [list $frequency]
    foreach second {100e3 25e3 50e3} { lappend row {*}[follower_point $frequency $second] }
    lappend rows_swapped $row
}
write_table buffer_worst_high.dat " frequency hre_mid him_mid hre_low him_low hre_high him_high" $rows
write_table buffer_worst_low.dat " frequency hre_mid him_mid hre_low him_low hre_high him_high" $rows_swapped

set rows {}
foreach frequency [log_grid 10 1e7 601] { lappend rows [list $frequency {*}[follower_point $frequency 1e12]] }
set file [open [file join $folder buffer_one_pole.dat] w]
puts $file " frequency hre_mid him_mid"
foreach row $rows { puts $file [format " %.12e %.12e %.12e" {*}$row] }
close $file

# simulator logs: one clean, one whose operating point fell back to a transient one
set file [open [file join $folder run_clean.log] w]
puts $file "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nNo. of Data Rows : 161"
close $file
set file [open [file join $folder run_transient_op.log] w]
puts $file "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\nNo. of Data Rows : 161"
close $file

# DC-state logs: vref, bp, lp and vo, then each bulk 1 mV x OTA above (p) or 2 mV x OTA
# below (n) its slot at 0.3 V; one with bp and lp swapped, one without lp, one garbled
proc dcstate_log {name nodes} {
    set lines {"Note: Starting dynamic gmin stepping" "Note: Dynamic gmin stepping completed"}
    foreach {node level} $nodes { lappend lines "dc_${node}_v = $level" }
    foreach side {p n} {
        foreach ota {1 2 3 4} {
            set step [expr {$side eq "p" ? 0.001 * $ota : -0.002 * $ota}]
            lappend lines [format "dc_bulk%s%d_v = %.4f" $side $ota [expr {0.3 + $step}]]
            lappend lines "dc_slot$side${ota}_v = 0.3"
        }
    }
    set file [open [file join $::folder $name] w]
    puts $file [join $lines \n]
    close $file
}
dcstate_log dcstate_lp_worst.log {vref 0.3 bp 0.305 lp 0.288 vo 0.303}
dcstate_log dcstate_bp_worst.log {vref 0.3 bp 0.288 lp 0.305 vo 0.303}
dcstate_log dcstate_missing_lp.log {vref 0.3 bp 0.305 vo 0.303}
dcstate_log dcstate_garbled.log {vref 0.3 bp 0.30x5 lp 0.288 vo 0.303}

# CODE RESPONSES
# Sweeps at a whole number of points a decade from low, as ngspice's ac dec gives them.
proc decade_grid {low per_decade count} {
    set grid {}
    for {set i 0} {$i < $count} {incr i} { lappend grid [expr {$low * 10.0 ** (double($i) / $per_decade)}] }
    return $grid
}

proc code_response {name grid f0 q gain} {
    set rows {}
    foreach frequency $grid { lappend rows [bandpass_point $frequency $f0 $q $gain] }
    write_table $name " frequency hre him" $rows
}

# the bench's own sweep, 100 a decade from 5 Hz to 20 kHz
set sweep [decade_grid 5 100 361]
code_response code_ac_430_q2_inverting.dat $sweep 430 2 -1
code_response code_ac_86_q1p3.dat $sweep 86 1.3 0.6

# responses for the worst pick, 40 a decade from 200 Hz to 1 kHz
foreach {label q} {1p6 1.6 1p7 1.7 1p9 1.9 2p0 2.0 2p1 2.1 2p35 2.35} {
    code_response code_ac_q$label.dat [decade_grid 200 40 29] 430 $q -1
}

# the 430 Hz Q 2 response stopped before its peak, started above its low crossing
# (336 Hz) and stopped below its high crossing (551 Hz)
code_response code_ac_peak_at_end.dat [decade_grid 100 20 13] 430 2 -1
code_response code_ac_no_low.dat [decade_grid 350 20 15] 430 2 -1
code_response code_ac_no_high.dat [decade_grid 100 20 15] 430 2 -1

# code_ac logs: each code's DC levels after its code line, one node of bp, lp and vo
# off vref by the code's worst offset in mV (9 mV at code 5) and the others by 0.5 mV;
# missing names a code and the node whose level it leaves out
proc code_ac_log {name codes {missing {}}} {
    set worst {3 4 2 5 1 9 6 4}
    set lines {"Note: No compatibility mode selected!"}
    foreach code $codes {
        lappend lines "Note: Starting dynamic gmin stepping" "Note: Dynamic gmin stepping completed" \
            "No. of Data Rows : 1" "code = [format %03b $code]" "dc_vref_v = 0.325"
        set sign [expr {$code % 2 ? 1 : -1}]
        foreach node {bp lp vo} index {0 1 2} {
            set offset [expr {$index == $code % 3 ? $sign * [lindex $worst $code] : 0.5}]
            if {[list $code $node] ne $missing} { lappend lines [format "dc_%s_v = %.6g" $node [expr {0.325 + 0.001 * $offset}]] }
        }
        foreach side {p n} {
            foreach ota {1 2 3 4} { lappend lines "dc_bulk$side${ota}_v = 0.312" "dc_slot$side${ota}_v = 0.325" }
        }
        lappend lines "No. of Data Rows : 361"
    }
    set file [open [file join $::folder $name] w]
    puts $file [join $lines \n]
    close $file
}
code_ac_log code_ac_run.log {0 1 2 3 4 5 6 7}
code_ac_log code_ac_run_missing.log {0 1 2 3 4 5 7}
code_ac_log code_ac_run_twice.log {0 1 2 3 4 5 3 7}
code_ac_log code_ac_run_no_lp.log {0 1 2 3 4 5 6 7} {3 lp}
