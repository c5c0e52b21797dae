#!/usr/bin/env tclsh
# usage: tclsh char/mismatch_groups.tcl RUN_FOLDER ?GROUP ...?
#        tclsh char/mismatch_groups.tcl RUN_FOLDER -report
# RUN_FOLDER is the --out folder of
#   signoff sim signoff/monotone_sieve.toml mismatch --corner typical --samples 30
# Its 30 decks are rerun with mismatch left on in one device group only (mm_ok=0 on
# every other instance of the kit's MOS and MIM subcircuits), and -report prints each
# group's share of the f0 variance.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl bandpass.tcl]

# DEVICE GROUPS
# name, cell pattern, instance pattern, description. The four OTAs get their own
# copies of mimo_ota (mimo_ota_1 to mimo_ota_4), so a cell pattern can pick one.
set groups {
    bank_reference  bias_bank   {XMR[1-4]}                      {bank pMOS reference and copy}
    bank_nbias      bias_bank   {XMN*}                          {bank nbias diode}
    bank_legs       bias_bank   {XMISET*}                       {bank Iset legs and switches}
    bank_other      bias_bank   {*}                             {bank vb, buffer and test legs, mid-supply}
    ota_tails       mimo_ota_*  {XMSET_* XMTAIL*}               {Iset mirror and tails}
    ota_inputs      mimo_ota_*  {XMINP XMKJP XMINN XMKJN}       {input pairs}
    ota_diodes      mimo_ota_*  {XMDIODE*}                      {nMOS diodes}
    ota_copies      mimo_ota_*  {XMFULL* XMQUART*}              {full and quarter copies}
    ota_pmirrors    mimo_ota_*  {XMPMIR* XMPOUT*}               {pMOS mirrors}
    ota_dividers    mimo_ota_*  {XC[1-4]}                       {divider capacitors}
    ota_other       mimo_ota_*  {*}                             {pseudo-resistors and settle switches}
    integrators     biquad      {xc1* xc2*}                     {C1 and C2 units}
    rest            *           {*}                             {T-switch, test switch, buffer}
}
foreach ota {1 2 3 4} {
    lappend groups ota${ota}_tails mimo_ota_$ota {XMSET_* XMTAIL*} "OTA$ota Iset mirror and tails"
    lappend groups ota${ota}_copies mimo_ota_$ota {XMFULL* XMQUART*} "OTA$ota full and quarter copies"
    lappend groups ota${ota}_pmirrors mimo_ota_$ota {XMPMIR* XMPOUT*} "OTA$ota pMOS mirrors"
    lappend groups ota${ota}_inputs mimo_ota_$ota {XMINP XMKJP XMINN XMKJN} "OTA$ota input pairs"
    lappend groups ota${ota}_dividers mimo_ota_$ota {XC[1-4]} "OTA$ota divider capacitors"
    lappend groups ota${ota}_diodes mimo_ota_$ota {XMDIODE*} "OTA$ota nMOS diodes"
}
set kit_models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos cap_cmim}
set samples 30

proc matches {patterns name} {
    foreach pattern $patterns {
        if {[string match -nocase $pattern $name]} { return 1 }
    }
    return 0
}

# Group that owns an instance: the first entry of the class list above whose cell
# and instance patterns match. The per-OTA entries sit after the class entries,
# so they are only reached through owner_in.
proc owner_in {names cell instance} {
    foreach {name cell_pattern instance_pattern description} $::groups {
        if {$name ni $names} { continue }
        if {[string match $cell_pattern $cell] && [matches $instance_pattern $instance]} { return $name }
    }
    return {}
}

proc read_file {path} {
    if {![file readable $path]} { error "no file $path" }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc write_file {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# NETLIST REWRITE
# Keeps mismatch on the instances of one group. Continuation lines are refused,
# because the switch is appended to the instance line.
proc rewrite {text group} {
    set cell {}
    set out {}
    set kept 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} { set cell $name }
        if {[regexp -nocase {^\.ends} $line]} { set cell {} }
        if {[string match +* $line]} { error "continuation line in the netlist: $line" }
        if {[regexp -nocase {^(x\S+)\s} $line -> instance]} {
            set words [regexp -all -inline {\S+} $line]
            set model {}
            foreach word $words {
                if {$word in $::kit_models} { set model $word }
            }
            if {$model ne {}} {
                set owner [owner_in [class_names $group] $cell $instance]
                if {$owner eq $group} {
                    incr kept
                } else {
                    append line " mm_ok=0"
                }
            }
        }
        lappend out $line
    }
    return [list [join $out \n] $kept]
}

proc group_table {} {
    set table {}
    foreach {name cell_pattern instance_pattern description} $::groups { dict set table $name $description }
    return $table
}

# A class group competes with the other class groups for its instances. A per-OTA
# group stands alone.
proc class_names {group} {
    if {[regexp {^ota[1-4]_} $group]} { return [list $group] }
    set names {}
    foreach {name cell_pattern instance_pattern description} $::groups {
        if {![regexp {^ota[1-4]_} $name]} { lappend names $name }
    }
    return $names
}

# One copy of mimo_ota for each OTA place
proc split_ota {cells deck} {
    if {![regexp {(?w)^\.subckt mimo_ota\s.*?^\.ends[^\n]*\n} $cells body]} { error "no mimo_ota in cells.spice" }
    set copies {}
    foreach ota {1 2 3 4} {
        set copy [regsub {^\.subckt mimo_ota\s} $body ".subckt mimo_ota_$ota "]
        append copies [regsub {\.ends[^\n]*\n$} $copy ".ends mimo_ota_$ota\n"]
    }
    set cells [string map [list $body $copies] $cells]
    foreach ota {1 2 3 4} {
        set pattern "(?m)^(xota$ota\\s.*\\s)mimo_ota\\s*$"
        if {![regexp $pattern $deck]} { error "no xota$ota instance of mimo_ota in the deck" }
        set deck [regsub $pattern $deck "\\1mimo_ota_$ota"]
    }
    return [list $cells $deck]
}

proc sample_folder {run sample} {
    set folder [file join $run spec mismatch typical_sample_$sample]
    if {![file isdirectory $folder]} { error "no sample folder $folder" }
    return $folder
}

proc fit_f0 {folder} {
    set log [read_file [file join $folder run.log]]
    if {[string match "*Transient op started*" $log]} { error "$folder: the operating point fell back to a transient one" }
    set table [bandpass::read_table [file join $folder ac.dat]]
    set points {}
    foreach frequency [dict get $table frequency] real [dict get $table hre] imaginary [dict get $table him] {
        lappend points [list $frequency $real $imaginary]
    }
    return [dict get [bandpass::fit $points] f0]
}

proc run_group {run group} {
    set init [file join [file normalize $run] spice]
    if {![file exists [file join $init .spiceinit]]} { error "no $init/.spiceinit" }
    set base [file join $::root build char mismatch_groups $group]
    set values {}
    for {set sample 1} {$sample <= $::samples} {incr sample} {
        set source [sample_folder $run $sample]
        set folder [file join $base sample_$sample]
        file mkdir $folder
        lassign [split_ota [read_file [file join $source cells.spice]] [read_file [file join $source run.sp]]] cells deck
        lassign [rewrite $cells $group] cells kept_cells
        lassign [rewrite $deck $group] deck kept_deck
        if {$kept_cells + $kept_deck == 0} { error "group $group holds no instance" }
        write_file [file join $folder cells.spice] $cells
        write_file [file join $folder run.sp] $deck
        set ::env(SPICE_USERINIT_DIR) $init
        set ::env(PDK) ihp-sg13g2
        set here [pwd]
        cd $folder
        set failed [catch {exec ngspice -b run.sp > run.log 2>@1} message]
        cd $here
        if {$failed} { error "ngspice failed in $folder: $message" }

        # A sample whose operating point is not found is left out and counted.
        if {[catch {fit_f0 $folder} f0]} {
            puts stderr $f0
            set f0 none
        }
        lappend values $f0
    }
    write_file [file join $base f0.txt] "[expr {$kept_cells + $kept_deck}]\n$values\n"
    return $values
}

proc statistics {values} {
    set values [lsearch -all -inline -not -exact $values none]
    if {[llength $values] < 20} { error "only [llength $values] samples with a value" }
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

proc report {run} {
    set all {}
    for {set sample 1} {$sample <= $::samples} {incr sample} {
        lappend all [fit_f0 [sample_folder $run $sample]]
    }
    lassign [statistics $all] mean sigma
    set total [expr {$sigma ** 2}]
    puts [format "%-16s %-42s %5s %7s %8s %8s %7s" group devices count samples f0_mean sigma/mu share]
    puts [format "%-16s %-42s %5s %7d %8.1f %8.4f %6.1f%%" all {every instance} - $::samples $mean [expr {$sigma / $mean}] 100.0]
    set classes 0.0
    foreach {name cell_pattern instance_pattern description} $::groups {
        set path [file join $::root build char mismatch_groups $name f0.txt]
        if {![file exists $path]} { continue }
        lassign [split [string trim [read_file $path]] \n] count values
        if {[llength $values] != $::samples} { error "$path holds [llength $values] values" }
        lassign [statistics $values] group_mean group_sigma
        set share [expr {100.0 * $group_sigma ** 2 / $total}]
        if {![regexp {^ota[1-4]_} $name]} { set classes [expr {$classes + $share}] }
        set valid [llength [lsearch -all -inline -not -exact $values none]]
        puts [format "%-16s %-42s %5d %7d %8.1f %8.4f %6.1f%%" $name $description $count $valid $group_mean \
            [expr {$group_sigma / $group_mean}] $share]
    }
    puts [format "sum of the class groups: %.1f%% of the variance of every instance" $classes]
}

if {[info script] eq $argv0} {
    if {![llength $argv]} {
        puts stderr "usage: tclsh char/mismatch_groups.tcl RUN_FOLDER ?GROUP ...? | RUN_FOLDER -report"
        exit 2
    }
    set names [lassign $argv run]
    if {[catch {
        if {$names eq {-report}} {
            report $run
        } else {
            if {![llength $names]} { set names [class_names bank_reference] }
            foreach name $names {
                if {![dict exists [group_table] $name]} { error "no group $name" }
                set values [run_group $run $name]
                lassign [statistics $values] mean sigma
                puts [format "%s mean %.1f Hz sigma/mean %.4f" $name $mean [expr {$sigma / $mean}]]
            }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
