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
