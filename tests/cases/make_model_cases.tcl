#!/usr/bin/env tclsh
# Writes the synthetic inputs of the model measurement tests into this folder.
# Run it here after a change and commit its output beside it.

set folder [file dirname [file normalize [info script]]]

proc write_curve {name range amplitude offset} {
    set file [open [file join $::folder $name] w]
    puts $file "v-sweep bulk_v outp_a"
    for {set k -25} {$k <= 25} {incr k} {
        set v [expr {0.01 * $k}]
        set i [expr {$amplitude * tanh($v / $range) + $offset}]
        puts $file [format "%.10e %.10e %.10e" $v $v $i]
    }
    close $file
}

# tanh with a 0.2 V linear range, and its mirror image with an offset
write_curve tanh_range_200mv.dat 0.2 20e-9 0.0
write_curve tanh_range_200mv_inverted.dat 0.2 -20e-9 1e-9
write_curve tanh_range_400mv.dat 0.4 40e-9 0.0

# KJ stage with a common-mode slope of -0.5/V, driven on the + and the - bulk
proc write_common_mode {name side slope} {
    set file [open [file join $::folder $name] w]
    puts $file "v-sweep bulk_v outp_a"
    for {set k -25} {$k <= 25} {incr k} {
        set v [expr {0.01 * $k}]
        set i [expr {30e-9 * tanh($side * $v / 0.2) * (1.0 + $slope * $v / 2.0) + 0.1e-9}]
        puts $file [format "%.10e %.10e %.10e" $v $v $i]
    }
    close $file
}

write_common_mode common_mode_plus.dat 1 -0.5
write_common_mode common_mode_minus.dat -1 -0.5

# Output stage of 30 nA a branch and knees of 25 mV (vdd) and 30 mV (vss), at no
# drive and at 20 nA each way, with 1 nS of output conductance
proc write_stage {name drive} {
    set file [open [file join $::folder $name] w]
    puts $file "v-sweep out_v out_a"
    for {set k 0} {$k <= 120} {incr k} {
        set v [expr {0.005 * $k}]
        set source [expr {30e-9 + $drive / 2.0}]
        set sink [expr {30e-9 - $drive / 2.0}]
        set i [expr {$source * (1.0 - exp(-(0.6 - $v) / 0.025)) - $sink * (1.0 - exp(-$v / 0.030)) - 1e-9 * ($v - 0.3)}]
        puts $file [format "%.10e %.10e %.10e" $v $v $i]
    }
    close $file
}

write_stage stage_zero.dat 0.0
write_stage stage_plus.dat 20e-9
write_stage stage_minus.dat -20e-9
