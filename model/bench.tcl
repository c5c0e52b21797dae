#!/usr/bin/env tclsh
# usage: tclsh model/bench.tcl (a command bench: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set)

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl bandpass.tcl]
source [file join $root tcl model.tcl]
source [file join $root tcl runs.tcl]
set runs::who model
set tones {3 5 7 9 12 16}
set base_hz 50.0
set step 1e-6
set band_low 10.0
set band_high 2000.0
set seed 1
# 20 kHz samples in eight segments of 2048
set noise_decimate 50
set segment 2048
set noise_segments 8
set thd_runs 0

proc model_run {name settings} {
    return [sievemodel::icarus $name [concat $::options [sievemodel::options $settings]]]
}

proc thd_run {frequency amplitude} {
    return [sievemodel::tone_thd [format "thd_%02d" [incr ::thd_runs]] $::options $frequency $amplitude]
}

if {[catch {
    set folder [runs::environment SIGNOFF_DIR]
    set header [runs::environment SIGNOFF_HEADER]
    set netlist [runs::environment SIGNOFF_NETLIST]
    set vdd [runs::environment SIGNOFF_VDD]
    cd $folder
    runs::spice_init $folder

    # OTA AND BANK
    runs::write_file ota.sp [string map [list {$SIGNOFF_HEADER} $header {$SIGNOFF_NETLIST} $netlist] \
        [runs::read_text [file join $root model ota.sp]]]
    runs::ngspice $folder ota.sp ota.log
    set ota [sievemodel::figures ota.log {iset_na g_ns beta cslot_ff gout_p_ns gout_n_ns cunit_pf bulkp_offset_mv bulkn_offset_mv}]
    set plus [bandpass::read_table curve_p.dat]
    set minus [bandpass::read_table curve_n.dat]
    foreach a [dict get $plus bulk_v] b [dict get $minus bulk_v] {
        if {$a eq {} || $b eq {} || abs($a - $b) > 1e-6} { error "model: the two bulk sweeps differ in their grids" }
    }
    set bulk_range [sievemodel::linear_range [dict get $plus bulk_v] [dict get $plus outp_a]]
    set bulk_slope [sievemodel::common_mode_slope [dict get $plus bulk_v] [dict get $plus outp_a] [dict get $minus outp_a]]
    foreach output {outp outn} {
        set sweeps {}
        foreach drive {zero plus minus} {
            set table [bandpass::read_table ${output}_$drive.dat]
            lappend sweeps [list [dict get $table out_v] [dict get $table out_a]]
        }
        set stage($output) [sievemodel::output_stage $sweeps $vdd]
    }

    # BIQUAD ON TRANSISTORS
    # as the ac bench: the bulks settle in time, then the multitone record
    foreach deck {settle ac noise} {
        runs::deck $root $deck $header $netlist
        runs::ngspice $folder $deck.sp $deck.log
    }
    set transistor [runs::multitone ac.dat $base_hz [runs::harmonics $base_hz {3 5 7 9 12 16 24}] \
        "the transistor response"]
    set vn_transistor [expr {1e-6 * [dict get [sievemodel::figures noise.log vn_uv] vn_uv]}]

    # MODEL PARAMETERS
    set parameters [dict create \
        G4 [expr {1e-9 * [dict get $ota g_ns]}] \
        LINEAR_RANGE [expr {$bulk_range / [dict get $ota beta]}] \
        CM_SLOPE [expr {$bulk_slope * [dict get $ota beta]}] \
        GOUT_P [expr {1e-9 * [dict get $ota gout_p_ns]}] \
        GOUT_N [expr {1e-9 * [dict get $ota gout_n_ns]}] \
        C_SLOT [expr {1e-15 * [dict get $ota cslot_ff]}] \
        ISET4 [expr {1e-9 * [dict get $ota iset_na]}] \
        C_UNIT [expr {1e-12 * [dict get $ota cunit_pf]}] \
        VDD $vdd \
        IQ_P [dict get $stage(outp) iq] \
        IQ_N [dict get $stage(outn) iq] \
        KNEE_HIGH_P [dict get $stage(outp) knee_high] \
        KNEE_LOW_P [dict get $stage(outp) knee_low] \
        KNEE_HIGH_N [dict get $stage(outn) knee_high] \
        KNEE_LOW_N [dict get $stage(outn) knee_low] \
        VREF [expr {$vdd / 2.0}] \
        BASE_HZ $base_hz]
    set lines {}
    dict for {name value} $parameters { lappend lines [format "%s = %.9g" $name $value] }
    set options [sievemodel::options $parameters]

    # MODEL RESPONSE
    set table [model_run model {}]
    set time [dict get $table time]
    set stop [lindex $time end]
    set start [expr {$stop - 2.0 / $base_hz}]
    set response [bandpass::response $time [dict get $table vin] [dict get $table vo] \
        [runs::harmonics $base_hz $tones] $start $stop]
    set model [runs::checked_fit $response "the model response"]

    # MODEL NOISE
    # vin enters bp as a current -g vin, so a current at bp sees g times less than
    # the fitted vin-to-vo response. The density makes the model's vo noise over the
    # noise row's band equal to the transistor figure.
    set f0_model [dict get $model f0]
    set gain_power [sievemodel::bandpass_power $f0_model [dict get $model q] [dict get $model gain] \
        [dict get $model zero] $band_low $band_high]
    set density [expr {[dict get $parameters G4] * $vn_transistor / sqrt($gain_power)}]
    lappend lines [format "NOISE_DENSITY = %.9g" $density]
    runs::write_file parameters.txt [join $lines \n]\n
    set interval [expr {$noise_decimate * $step}]
    set table [model_run noise [dict create AMPLITUDE 0 NOISE_DENSITY $density SEED $seed \
        DECIMATE $noise_decimate RECORD_TIME [expr {$noise_segments * $segment * $interval}]]]
    set count [expr {$noise_segments * $segment}]
    set time [dict get $table time]
    if {[llength $time] < $count} { error "model: the noise run wrote [llength $time] samples, not $count" }
    set spacing [expr {([lindex $time $count-1] - [lindex $time 0]) / ($count - 1)}]
    if {abs($spacing / $interval - 1.0) > 1e-6} { error "model: the noise run's samples are $spacing s apart, not $interval s" }
    set samples [lrange [dict get $table vo] 0 $count-1]
    set vn_model [sievemodel::band_noise $samples $interval $band_low $band_high $segment]
    # Eight segments leave a spread of a few percent, so a miss of 20% is a broken source.
    if {abs($vn_model / $vn_transistor - 1.0) > 0.2} {
        error [format "model: the model's vo noise %.4g V is no match for the transistors' %.4g V" $vn_model $vn_transistor]
    }

    # LEVEL AT 2% THD
    # Noise is off, so the tone is bent by the KJ stage and the output stages alone.
    # The drive stops at vdd, because the common-mode term is fitted over no more
    # than 0.25 V of bulk.
    set largest [sievemodel::bisect [list thd_run $f0_model] thd 0.01 $vdd 2.0 12]

    # FIGURES
    set f0_transistor [dict get $transistor f0]
    puts [format "f0_transistor_hz = %.6g" $f0_transistor]
    puts [format "f0_model_hz = %.6g" $f0_model]
    puts [format "q_transistor = %.6g" [dict get $transistor q]]
    puts [format "q_model = %.6g" [dict get $model q]]
    puts [format "f0_error_pct = %.6g" [expr {100.0 * abs($f0_model - $f0_transistor) / $f0_transistor}]]
    puts [format "vn_transistor_uv = %.6g" [expr {1e6 * $vn_transistor}]]
    puts [format "vn_model_uv = %.6g" [expr {1e6 * $vn_model}]]

    # DC STATES
    # the OTA deck's bulks against their slots, and the biquad's from the noise deck
    puts [format "ota_bulkp_offset_mv = %.6g" [dict get $ota bulkp_offset_mv]]
    puts [format "ota_bulkn_offset_mv = %.6g" [dict get $ota bulkn_offset_mv]]
    dict for {name value} [runs::dc_state [runs::read_text noise.log]] {
        puts [format "%s = %.6g" $name $value]
    }
    puts [format "noise_density_fa = %.6g" [expr {1e15 * $density}]]
    puts [format "dr_level_mv = %.6g" [expr {1e3 * [dict get $largest level]}]]
    puts [format "dr_thd_pct = %.6g" [dict get $largest thd]]
    puts [format "dr_db = %.6g" [expr {20.0 * log10([dict get $largest level] / $vn_model)}]]
} message]} {
    puts stderr $message
    exit 1
}
