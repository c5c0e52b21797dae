#!/usr/bin/env tclsh
# usage: tclsh model/bench.tcl (a command bench: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set)

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl bandpass.tcl]
source [file join $root tcl model.tcl]
source [file join $root tcl runs.tcl]
set runs::who model
set tones {3 5 7 9 12 16}
set base_hz 50.0

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} { error "model: $name is not set" }
    return $::env($name)
}

proc write_file {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# The run folder gets its own init file, because ngspice must load the kit's OSDI
# models and keep to one thread.
proc spice_init {folder} {
    set kit [file join [environment PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    file mkdir [file join $folder spice]
    set lines {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"}
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        lappend lines "osdi [file join $kit $model.osdi]"
    }
    write_file [file join $folder spice .spiceinit] [join $lines \n]\n
}

proc ngspice {folder deck log} {
    set ::env(SPICE_USERINIT_DIR) [file join $folder spice]
    set ::env(PDK) ihp-sg13g2
    if {[catch {exec ngspice -b [file join $folder $deck] > [file join $folder $log] 2>@1} message]} {
        error "model: ngspice failed on $deck (see $log)"
    }
    set text [read_text [file join $folder $log]]
    runs::refuse_fallback $text $log
    if {[regexp -line {^.*(Error|error:).*$} $text match]} { error "model: $deck: $match" }
}

if {[catch {
    set folder [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set vdd [environment SIGNOFF_VDD]
    cd $folder
    spice_init $folder

    # OTA AND BANK
    write_file ota.sp [string map [list {$SIGNOFF_HEADER} $header {$SIGNOFF_NETLIST} $netlist] \
        [read_text [file join $root model ota.sp]]]
    ngspice $folder ota.sp ota.log
    set ota [sievemodel::figures ota.log {iset_na g_ns beta cslot_ff gout_p_ns gout_n_ns cunit_pf}]
    set curve [bandpass::read_table curve.dat]
    set bulk_range [sievemodel::linear_range [dict get $curve bulk_v] [dict get $curve outp_a]]

    # BIQUAD ON TRANSISTORS
    set deck [read_text [file join $root benches ac.sp]]
    set title [lindex [split $deck \n] 0]
    set body [join [lrange [split $deck \n] 1 end] \n]
    set body [string map [list {$ROOT} $root] $body]
    write_file ac.sp "$title\n.include $header\n.include $netlist\n$body"
    ngspice $folder ac.sp ac.log
    set transistor [runs::checked_fit [runs::ac_points ac.dat] "the transistor response"]

    # MODEL PARAMETERS
    set parameters [dict create \
        G4 [expr {1e-9 * [dict get $ota g_ns]}] \
        LINEAR_RANGE [expr {$bulk_range / [dict get $ota beta]}] \
        GOUT_P [expr {1e-9 * [dict get $ota gout_p_ns]}] \
        GOUT_N [expr {1e-9 * [dict get $ota gout_n_ns]}] \
        C_SLOT [expr {1e-15 * [dict get $ota cslot_ff]}] \
        ISET4 [expr {1e-9 * [dict get $ota iset_na]}] \
        C_UNIT [expr {1e-12 * [dict get $ota cunit_pf]}] \
        VREF [expr {$vdd / 2.0}] \
        BASE_HZ $base_hz]
    set options {}
    set lines {}
    dict for {name value} $parameters {
        lappend options -Pmonotone_sieve_tb.$name=[format %.9g $value]
        lappend lines [format "%s = %.9g" $name $value]
    }
    write_file parameters.txt [join $lines \n]\n

    # MODEL IN ICARUS
    if {[catch {exec iverilog -g2012 -o model.vvp {*}$options \
            [file join $root model monotone_sieve_tb.sv] [file join $root model monotone_sieve.sv] > iverilog.log 2>@1}]} {
        error "model: iverilog failed (see iverilog.log)"
    }
    if {[catch {exec vvp -n model.vvp > vvp.log 2>@1}]} { error "model: vvp failed (see vvp.log)" }
    set table [bandpass::read_table model.dat]
    set time [dict get $table time]
    set stop [lindex $time end]
    set start [expr {$stop - 2.0 / $base_hz}]
    set frequencies {}
    foreach harmonic $tones { lappend frequencies [expr {$base_hz * $harmonic}] }
    set response [bandpass::response $time [dict get $table vin] [dict get $table vo] $frequencies $start $stop]
    set model [runs::checked_fit $response "the model response"]

    # FIGURES
    set f0_transistor [dict get $transistor f0]
    set f0_model [dict get $model f0]
    puts [format "f0_transistor_hz = %.6g" $f0_transistor]
    puts [format "f0_model_hz = %.6g" $f0_model]
    puts [format "q_transistor = %.6g" [dict get $transistor q]]
    puts [format "q_model = %.6g" [dict get $model q]]
    puts [format "f0_error_pct = %.6g" [expr {100.0 * abs($f0_model - $f0_transistor) / $f0_transistor}]]
} message]} {
    puts stderr $message
    exit 1
}
