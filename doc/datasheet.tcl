#!/usr/bin/env tclsh
# usage: tclsh doc/datasheet.tcl ?-reuse? | plots | code N | density | thd

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl bandpass.tcl]
source [file join $root tcl runs.tcl]
source [file join $root tcl model.tcl]
source [file join $root tcl plot.tcl]
set runs::who datasheet

set out [file join $root build datasheet]
set config signoff/monotone_sieve.toml
set corners {typical slow_cold fast_hot fast_hot_low slow_cold_high}
set lanes 2
set base_hz 50.0
set harmonics {3 5 7 9 12 16 24}

# RUN FOLDERS
proc run_folder {bench corner} {
    return [file join $::out ${bench}_$corner spec $bench $corner]
}

proc replace_once {text pattern replacement what} {
    set count [regsub -all -- $pattern $text $replacement text]
    if {$count != 1} { error "datasheet: $what found $count times in the bench deck, not once" }
    return $text
}

proc write_result {path result} {
    set lines {}
    dict for {name value} $result { lappend lines "$name = $value" }
    runs::write_file $path [join $lines \n]\n
}

proc read_result {path names} {
    return [sievemodel::figures $path $names]
}

# ONE CODE
# The settle and ac decks of the bench, at another code, on the header and cells of
# the typical ac run. The tones and the record scale with the code, so every code
# gets its tones at the same places about f0 and the same number of its own periods.
proc code_run {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 7} { error "datasheet: code '$code' is not 0 to 7" }
    set source [run_folder ac typical]
    set header [file join $source header.spice]
    set cells [file join $source cells.spice]
    foreach path [list $header $cells] {
        if {![file readable $path]} { error "datasheet: no $path, run the typical ac bench first" }
    }
    set folder [file join $::out codes code$code]
    file delete -force $folder
    file mkdir $folder
    cd $folder
    runs::spice_init $folder

    set scale [expr {($code + 1) / 5.0}]
    foreach deck {settle ac} {
        runs::deck $::root $deck $header $cells
        set text [replace_once [runs::read_text $deck.sp] {\.param code=4 } ".param code=$code " ".param code=4"]
        if {$deck eq "ac"} {
            set tones 0
            set scaled {}
            foreach line [split $text \n] {
                if {[regexp {^(.*sin\(0 10m )(\S+)( 0 0 \S+\).*)$} $line -> head frequency tail]} {
                    set line "$head[format %.6g [expr {$frequency * $scale}]]$tail"
                    incr tones
                }
                lappend scaled $line
            }
            if {$tones != [llength $::harmonics]} { error "datasheet: $tones tones in the ac deck, not [llength $::harmonics]" }
            set step [format %.6g [expr {10e-6 / $scale}]]
            set text [replace_once [join $scaled \n] {\ntran 10u 30m 0 10u\n} \
                "\ntran $step [format %.6g [expr {30e-3 / $scale}]] 0 $step\n" "the record's tran line"]
        }
        runs::write_file $deck.sp $text
    }

    runs::ngspice $folder settle.sp settle.log
    if {![file readable settled.ic]} { error "datasheet: the settling run wrote no settled.ic" }
    runs::ngspice $folder ac.sp run.log
    set base [expr {$::base_hz * $scale}]
    set fit [runs::multitone ac.dat $base [runs::harmonics $base $::harmonics] "vo/vin at code $code"]
    write_result result.txt [dict create base_hz $base f0_hz [dict get $fit f0] q [dict get $fit q] \
        gain_db [expr {20.0 * log10(abs([dict get $fit gain]))}] fit_residual [dict get $fit residual]]
}

# NOISE DENSITY
# The noise bench's own deck from its typical run, which also writes the spectrum.
proc density_run {} {
    set source [run_folder noise typical]
    foreach name {run.sp cells.spice} {
        if {![file readable [file join $source $name]]} { error "datasheet: no $source/$name, run the typical noise bench first" }
    }
    set folder [file join $::out density]
    file delete -force $folder
    file mkdir $folder
    cd $folder
    file copy [file join $source cells.spice] cells.spice
    set text [replace_once [runs::read_text [file join $source run.sp]] {\n\.endc\n} \
        "\nsetplot noise1\nset wr_singlescale\nset wr_vecnames\nwrdata density.dat onoise_spectrum\n.endc\n" ".endc"]
    runs::write_file density.sp $text
    runs::spice_init $folder
    runs::ngspice $folder density.sp density.log

    set table [bandpass::read_table density.dat]
    foreach column {frequency onoise_spectrum} {
        if {![dict exists $table $column]} { error "datasheet: density.dat has no column $column" }
    }
    set power 0.0
    set previous {}
    foreach f [dict get $table frequency] v [dict get $table onoise_spectrum] {
        if {$previous ne {}} {
            lassign $previous f0 v0
            set power [expr {$power + ($f - $f0) * ($v * $v + $v0 * $v0) / 2.0}]
        }
        set previous [list $f $v]
    }
    set total [read_result [file join $source run.log] vn_uv]
    write_result result.txt [dict create vn_uv [dict get $total vn_uv] vn_integrated_uv [expr {1e6 * sqrt($power)}]]
}

# MODEL THD AGAINST LEVEL
# One tone at the model's f0, on the parameters that the typical model run wrote. The
# sweep starts near 30 mV rms at vo, because below that the THD falls as the level
# rises, a fixed residue of the run rather than distortion.
proc thd_run {} {
    set source [run_folder model typical]
    # every parameter that the model bench wrote, noise left out
    set parameters {}
    foreach line [split [runs::read_text [file join $source parameters.txt]] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && $name ne "NOISE_DENSITY"} {
            dict set parameters $name $value
        }
    }
    if {![dict exists $parameters G4]} { error "datasheet: [file join $source parameters.txt] holds no model parameters" }
    set figures [read_result [file join $source command.log] {f0_model_hz dr_level_mv dr_thd_pct}]
    set folder [file join $::out model_thd]
    file delete -force $folder
    file mkdir $folder
    cd $folder
    set options [sievemodel::options $parameters]
    set f0 [dict get $figures f0_model_hz]
    set lines {}
    for {set k 4} {$k <= 14} {incr k} {
        set amplitude [expr {0.01 * 10.0 ** ($k / 6.0)}]
        set result [sievemodel::tone_thd [format thd_%02d $k] $options $f0 $amplitude]
        lappend lines [format "%.6g %.6g %.6g" $amplitude [dict get $result level] [dict get $result thd]]
    }
    runs::write_file thd.txt "amplitude_v level_v thd_pct\n[join $lines \n]\n"
}

# JOBS
# name, command and the jobs that must finish first
proc jobs {} {
    set list {}
    foreach corner $::corners {
        lappend list [list ac_$corner [list signoff sim $::config ac --corner $corner --out build/datasheet/ac_$corner -j 1] {}]
    }
    foreach bench {noise model startup thd} {
        lappend list [list ${bench}_typical [list signoff sim $::config $bench --corner typical --out build/datasheet/${bench}_typical -j 1] {}]
    }
    foreach corner $::corners {
        lappend list [list testmode_$corner [list signoff sim $::config testmode --corner $corner --out build/datasheet/testmode_$corner -j 1] {}]
    }
    set script [file join $::root doc datasheet.tcl]
    for {set code 0} {$code <= 7} {incr code} {
        if {$code != 4} { lappend list [list code$code [list tclsh $script code $code] ac_typical] }
    }
    lappend list [list density [list tclsh $script density] noise_typical]
    lappend list [list thd [list tclsh $script thd] model_typical]
    return $list
}

proc start {name command} {
    set ::logs($name) [open [file join $::out $name.log] w]
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish $name $channel]
    set ::running($name) $channel
    puts "started $name"
}

proc finish {name channel} {
    puts -nonewline $::logs($name) [read $channel]
    if {![eof $channel]} return
    fileevent $channel readable {}
    close $::logs($name)
    # back to blocking, or close would not report the exit status
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        set ::state($name) failed
        puts "failed $name (see build/datasheet/$name.log)"
    } else {
        set ::state($name) done
        runs::write_file [file join $::out $name.done] {}
        puts "finished $name"
    }
    unset ::running($name)
    set ::wake 1
}

# Runs every job in at most $lanes processes at a time, and returns the names of
# those that failed. With reuse, a job that finished before is kept.
proc run_jobs {reuse} {
    file mkdir $::out
    cd $::root
    set pending {}
    foreach job [jobs] {
        lassign $job name command after
        if {$reuse && [file exists [file join $::out $name.done]]} {
            set ::state($name) done
            continue
        }
        file delete [file join $::out $name.done]
        set ::state($name) waiting
        lappend pending $job
    }
    array set ::running {}
    while {[llength $pending] || [array size ::running]} {
        set left {}
        foreach job $pending {
            lassign $job name command after
            set blocked 0
            foreach other $after {
                if {$::state($other) eq "failed"} {
                    set ::state($name) failed
                    puts "skipped $name, because $other failed"
                    set blocked 2
                } elseif {$::state($other) ne "done"} {
                    set blocked 1
                }
            }
            if {$blocked == 2} continue
            if {!$blocked && [array size ::running] < $::lanes} {
                start $name $command
            } else {
                lappend left $job
            }
        }
        set pending $left
        if {[array size ::running]} { vwait ::wake }
    }
    set failed {}
    foreach job [jobs] {
        if {$::state([lindex $job 0]) ne "done"} { lappend failed [lindex $job 0] }
    }
    return $failed
}

# PLOTS
proc magnitude_db {fit f} {
    set x [expr {$f / [dict get $fit f0]}]
    set q [dict get $fit q]
    set zero [dict get $fit zero]
    set gain [dict get $fit gain]
    return [expr {10.0 * log10($gain * $gain * ($zero * $zero + $x * $x) / ($q * $q * ((1.0 - $x * $x) ** 2 + ($x / $q) ** 2)))}]
}

# The fit of the last period of the base tone, as the post step makes it, with its
# points.
proc measured {path base what} {
    set table [bandpass::read_table $path]
    set time [dict get $table time]
    set stop [lindex $time end]
    set points [bandpass::response $time [dict get $table v(src)] [dict get $table v(vo)] \
        [runs::harmonics $base $::harmonics] [expr {$stop - 1.0 / $base}] $stop]
    return [list [runs::checked_fit $points $what] $points]
}

proc response_item {chartvar fit points colour low high} {
    upvar 1 $chartvar chart
    set curve {}
    for {set k 0} {$k <= 240} {incr k} {
        set f [expr {$low * ($high / $low) ** ($k / 240.0)}]
        lappend curve [list $f [magnitude_db $fit $f]]
    }
    plot::curve chart $curve $colour
    set marks {}
    foreach point $points {
        lassign $point f re im
        lappend marks [list $f [expr {20.0 * log10(hypot($re, $im))}]]
    }
    plot::markers chart $marks $colour
}

# One fitted response on a chart, with its legend entry and its summary line.
proc add_response {chartvar legendvar summaryvar label prefix fit points colour low high} {
    upvar 1 $chartvar chart $legendvar legend $summaryvar summary
    response_item chart $fit $points $colour $low $high
    lappend legend [list [format "%s  %.0f Hz, Q %.2f" $label [dict get $fit f0] [dict get $fit q]] $colour line]
    lappend summary [format "%sf0 %.1f Hz  Q %.3f  gain %.2f dB" $prefix [dict get $fit f0] [dict get $fit q] \
        [expr {20.0 * log10(abs([dict get $fit gain]))}]]
}

proc plots {} {
    set colours $plot::colours
    set summary {}

    # RESPONSE AT THE CORNERS
    set chart [plot::chart -width 760 -right 260 -xrange {50 3000} -yrange {-30 5} -xlog 1 \
        -title "Band-pass response at code 4, schematic, settled ac bench" \
        -xlabel "Frequency (Hz)" -ylabel "vo/vin (dB)"]
    set legend {}
    foreach corner $::corners colour [lrange $colours 0 4] {
        lassign [measured [file join [run_folder ac $corner] ac.dat] $::base_hz "vo/vin at $corner"] fit points
        add_response chart legend summary $corner [format "ac %-15s " $corner] $fit $points $colour 50 3000
    }
    plot::legend chart $legend outside
    plot::save $chart [file join $::root doc datasheet_corners]

    # RESPONSE AT THE CODES
    set chart [plot::chart -width 720 -right 200 -xrange {20 6000} -yrange {-30 5} -xlog 1 \
        -title "Band-pass response at the eight codes, typical, schematic" \
        -xlabel "Frequency (Hz)" -ylabel "vo/vin (dB)"]
    set legend {}
    for {set code 0} {$code <= 7} {incr code} {
        set colour [lindex $colours $code]
        if {$code == 4} {
            lassign [measured [file join [run_folder ac typical] ac.dat] $::base_hz "vo/vin at code 4"] fit points
        } else {
            set folder [file join $::out codes code$code]
            set base [dict get [read_result [file join $folder result.txt] base_hz] base_hz]
            lassign [measured [file join $folder ac.dat] $base "vo/vin at code $code"] fit points
        }
        add_response chart legend summary "code $code" "code $code  " $fit $points $colour 20 6000
    }
    plot::legend chart $legend outside
    plot::save $chart [file join $::root doc datasheet_codes]

    # NOISE DENSITY
    set folder [file join $::out density]
    set table [bandpass::read_table [file join $folder density.dat]]
    set result [read_result [file join $folder result.txt] {vn_uv vn_integrated_uv}]
    set curve {}
    foreach f [dict get $table frequency] v [dict get $table onoise_spectrum] {
        lappend curve [list $f [expr {1e6 * $v}]]
    }
    set chart [plot::chart -xrange {10 2000} -yrange {2 30} -xlog 1 -ylog 1 \
        -title [format "Output noise density at vo, typical, schematic (%.0f uV rms, 10 Hz to 2 kHz)" [dict get $result vn_uv]] \
        -xlabel "Frequency (Hz)" -ylabel "uV/rtHz"]
    plot::curve chart $curve [lindex $colours 0]
    plot::save $chart [file join $::root doc datasheet_noise]
    lappend summary [format "noise typical  %.1f uV from the bench, %.1f uV from the density" \
        [dict get $result vn_uv] [dict get $result vn_integrated_uv]]

    # MODEL THD
    set table [bandpass::read_table [file join $::out model_thd thd.txt]]
    set curve {}
    foreach level [dict get $table level_v] thd [dict get $table thd_pct] {
        lappend curve [list [expr {1e3 * $level}] $thd]
    }
    set transistor [read_result [file join [run_folder thd typical] post.log] {thd_pct vo_pp_mv}]
    set chart [plot::chart -width 720 -right 200 -xrange {10 2000} -yrange {0.001 10} -xlog 1 -ylog 1 \
        -title "THD at f0 against output level, typical" \
        -xlabel "Level at vo (mV rms)" -ylabel "THD (%)"]
    plot::level chart y 2 #666666 "2%"
    plot::level chart x [expr {200.0 / (2.0 * sqrt(2.0))}] #2e8b57 "200 mVpp"
    plot::level chart x [expr {1e3 * 0.3 / sqrt(2.0)}] #c0392b "rail at 0.6 V"
    plot::curve chart $curve [lindex $colours 0]
    plot::markers chart $curve [lindex $colours 0]
    plot::markers chart [list [list [expr {[dict get $transistor vo_pp_mv] / (2.0 * sqrt(2.0))}] \
        [dict get $transistor thd_pct]]] [lindex $colours 1] 4
    plot::legend chart [list [list "model" [lindex $colours 0] line] \
        [list "schematic, thd bench" [lindex $colours 1] marker]] outside
    plot::save $chart [file join $::root doc datasheet_thd]
    foreach level [dict get $table level_v] thd [dict get $table thd_pct] {
        lappend summary [format "model thd  %.1f mV rms  %.4f %%" [expr {1e3 * $level}] $thd]
    }
    lappend summary [format "schematic thd  %.1f mVpp  %.3f %%" [dict get $transistor vo_pp_mv] [dict get $transistor thd_pct]]

    foreach name {datasheet_corners datasheet_codes datasheet_noise datasheet_thd} {
        file delete [file join $::root doc $name.svg]
        lappend summary [format "%s.png %d bytes" $name [file size [file join $::root doc $name.png]]]
    }
    runs::write_file [file join $::out summary.txt] [join $summary \n]\n
    puts [join $summary \n]
}

if {[catch {
    switch -- [lindex $argv 0] {
        code { code_run [lindex $argv 1] }
        density { density_run }
        thd { thd_run }
        plots { plots }
        -reuse - {} {
            # the plots need only some of the runs, so they are drawn before a failure is reported
            set failed [run_jobs [expr {[lindex $argv 0] eq "-reuse"}]]
            plots
            if {[llength $failed]} { error "datasheet: failed runs: [join $failed {, }]" }
        }
        default { error "usage: tclsh doc/datasheet.tcl ?-reuse? | plots | code N | density | thd" }
    }
} message]} {
    puts stderr $message
    exit 1
}
