source [file join [file dirname [info script]] sheet.tcl]

# UNIT SIZES
# Mirror units are whole fingers, so every ratio below is a count of equal fingers.
array set size {
    set_w 2.0   set_l 10.0
    in_w 5.0    in_l 2.0
    nlow_w 1.0  nup_w 8.0  n_l 20.0
    p_w 2.0     p_l 10.0
    cap 16.0
}
set tail_fingers 14      ;# 14 set fingers against 9 in the iset diode
set set_fingers 9

sheet::start xschem/gen/mimo_ota.tcl

# PORTS
set y 0
foreach {kind net} {
    iopin vdd  iopin vss  ipin inp1  ipin inp2  ipin inn1  ipin inn2
    opin outp  opin outn  iopin iset  ipin vb  ipin settle
    iopin bulkp  iopin bulkn
} {
    sheet::port $kind $net -400 $y
    incr y 40
}

# ISET DIODE AND TAILS
sheet::section {ISET DIODE AND TAILS} 0
set width [expr {$set_fingers * $size(set_w)}]
sheet::pmos MSET_A set_s iset vdd $width $size(set_l) $set_fingers {one Iset from the bank, L 10u for matching}
sheet::pmos MSET_B iset iset set_s $width $size(set_l) $set_fingers {self-cascode upper, ratio 1}
set width [expr {$tail_fingers * $size(set_w)}]
foreach side {p n} {
    sheet::pmos MTAIL${side}_A tail${side}_s iset vdd $width $size(set_l) $tail_fingers {tail 1.56 Iset, up from 1.5 for the gmb lost with the smaller source-bulk bias}
    sheet::pmos MTAIL${side}_B source$side iset tail${side}_s $width $size(set_l) $tail_fingers {self-cascode upper}
}

# BULK-DRIVEN KJ PAIR
# Each input device shares its n-well, and so its bulk, with its KJ partner.
sheet::section {BULK-DRIVEN KJ PAIR} 560
set width [expr {2 * $size(in_w)}]
sheet::pmos MINP drainp vb sourcep $width $size(in_l) 2 {same density as the bank replica of vb} bulkp
sheet::pmos MKJP sourcen vb sourcep $size(in_w) $size(in_l) 1 {KJ partner at m = 0.5} bulkp
sheet::pmos MINN drainn vb sourcen $width $size(in_l) 2 {L 2u keeps the body factor and the matching} bulkn
sheet::pmos MKJN sourcep vb sourcen $size(in_w) $size(in_l) 1 {KJ partner at m = 0.5} bulkn

# NMOS MIRRORS
# The upper device is 8 times wider than the lower one. A ratio of 1 gave 7 nS of
# output conductance at 30 nA, which halves Q through the lp and bp nodes.
sheet::section {NMOS MIRRORS} 1120
set low [expr {4 * $size(nlow_w)}]
set up [expr {4 * $size(nup_w)}]
foreach {side full_out quarter_out} {p outp mirrorp n mirrorn outn} {
    sheet::nmos MDIODE${side}_A diode${side}_s drain$side vss $low $size(n_l) 4 {pair load, four units}
    sheet::nmos MDIODE${side}_B drain$side drain$side diode${side}_s $up $size(n_l) 4 {self-cascode upper, W/L 8 times the lower}
    sheet::nmos MFULL${side}_A full${side}_s drain$side vss $low $size(n_l) 4 {x1 copy}
    sheet::nmos MFULL${side}_B $full_out drain$side full${side}_s $up $size(n_l) 4 {0.9 nS at 30 nA, out to 0.18 V}
    sheet::nmos MQUART${side}_A quart${side}_s drain$side vss $size(nlow_w) $size(n_l) 1 {x1/4 copy, one unit}
    sheet::nmos MQUART${side}_B $quarter_out drain$side quart${side}_s $size(nup_w) $size(n_l) 1 {self-cascode upper}
}

# PMOS MIRRORS
sheet::section {PMOS MIRRORS} 1680
set full [expr {4 * $size(p_w)}]
sheet::pmos MPMIRN_A pmirn_s mirrorn vdd $full $size(p_l) 4 {takes the x1 copy of drainn}
sheet::pmos MPMIRN_B mirrorn mirrorn pmirn_s $full $size(p_l) 4 {self-cascode upper, ratio 1 for swing}
sheet::pmos MPOUTP_A poutp_s mirrorn vdd $full $size(p_l) 4 {sources drainn into outp}
sheet::pmos MPOUTP_B outp mirrorn poutp_s $full $size(p_l) 4 {self-cascode upper}
# The quarter mirror has the same W/L as a full unit but four times its area, because
# its flicker noise reaches vo through lp.
set quarter_w [expr {2 * $size(p_w)}]
set quarter_l [expr {2 * $size(p_l)}]
sheet::pmos MPMIRP_A pmirp_s mirrorp vdd $quarter_w $quarter_l 2 {takes the x1/4 copy of drainp}
sheet::pmos MPMIRP_B mirrorp mirrorp pmirp_s $quarter_w $quarter_l 2 {self-cascode upper}
sheet::pmos MPOUTN_A poutn_s mirrorp vdd $quarter_w $quarter_l 2 {sources drainp/4 into outn}
sheet::pmos MPOUTN_B outn mirrorp poutn_s $quarter_w $quarter_l 2 {self-cascode upper}

# DIVIDER
# Top plate on the bulk, bottom plate on the driven input.
sheet::section {DIVIDER} 2240
set cap "w=[sheet::number $size(cap)]u l=[sheet::number $size(cap)]u m=1"
foreach {name bulk input} {C1 bulkp inp1  C2 bulkp inp2  C3 bulkn inn1  C4 bulkn inn2} {
    sheet::two_pin cap_cmim $name $bulk $input $cap {386 fF slot, beta near 0.41 with the bulk parasitics}
}

# PSEUDO-RESISTORS
# hv pMOS pairs, anti-parallel, with gate and bulk on their own source. L 0.7u puts
# the pair's conductance at 70 C high enough against the input devices' junction
# conductance that the slot phase at f0 stays within 1 degree. L 1u gave 0.9 degrees
# of lead, L 0.5u 0.9 degrees of lag.
sheet::section {PSEUDO-RESISTORS} 2800
foreach {name bulk input} {R1 bulkp inp1  R2 bulkp inp2  R3 bulkn inn1  R4 bulkn inn2} {
    sheet::hvpmos M${name}_A $input $bulk $bulk $bulk 0.3 0.7 1 {hv off-current, 60 GOhm a pair at 70 C}
    sheet::hvpmos M${name}_B $bulk $input $input $input 0.3 0.7 1 {reverse half of the pair}
}

# SETTLE SWITCHES
# The settle switch shorts each bulk to its slot 1 input, so every loop stays closed
# and its DC balance is stored on the divider. Its gate goes to vlogic when on and to
# vss, below the bulk, when off. The n-well junction of each bulk is no device of the
# kit, so the bulks are ports and the well capacitance sits on them at the biquad level.
sheet::section {SETTLE SWITCHES} 3360
sheet::nmos MSETTLEP bulkp settle inp1 0.3 0.13 1 {short L, least leakage at VGS below 0}
sheet::nmos MSETTLEN bulkn settle inn1 0.3 0.13 1 {short L, least leakage at VGS below 0}

sheet::write [expr {$argc ? [lindex $argv 0] : [file join [file dirname [info script]] .. mimo_ota.sch]}]
