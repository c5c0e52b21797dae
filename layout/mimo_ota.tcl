# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/mimo_ota.tcl

# DEVICES
# name model W L fingers drain gate source bulk, as in the schematic. W is the total width.
# A diode has its anode as drain and its n-well as bulk, with - for gate and source.
set devices {
    MSET_A     lv_pmos 18   10   9  set_s     iset     vdd       vdd
    MSET_B     lv_pmos 18   10   9  iset      iset     set_s     vdd
    MTAILp_A   lv_pmos 28   10   14  tailp_s   iset     vdd       vdd
    MTAILp_B   lv_pmos 28   10   14  sourcep   iset     tailp_s   vdd
    MTAILn_A   lv_pmos 28   10   14  tailn_s   iset     vdd       vdd
    MTAILn_B   lv_pmos 28   10   14  sourcen   iset     tailn_s   vdd
    MINP       lv_pmos 10   2    2  drainp    vb       sourcep   bulkp
    MKJP       lv_pmos 5    2    1  sourcen   vb       sourcep   bulkp
    MINN       lv_pmos 10   2    2  drainn    vb       sourcen   bulkn
    MKJN       lv_pmos 5    2    1  sourcep   vb       sourcen   bulkn
    MDIODEp_A  lv_nmos 4    20   4  diodep_s  drainp   vss       vss
    MDIODEp_B  lv_nmos 32   20   4  drainp    drainp   diodep_s  vss
    MFULLp_A   lv_nmos 4    20   4  fullp_s   drainp   vss       vss
    MFULLp_B   lv_nmos 32   20   4  outp      drainp   fullp_s   vss
    MQUARTp_A  lv_nmos 1    20   1  quartp_s  drainp   vss       vss
    MQUARTp_B  lv_nmos 8    20   1  mirrorp   drainp   quartp_s  vss
    MDIODEn_A  lv_nmos 4    20   4  dioden_s  drainn   vss       vss
    MDIODEn_B  lv_nmos 32   20   4  drainn    drainn   dioden_s  vss
    MFULLn_A   lv_nmos 4    20   4  fulln_s   drainn   vss       vss
    MFULLn_B   lv_nmos 32   20   4  mirrorn   drainn   fulln_s   vss
    MQUARTn_A  lv_nmos 1    20   1  quartn_s  drainn   vss       vss
    MQUARTn_B  lv_nmos 8    20   1  outn      drainn   quartn_s  vss
    MPMIRN_A   lv_pmos 8    10   4  pmirn_s   mirrorn  vdd       vdd
    MPMIRN_B   lv_pmos 8    10   4  mirrorn   mirrorn  pmirn_s   vdd
    MPOUTP_A   lv_pmos 8    10   4  poutp_s   mirrorn  vdd       vdd
    MPOUTP_B   lv_pmos 8    10   4  outp      mirrorn  poutp_s   vdd
    MPMIRP_A   lv_pmos 4    20   2  pmirp_s   mirrorp  vdd       vdd
    MPMIRP_B   lv_pmos 4    20   2  mirrorp   mirrorp  pmirp_s   vdd
    MPOUTN_A   lv_pmos 4    20   2  poutn_s   mirrorp  vdd       vdd
    MPOUTN_B   lv_pmos 4    20   2  outn      mirrorp  poutn_s   vdd
    MR1_A      hv_pmos 0.3  1.5  1  inp1      bulkp    bulkp     bulkp
    MR1_B      hv_pmos 0.3  1.5  1  bulkp     inp1     inp1      inp1
    MR2_A      hv_pmos 0.3  1.5  1  inp2      bulkp    bulkp     bulkp
    MR2_B      hv_pmos 0.3  1.5  1  bulkp     inp2     inp2      inp2
    MR3_A      hv_pmos 0.3  1.5  1  inn1      bulkn    bulkn     bulkn
    MR3_B      hv_pmos 0.3  1.5  1  bulkn     inn1     inn1      inn1
    MR4_A      hv_pmos 0.3  1.5  1  inn2      bulkn    bulkn     bulkn
    MR4_B      hv_pmos 0.3  1.5  1  bulkn     inn2     inn2      inn2
    MSETTLEP   lv_nmos 0.3  0.13 1  bulkp     settle   inp1      vss
    MSETTLEN   lv_nmos 0.3  0.13 1  bulkn     settle   inn1      vss
    MFSRC      lv_pmos 2    10   1  floor_bias iset    vdd       vdd
    MFDIODE    lv_nmos 1    10   1  floor_bias floor_bias vss    vss
    MFSINK     lv_nmos 1    10   1  floor_gate floor_bias vss    vss
    MFREPL     lv_pmos 20   1    4  floor_mid floor_mid vdd      vdd
    MFREPH     hv_pmos 50   0.5  10 floor_gate floor_gate floor_mid floor_mid
    MFP1       hv_pmos 0.3  1    1  bulkp     floor_gate inp1    inp1
    MFP2       hv_pmos 0.3  1    1  bulkp     floor_gate inp2    inp2
    MFN1       hv_pmos 0.3  1    1  bulkn     floor_gate inn1    inn1
    MFN2       hv_pmos 0.3  1    1  bulkn     floor_gate inn2    inn2
    MJP1       lv_pmos 35   0.13 6  inp1      inp1     inp1      bulkp
    MJP2       lv_pmos 35   0.13 6  inp2      inp2     inp2      bulkp
    MJN1       lv_pmos 35   0.13 6  inn1      inn1     inn1      bulkn
    MJN2       lv_pmos 35   0.13 6  inn2      inn2     inn2      bulkn
    DP1_A      dpantenna 3.19 3.19 1  inp1      -        -         bulkp
    DP1_B      dpantenna 3.19 3.19 1  bulkp     -        -         inp1
    DP2_A      dpantenna 3.19 3.19 1  inp2      -        -         bulkp
    DP2_B      dpantenna 3.19 3.19 1  bulkp     -        -         inp2
    DN1_A      dpantenna 3.19 3.19 1  inn1      -        -         bulkn
    DN1_B      dpantenna 3.19 3.19 1  bulkn     -        -         inn1
    DN2_A      dpantenna 3.19 3.19 1  inn2      -        -         bulkn
    DN2_B      dpantenna 3.19 3.19 1  bulkn     -        -         inn2
}

# DIVIDER
# name side top bottom; top plate on the bulk, bottom plate on the driven input
set cap_side 16
set capacitors {
    C1 bulkp inp1
    C2 bulkp inp2
    C3 bulkn inn1
    C4 bulkn inn2
}
# Rows from the bottom up: each pair is common-centroid, with a dummy between neighbours.
set cap_rows {
    {dummy C3 dummy C2 dummy}
    {dummy C1 dummy C4 dummy}
}

# INPUT STAGE
# Each bulk's devices are split over two wells of three fingers, which sit in the
# order A B B A about the centre with a dummy in a vdd well at each end. A half is
# one generated device whose columns carry the nets below, and the finger between
# two columns belongs to the table's device on those nets. The drain of each half
# is a middle column, so each bulk has the 1.9 um2 of drain junction of the whole
# two-finger device. With the drain in an end column it had 3.4 um2, and the
# biquad found no operating point.
set input_width 2.5
set input_stage {
    {vdd   dummy}
    {bulkp sourcen sourcep drainp sourcep}
    {bulkn sourcep sourcen drainn sourcen}
    {bulkn sourcen drainn sourcen sourcep}
    {bulkp sourcep drainp sourcep sourcen}
    {vdd   dummy}
}

# MIRROR ARRAYS
# Well net (vss for bare substrate), a letter for each device and the rows from the
# bottom up. Each letter is one finger, every row gets a dummy at both ends, and
# every device of an array has its centroid at the array's centre.
set arrays {
    {vss {D MDIODEp_A F MFULLp_A Q MQUARTp_A} {DFD FQF DFD}}
    {vss {D MDIODEp_B F MFULLp_B Q MQUARTp_B} {DFD FQF DFD}}
    {vss {D MDIODEn_A F MFULLn_A Q MQUARTn_A} {DFD FQF DFD}}
    {vss {D MDIODEn_B F MFULLn_B Q MQUARTn_B} {DFD FQF DFD}}
    {vdd {A MPMIRN_A B MPOUTP_A a MPMIRN_B b MPOUTP_B} {ABabbaBA baBAABab}}
    {vdd {A MPMIRP_A B MPOUTN_A a MPMIRP_B b MPOUTN_B} {AabB BbaA}}
    {vdd {S MSET_A P MTAILp_A N MTAILn_A} {PNSSNPPNSSNP PNPNPNSNPNPNP PNSSNPPNSSNP}}
    {vdd {S MSET_B P MTAILp_B N MTAILn_B} {PNSSNPPNSSNP PNPNPNSNPNPNP PNSSNPPNSSNP}}
}

# Pseudo-resistors, slot junctions and diodes, bulk floor and settle switches: well
# segments, each with whole devices in order
set resistor_row {
    {bulkp MR1_A MR2_A MJP1 MJP2 DP1_A DP2_A} {inp1 MR1_B MFP1 DP1_B} {inp2 MR2_B MFP2 DP2_B}
    {bulkn MR3_A MR4_A MJN1 MJN2 DN1_A DN2_A} {inn1 MR3_B MFN1 DN1_B} {inn2 MR4_B MFN2 DN2_B}
    {vss MSETTLEP MSETTLEN MFDIODE MFSINK} {vdd MFSRC MFREPL} {floor_mid MFREPH}
}
set ports {vdd vss inp1 inp2 inn1 inn2 outp outn iset vb settle bulkp bulkn}

# The bulks are high-impedance nodes: their tracks keep a wider space from every
# other net, and their trunks stand apart.
set quiet {bulkp bulkn}

# PITCHES
set track_pitch 0.7
set trunk_pitch 0.8
set well_gap 2.0
set cap_pitch 18.6

# ----------------------------------------------------------------------------

foreach {name model width length fingers drain gate source bulk} $devices {
    set device($name) [list $model $width $length $fingers $drain $gate $source $bulk]
    lappend device_names $name
}

proc um {value} {return [format %.3fum $value]}

# A failed run must leave no layout behind for the checks.
file delete -force build/layout/mimo_ota.gds build/layout/mimo_ota_wells.txt
file mkdir build/layout

# SCHEMATIC CHECK
# The table must equal the schematic's netlist in nets, W, L and fingers, so a size
# that moved there stops this script before LVS does.
# Values are rounded to 1 pm, because 50u gives 49.99999999999999 um.
proc spice_number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    set suffix [string index $text end]
    set factor 1.0
    if {[dict exists $scale $suffix]} {
        set factor [dict get $scale $suffix]
        set text [string range $text 0 end-1]
    }
    expr {round($text * $factor * 1e12) / 1e6}
}

set netlist [open build/netlist/mimo_ota.spice]
set mismatches {}
set found {}
foreach line [split [read $netlist] \n] {
    if {[regexp {^X(M\S+) (\S+) (\S+) (\S+) (\S+) sg13_(\S+) (.*)$} $line -> name drain gate source bulk model values]} {
        regexp {ng=(\S+)} $values -> fingers
    } elseif {[regexp {^X(D\S+) (\S+) (\S+) (\S+) (.*)$} $line -> name drain bulk model values]} {
        lassign {1 - -} fingers gate source
    } else {
        continue
    }
    lappend found $name
    regexp {w=(\S+)} $values -> width
    regexp {l=(\S+)} $values -> length
    set expected [list $model [spice_number $width] [spice_number $length] $fingers $drain $gate $source $bulk]
    if {![info exists device($name)]} {
        lappend mismatches "$name is not in the table"
    } elseif {[lmap value $device($name) {expr {[string is double $value] ? double($value) : $value}}] ne
              [lmap value $expected {expr {[string is double $value] ? double($value) : $value}}]} {
        lappend mismatches "$name: table $device($name), schematic $expected"
    }
}
close $netlist
foreach name $device_names {
    if {$name ni $found} {lappend mismatches "$name is not in the schematic"}
}
if {[llength $mismatches]} {error [join $mismatches \n]}

# The kit's generators draw at the origin of the cell in edit, so each size is a
# cell of its own, placed by its origin.
proc generated {device parameters} {
    set name [string map {. p} $device[join [lmap {key value} $parameters {
        if {$key ni {w l nf}} continue
        string cat _ $key $value
    }] {}]]
    if {[lsearch [cellname list allcells] $name] < 0} {
        set parent [cellname list self]
        cellname create $name
        load $name
        box values 0 0 0 0
        sg13g2::${device}_draw [dict merge [sg13g2::${device}_defaults] $parameters]
        load $parent
    }
    return $name
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

proc paint_box {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# ROUTING RECORD
# Every terminal becomes a Metal2 stub from its via up to the track of its net in
# the channel above its row; global nets join their tracks on a Metal4 trunk.
set stubs {}
proc stub {row net x y} {
    global stubs
    lappend stubs [list $row $net $x $y]
}

# UNITS
# A unit is one generated device: model, finger width, length, the net of each
# diffusion column from the left, the gate net and the table device of each finger.
# A diode has its anode as its only column and no gate.
proc unit {name count} {
    global device
    lassign $device($name) model width length fingers drain gate source bulk
    if {$model eq "dpantenna"} {return [list $model $width $length [list $drain] {} [list $name]]}
    set columns {}
    for {set column 0} {$column <= $count} {incr column} {
        lappend columns [expr {$column % 2 ? $drain : $source}]
    }
    list $model [expr {double($width) / $fingers}] $length $columns $gate [lrepeat $count $name]
}

# A dummy finger copies its neighbour's size, with every terminal on the well.
proc dummy_of {neighbour bulk} {
    lassign $neighbour model width length
    list $model $width $length [list $bulk $bulk] $bulk dummy
}

# The finger between two input-stage columns is the table's device on those nets.
proc input_device {bulk first second} {
    global device device_names
    set matches {}
    foreach name $device_names {
        lassign $device($name) model width length fingers drain gate source device_bulk
        if {$model eq "lv_pmos" && $gate eq "vb" && $device_bulk eq $bulk &&
                [lsort [list $drain $source]] eq [lsort [list $first $second]]} {
            lappend matches $name
        }
    }
    if {[llength $matches] != 1} {error "input stage: $first to $second on $bulk matches {$matches}"}
    lindex $matches 0
}

# Gate contacts are on top. Columns are strapped up to vias, and the gate contacts
# are strapped and carried right over the last column to a via beside the device.
set gate_shift -0.095
proc unit_pitch {unit} {
    global diode_well
    lassign $unit model width length columns
    if {$model eq "dpantenna"} {return [expr {$width + 2 * $diode_well + 0.4}]}
    expr {([llength $columns] - 1) * ($length + 0.38) + 1.16}
}

set fingers {}
proc draw_unit {row unit x y} {
    global gate_shift fingers group
    lassign $unit model w length columns gate names
    if {$model eq "dpantenna"} {return [draw_diode $row $unit $x $y]}
    set count [llength $names]
    set parameters [list w $w l $length nf $count m 1 guard 0 topc 1 botc 0 full_metal 1 \
        viasrc 0 viadrn 0 viagate 0 doports 0]
    set span [expr {$count * ($length + 0.38)}]
    set center_x [expr {$x + 0.15 + $span / 2.0}]
    set center_y [expr {$y + $w / 2.0 - $gate_shift}]
    place [generated sg13_$model $parameters] $center_x $center_y

    set column_top [expr {$y + $w - 0.07}]
    set via_y [expr {$column_top - 0.145}]
    foreach net $columns column [lsearch -all $columns *] {
        set column_x [expr {$x + 0.15 + $column * ($length + 0.38)}]
        paint_box metal1 [expr {$column_x - 0.13}] [expr {$column_top - 0.4}] \
            [expr {$column_x + 0.13}] $column_top
        paint_box via1 [expr {$column_x - 0.1}] [expr {$via_y - 0.1}] \
            [expr {$column_x + 0.1}] [expr {$via_y + 0.1}]
        stub $row $net $column_x [expr {$via_y - 0.145}]
    }
    foreach name $names index [lsearch -all $names *] {
        lappend fingers [list $group $name $w [expr {$x + 0.15 + ($index + 0.5) * ($length + 0.38)}] $y]
    }

    set gate_y [expr {$y + $w + 0.22}]
    # Raise the strap 50 nm over a finger under 0.3 um, because the generator's
    # dogbone contact pads come within 0.14 um of it (Metal1 space 0.18 um).
    if {$w < 0.3} {set gate_y [expr {$gate_y + 0.05}]}
    set tab_x [expr {$column_x + 0.5}]
    paint_box metal1 [expr {$x + 0.34 + $length / 2.0}] [expr {$gate_y - 0.08}] \
        [expr {$tab_x + 0.15}] [expr {$gate_y + 0.08}]
    paint_box metal1 [expr {$tab_x - 0.15}] [expr {$gate_y - 0.15}] \
        [expr {$tab_x + 0.15}] [expr {$gate_y + 0.15}]
    paint_box via1 [expr {$tab_x - 0.1}] [expr {$gate_y - 0.1}] \
        [expr {$tab_x + 0.1}] [expr {$gate_y + 0.1}]
    stub $row $gate $tab_x [expr {$gate_y - 0.145}]
    return [expr {$y + $w + 0.45}]
}

# The kit draws a dpantenna in an n+ ring with an n-well of its own, which ends
# 0.82 um beyond the p+. Metal1 covers the whole anode, because the kit's ends 5 nm
# past the contacts at top and bottom and M1.c1 asks for 50 nm.
set diode_well 0.82
proc draw_diode {row unit x y} {
    global diode_well
    lassign $unit model w length columns
    set center_x [expr {$x + $diode_well + $w / 2.0}]
    set center_y [expr {$y + $diode_well + $length / 2.0}]
    place [generated $model [list w $w l $length vias 0 doports 0]] $center_x $center_y
    paint_box metal1 [expr {$center_x - $w / 2.0}] [expr {$center_y - $length / 2.0}] \
        [expr {$center_x + $w / 2.0}] [expr {$center_y + $length / 2.0}]
    set via_y [expr {$center_y + $length / 2.0 - 0.2}]
    paint_box via1 [expr {$center_x - 0.1}] [expr {$via_y - 0.1}] \
        [expr {$center_x + 0.1}] [expr {$via_y + 0.1}]
    stub $row [lindex $columns 0] $center_x [expr {$via_y - 0.145}]
    return [expr {$y + $length + 2 * $diode_well}]
}

# SEGMENTS
# A run of units on one well (or on the substrate), with its tie strip below them.
# A well with any thick-oxide device gets the thick-oxide tie and margin.
proc segment_style {bulk units} {
    if {$bulk eq "vss"} {return {psd psc 0}}
    if {[lsearch -glob [lmap unit $units {lindex $unit 0}] hv*] >= 0} {return {hvnsd hvnsc 0.9}}
    return {nsd nsc 0.5}
}

proc segment_width {bulk units} {
    set margin [lindex [segment_style $bulk $units] 2]
    expr {2 * $margin + 0.4 + [tcl::mathop::+ {*}[lmap unit $units {unit_pitch $unit}]]}
}

proc draw_segment {row bulk units x y} {
    lassign [segment_style $bulk $units] diffusion contact margin
    set start [expr {$x + $margin}]
    set cursor [expr {$start + 0.8}]
    set finger_y [expr {$y + 1.2}]
    set top $finger_y
    foreach unit $units {
        set top [expr {max($top, [draw_unit $row $unit $cursor $finger_y])}]
        set cursor [expr {$cursor + [unit_pitch $unit]}]
    }
    set end [expr {$cursor - 0.4}]

    paint_box $diffusion $start $y $end [expr {$y + 0.36}]
    paint_box $contact [expr {$start + 0.1}] [expr {$y + 0.1}] [expr {$end - 0.1}] [expr {$y + 0.26}]
    paint_box metal1 $start [expr {$y + 0.03}] $end [expr {$y + 0.33}]
    set tap_x [expr {$start + 0.3}]
    paint_box via1 [expr {$tap_x - 0.1}] [expr {$y + 0.08}] [expr {$tap_x + 0.1}] [expr {$y + 0.28}]
    stub $row $bulk $tap_x [expr {$y + 0.035}]

    if {$bulk ne "vss"} {
        paint_box nwell [expr {$start - $margin}] [expr {$y - $margin}] \
            [expr {$end + $margin}] [expr {$top + $margin}]
        global wells
        lappend wells [list $bulk [expr {$start - $margin}] [expr {$y - $margin}] \
            [expr {$end + $margin}] [expr {$top + $margin}]]
    }
    return [list [expr {$end + $margin}] $top]
}

proc segment_gap {previous bulk} {
    global well_gap
    expr {$previous eq "vss" && $bulk eq "vss" ? 0.6 : $well_gap}
}

proc row_width {segments} {
    set width 0
    set previous ""
    foreach segment $segments {
        lassign $segment bulk units
        if {$previous ne ""} {set width [expr {$width + [segment_gap $previous $bulk]}]}
        set width [expr {$width + [segment_width $bulk $units]}]
        set previous $bulk
    }
    return $width
}

# ROWS
# A row is its group and its well segments. Rows of one group are centred on a
# common axis, so that the group's centroids can meet.
set rows {}

set segments {}
foreach segment $resistor_row {
    lassign $segment bulk
    lappend segments [list $bulk [lmap name [lrange $segment 1 end] {unit $name [lindex $device($name) 3]}]]
}
lappend rows [list resistors $segments]

set input_length [lindex $device(MINP) 2]
set halves {}
foreach half $input_stage {
    set bulk [lindex $half 0]
    set columns [lrange $half 1 end]
    if {$columns eq "dummy"} {
        lappend halves [list $bulk dummy]
        continue
    }
    set names {}
    foreach first [lrange $columns 0 end-1] second [lrange $columns 1 end] {
        lappend names [input_device $bulk $first $second]
    }
    lappend halves [list $bulk [list [list lv_pmos $input_width $input_length $columns vb $names]]]
}
set segments {}
foreach half $halves index [lsearch -all $halves *] {
    lassign $half bulk units
    if {$units eq "dummy"} {
        set neighbour [lindex $halves [expr {$index ? $index - 1 : 1}] 1 0]
        set units [list [dummy_of $neighbour $bulk]]
    }
    lappend segments [list $bulk $units]
}
lappend rows [list input $segments]

foreach array $arrays index [lsearch -all $arrays *] {
    lassign $array bulk legend patterns
    foreach pattern $patterns {
        set units [lmap letter [split $pattern {}] {unit [dict get $legend $letter] 1}]
        set units [list [dummy_of [lindex $units 0] $bulk] {*}$units [dummy_of [lindex $units end] $bulk]]
        lappend rows [list array$index [list [list $bulk $units]]]
    }
}

# Every device of the table is drawn once, at its full width.
foreach name $device_names {set drawn($name) 0}
foreach row $rows {
    foreach segment [lindex $row 1] {
        foreach unit [lindex $segment 1] {
            foreach name [lindex $unit 5] {
                if {$name ne "dummy"} {set drawn($name) [expr {$drawn($name) + [lindex $unit 1]}]}
            }
        }
    }
}
foreach name $device_names {
    if {abs($drawn($name) - [lindex $device($name) 1]) > 1e-6} {
        error "$name: [format %g $drawn($name)] um drawn, [lindex $device($name) 1] um in the table"
    }
}

# Group widths for centring, and the channel height of each group's widest net list
foreach row $rows {
    lassign $row group segments
    set width [row_width $segments]
    set nets {}
    foreach segment $segments {
        lassign $segment bulk units
        lappend nets $bulk
        foreach unit $units {lappend nets {*}[lindex $unit 3] {*}[lindex $unit 4]}
    }
    set count [llength [lsort -unique $nets]]
    if {![info exists group_width($group)] || $width > $group_width($group)} {set group_width($group) $width}
    if {![info exists group_tracks($group)] || $count > $group_tracks($group)} {set group_tracks($group) $count}
}

# ----------------------------------------------------------------------------
# DRAWING

cellname create mimo_ota
load mimo_ota
snap internal
set wells {}

# Channel above each row: one Metal3 track per net of the row, and at least the
# number of tracks given, so that the rows of one group keep one pitch.
set channels {}
proc channel {row_index base nets {least 0}} {
    global track_pitch channels quiet
    set tracks {}
    set y [expr {$base + 0.5}]
    set nets [lsort -unique $nets]
    set order [lmap net $nets {if {$net in $quiet} continue; set net}]
    foreach net $quiet {
        if {$net in $nets} {set order [linsert $order [expr {[llength $order] / 2}] $net]}
    }
    foreach net $order {
        if {$net in $quiet} {set y [expr {$y + 2 * $track_pitch}]}
        dict set tracks $net $y
        set y [expr {$y + ($net in $quiet ? 3 : 1) * $track_pitch}]
    }
    set y [expr {max($y, $base + 0.5 + $least * $track_pitch)}]
    lappend channels [list $row_index $tracks]
    return [expr {$y + 0.3}]
}

# DIVIDER ROWS
# Every capacitor gets a Metal5 tab from its bottom plate and a TopMetal1 tab from
# its top plate, each ending in a Metal4 stub into the channel above its row.
set cap_half [expr {$cap_side / 2.0}]
set cap_stubs {}
set y 0
set cap_width 0
foreach cap_row $cap_rows cap_index [lsearch -all $cap_rows *] {
    set x 1.2
    foreach name $cap_row {
        set center_x [expr {$x + $cap_half}]
        set center_y [expr {$y + $cap_half + 0.6}]
        place [generated cap_cmim [list w $cap_side l $cap_side doports 0]] $center_x $center_y
        if {$name eq "dummy"} {
            set top vss
            set bottom vss
        } else {
            set index [lsearch $capacitors $name]
            set top [lindex $capacitors [expr {$index + 1}]]
            set bottom [lindex $capacitors [expr {$index + 2}]]
        }
        set plate_top [expr {$center_y + $cap_half + 0.6}]

        set tab_x [expr {$center_x + $cap_half - 2.0}]
        paint_box metal5 [expr {$tab_x - 0.5}] [expr {$plate_top - 0.5}] [expr {$tab_x + 0.5}] [expr {$plate_top + 1.5}]
        paint_box via4 [expr {$tab_x - 0.1}] [expr {$plate_top + 1.0}] [expr {$tab_x + 0.1}] [expr {$plate_top + 1.2}]
        lappend cap_stubs [list cap$cap_index $bottom $tab_x [expr {$plate_top + 0.955}]]

        set tab_x [expr {$center_x - $cap_half + 2.5}]
        paint_box metal6 [expr {$tab_x - 1.0}] [expr {$center_y + $cap_half - 0.2}] \
            [expr {$tab_x + 1.0}] [expr {$plate_top + 4.0}]
        paint_box metal5 [expr {$tab_x - 0.65}] [expr {$plate_top + 2.15}] \
            [expr {$tab_x + 1.5}] [expr {$plate_top + 3.45}]
        paint_box via5 [expr {$tab_x - 0.31}] [expr {$plate_top + 2.49}] \
            [expr {$tab_x + 0.31}] [expr {$plate_top + 3.11}]
        set via_x [expr {$tab_x + 1.1}]
        paint_box via4 [expr {$via_x - 0.1}] [expr {$plate_top + 2.7}] [expr {$via_x + 0.1}] [expr {$plate_top + 2.9}]
        lappend cap_stubs [list cap$cap_index $top $via_x [expr {$plate_top + 2.655}]]

        set x [expr {$x + $cap_pitch}]
    }
    set cap_width [expr {max($cap_width, $x)}]
    set nets [lmap entry $cap_stubs {
        if {[lindex $entry 0] ne "cap$cap_index"} continue
        lindex $entry 1
    }]
    set y [channel cap$cap_index [expr {$plate_top + 4.0}] $nets]
}

# TRANSISTOR ROWS
set right 0
foreach row $rows index [lsearch -all $rows *] {
    lassign $row group segments
    set x [expr {($group_width($group) - [row_width $segments]) / 2.0}]
    set top $y
    set previous ""
    foreach segment $segments {
        lassign $segment bulk units
        if {$previous ne ""} {set x [expr {$x + [segment_gap $previous $bulk]}]}
        lassign [draw_segment $index $bulk $units $x $y] x segment_top
        set top [expr {max($top, $segment_top)}]
        set previous $bulk
    }
    set right [expr {max($right, $x)}]
    set nets {}
    foreach entry $stubs {
        if {[lindex $entry 0] == $index} {lappend nets [lindex $entry 1]}
    }
    set y [channel $index [expr {$top + 0.6}] $nets $group_tracks($group)]
}
set height $y

# CENTROIDS
# Every device of the input stage and of each array has its width-weighted centroid
# within 10 nm of the first device's.
set groups {}
foreach finger $fingers {
    lassign $finger group name width x y
    if {$group eq "resistors" || $name eq "dummy"} continue
    if {![info exists sum($group,$name)]} {
        set sum($group,$name) {0 0 0}
        dict lappend groups $group $name
    }
    lassign $sum($group,$name) total moment_x moment_y
    set sum($group,$name) [list [expr {$total + $width}] [expr {$moment_x + $width * $x}] \
        [expr {$moment_y + $width * $y}]]
}
dict for {group names} $groups {
    foreach name $names {
        lassign $sum($group,$name) total moment_x moment_y
        set centroid [list [expr {$moment_x / $total}] [expr {$moment_y / $total}]]
        if {$name eq [lindex $names 0]} {
            set reference $centroid
        } elseif {abs([lindex $centroid 0] - [lindex $reference 0]) > 0.01 ||
                  abs([lindex $centroid 1] - [lindex $reference 1]) > 0.01} {
            error "$group: $name has its centroid at $centroid, [lindex $names 0] at $reference"
        }
    }
}

# TRUNKS
# Nets in more than one channel, and every port, get a Metal4 trunk right of the rows.
# The bulks take theirs left of the rows, next to the input stage and the divider's top
# plates, so that their tracks stay short.
foreach entry $channels {
    foreach net [dict keys [lindex $entry 1]] {lappend channel_count($net) [lindex $entry 0]}
}
set trunk_nets [lmap net $ports {if {$net in $quiet} continue; set net}]
foreach net [lsort [array names channel_count]] {
    if {[llength $channel_count($net)] > 1 && $net ni $trunk_nets && $net ni $quiet} {
        lappend trunk_nets $net
    }
}
set x [expr {max($right, $cap_width) + 2.0}]
foreach net $trunk_nets {
    set trunk_x($net) $x
    set x [expr {$x + $trunk_pitch}]
}
set width [expr {$x + 0.5}]
set x -2.0
foreach net $quiet {
    set trunk_x($net) $x
    set x [expr {$x - 3 * $trunk_pitch}]
}
set left [expr {$x + 3 * $trunk_pitch - 0.5}]
lappend trunk_nets {*}$quiet

# TRACKS AND STUBS
foreach entry $channels {
    lassign $entry row tracks
    dict for {net track_y} $tracks {
        set xs {}
        if {[string match cap* $row]} {
            foreach stub_entry $cap_stubs {
                lassign $stub_entry stub_row stub_net stub_x stub_y
                if {$stub_row ne $row || $stub_net ne $net} continue
                paint_box metal4 [expr {$stub_x - 0.1}] $stub_y [expr {$stub_x + 0.1}] [expr {$track_y + 0.145}]
                paint_box via3 [expr {$stub_x - 0.1}] [expr {$track_y - 0.1}] [expr {$stub_x + 0.1}] [expr {$track_y + 0.1}]
                lappend xs $stub_x
            }
        } else {
            foreach stub_entry $stubs {
                lassign $stub_entry stub_row stub_net stub_x stub_y
                if {$stub_row != $row || $stub_net ne $net} continue
                paint_box metal2 [expr {$stub_x - 0.1}] $stub_y [expr {$stub_x + 0.1}] [expr {$track_y + 0.145}]
                paint_box via2 [expr {$stub_x - 0.1}] [expr {$track_y - 0.1}] [expr {$stub_x + 0.1}] [expr {$track_y + 0.1}]
                lappend xs $stub_x
            }
        }
        if {[info exists trunk_x($net)]} {
            lappend xs $trunk_x($net)
            paint_box via3 [expr {$trunk_x($net) - 0.1}] [expr {$track_y - 0.1}] \
                [expr {$trunk_x($net) + 0.1}] [expr {$track_y + 0.1}]
            lappend trunk_span($net) $track_y
        }
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        paint_box metal3 [expr {$low - 0.15}] [expr {$track_y - 0.15}] [expr {$high + 0.15}] [expr {$track_y + 0.15}]
    }
}

foreach net $trunk_nets {
    set low [tcl::mathfunc::min {*}$trunk_span($net)]
    set high [tcl::mathfunc::max {*}$trunk_span($net)]
    if {$net in $ports} {set high [expr {$high + 1.0}]}
    set label_y($net) $high
    paint_box metal4 [expr {$trunk_x($net) - 0.15}] [expr {$low - 0.15}] \
        [expr {$trunk_x($net) + 0.15}] [expr {$high + 0.15}]
}

# PORTS
# Labels sit on the trunks' upper ends.
foreach net $ports index [lsearch -all $ports *] {
    set x $trunk_x($net)
    set y $label_y($net)
    box values [um [expr {$x - 0.15}]] [um [expr {$y - 0.5}]] [um [expr {$x + 0.15}]] [um $y]
    label $net c metal4
    port make [expr {$index + 1}]
}

# WELL REPORT
# Area and perimeter of every drawn n-well, for the bulk capacitance at the level above.
set report [open build/layout/mimo_ota_wells.txt w]
foreach well $wells {
    lassign $well net x0 y0 x1 y1
    set area [expr {($x1 - $x0) * ($y1 - $y0)}]
    set perimeter [expr {2 * ($x1 - $x0 + $y1 - $y0)}]
    puts $report [format "%-8s %10.2f um2 %8.2f um" $net $area $perimeter]
    dict incr well_area $net [expr {round($area * 100)}]
    dict incr well_perimeter $net [expr {round($perimeter * 100)}]
}
foreach net $quiet {
    puts $report [format "total %-8s %10.2f um2 %8.2f um" $net \
        [expr {[dict get $well_area $net] / 100.0}] [expr {[dict get $well_perimeter $net] / 100.0}]]
}
puts $report [format "size %.2f x %.2f um" [expr {$width - $left}] $height]
close $report

select top cell
gds write build/layout/mimo_ota.gds
quit -noprompt
