source [file join [file dirname [info script]] sheet.tcl]

# UNIT SIZES
array set size {
    nb_w 0.3   nb_l 10.0
    nt_w 0.6   nt_l 20.0
    pb_w 3.0   pb_l 12.0
    pt_w 6.0   pt_l 3.0
    sw_w 0.3   sw_l 0.13
    pu_w 0.3   pu_l 0.13
    ra_w 40.0  ra_l 2.0  ra_ng 8
    rb_w 1.0   rb_l 2.0
    mid_w 0.15 mid_l 10.0
}
set strings 4   ;# nbias diode: strings of the unit in parallel and in series
set stack 2     ;# diode devices in series
set copy 12     ;# reference copies feeding the follower
set pitch 560

# nMOS unit of two lower halves and a self-cascode upper device
proc unit {name weight out} {
    global size
    set low [string tolower $name]_a
    set mid [string tolower $name]_s
    set width [expr {$size(nb_w) * $weight}]
    set plural [expr {$weight > 1 ? "s" : ""}]
    sheet::nmos M${name}_A $low nbias vss $width $size(nb_l) $weight \
        "$weight unit$plural, narrow and long so the diode top keeps 2 UT at fast_hot"
    sheet::nmos M${name}_B $mid nbias $low $width $size(nb_l) $weight {second lower half, L 20u in all}
    sheet::nmos M${name}_C $out nbias $mid [expr {$size(nt_w) * $weight}] $size(nt_l) $weight \
        {self-cascode upper, W/L 2x lower, L 20u against the drain pocket}
}

# Series switch, mid node pulled to vdd when off
# The pull-up is a short pMOS. A long narrow one barely conducts at ss and 0 C, which
# left the mid node of an off leg with no DC path and the cold operating point
# singular. Its gate sits at vlogic, well above vdd, while the leg is on.
proc series_switch {name control inner out} {
    global size
    set mid [string tolower $name]_m
    sheet::nmos M${name}_A $mid $control $inner $size(sw_w) $size(sw_l) 1 {L 0.13u leaks least at VGS 0}
    sheet::nmos M${name}_B $out $control $mid $size(sw_w) $size(sw_l) 1 {off at VGS -Vout, mid node at vdd}
    sheet::pmos M${name}_C $mid $control vdd $size(pu_w) $size(pu_l) 1 {L 0.13u, off at vlogic}
}

sheet::start xschem/gen/bias_bank.tcl

# PORTS
set ports {
    iopin vdd  iopin vss  iopin iref
    ipin code0  ipin code1  ipin code2
    ipin buf_en  ipin inj_en
    opin iset1  opin iset2  opin iset3  opin iset4
    opin vb  opin ibuf  opin itest
}
set y 0
foreach {kind net} $ports {
    sheet::port $kind $net -400 $y
    incr y 40
}

# REFERENCE AND MID-SUPPLY
sheet::section {REFERENCE AND MID-SUPPLY} 0
sheet::pmos MR1 ref_s iref vdd $size(pb_w) $size(pb_l) 1 {reference diode, 36 um2 because its error moves every Iset}
sheet::pmos MR2 iref iref ref_s $size(pt_w) $size(pt_l) 1 {self-cascode upper, W/L 8x lower}
sheet::pmos MR3 copy_s iref vdd $size(pb_w) $size(pb_l) 1 {copy of the reference, 4 nA}
sheet::pmos MR4 nbias iref copy_s $size(pt_w) $size(pt_l) 1 {self-cascode upper}

# The nbias diode sets every Iset at once, so its mismatch enters f0 in full. It is
# built from the unit's own devices, strings in parallel of strings units in series,
# which keeps the unit's W/L and current density at strings squared its area.
for {set string 1} {$string <= $strings} {incr string} {
    set node vss
    for {set index 1} {$index <= 2 * $strings} {incr index} {
        set next [expr {$index == 2 * $strings ? "nbias_s$string" : "nbias_${string}_a$index"}]
        sheet::nmos MN${string}_A$index $next nbias $node $size(nb_w) $size(nb_l) 1 {lower half of a unit}
        set node $next
    }
    for {set index 1} {$index <= $strings} {incr index} {
        set next [expr {$index == $strings ? "nbias" : "nbias_${string}_c$index"}]
        sheet::nmos MN${string}_C$index $next nbias $node $size(nt_w) $size(nt_l) 1 {self-cascode upper of a unit}
        set node $next
    }
}
sheet::pmos MM1 vmid vmid vdd $size(mid_w) $size(mid_l) 1 {narrow, long: sub-nA divider} vdd
sheet::pmos MM2 vss vss vmid $size(mid_w) $size(mid_l) 1 {own well, equal VSG puts vmid at vdd/2} vmid

# VB REPLICA
# vb is held a PTAT step below vmid, not a fixed drop below vdd. The pair source then
# sits near the bulk level at 70 C, where the source and drain junctions of the input
# devices would otherwise leak picoamps into the teraohm bulks, and stays high enough
# at 0 C for the tail. The follower takes the copy current less the vb bank's Iset.
sheet::section {VB REPLICA} $pitch
set copy_w [expr {$copy * $size(pb_w)}]
set copy_top [expr {$copy * $size(pt_w)}]
sheet::pmos MA1 rep_a iref vdd $copy_w $size(pb_l) $copy "$copy copies of the reference, above the code-7 Iset"
sheet::pmos MA2 rep_src iref rep_a $copy_top $size(pt_l) $copy {self-cascode upper}
sheet::pmos MF1 vss vmid rep_src $size(ra_w) $size(ra_l) $size(ra_ng) {wide follower, rep_src one small VSG above vmid} rep_src
set chain rep_src
for {set index 1} {$index < $stack} {incr index} { lappend chain rep_$index }
lappend chain vb
for {set index 0} {$index < $stack} {incr index} {
    sheet::pmos MB[expr {$index + 1}] [lindex $chain $index+1] vb [lindex $chain $index] \
        $size(rb_w) $size(rb_l) 1 {narrow diode stack, W/L ratio to the follower sets the step} rep_src
}

# OUTPUT BANKS
set outputs {
    iset1 iset1     {}
    iset2 iset2     {}
    iset3 iset3     {}
    iset4 iset4     {}
    vb    vb        {}
}
set column 2
foreach {output node enable} $outputs {
    set tag [string toupper $output]
    sheet::section "$tag BANK" [expr {$pitch * $column}]
    unit ${tag}_U0 1 $node
    foreach {bit weight} {0 1 1 2 2 4} {
        unit ${tag}_U$weight $weight ${output}_x$weight
        series_switch ${tag}_S$weight code$bit ${output}_x$weight $node
    }
    if {$enable ne ""} {
        series_switch ${tag}_EN $enable $node $output
    }
    incr column
}

# BUFFER AND TEST BIAS
sheet::section {BUFFER AND TEST BIAS} [expr {$pitch * 7}]
unit BUF_U 5 ibuf_x
series_switch BUF_EN buf_en ibuf_x ibuf
unit TEST_U 1 itest_x
series_switch TEST_EN inj_en itest_x itest

sheet::write [expr {$argc ? [lindex $argv 0] : [file join [file dirname [info script]] .. bias_bank.sch]}]
