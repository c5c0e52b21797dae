source [file join [file dirname [info script]] sheet.tcl]

# UNIT SIZES
array set size {
    nb_w 0.5  nb_l 4.0
    nt_w 2.0  nt_l 1.0
    pb_w 1.5  pb_l 6.0
    pt_w 3.0  pt_l 1.5
}

sheet::start xschem/gen/test_switch.tcl

# PORTS
set y 0
foreach {kind net} {iopin vdd  iopin vss  iopin iinj  iopin bp  ipin inj_en  iopin itest} {
    sheet::port $kind $net -400 $y
    incr y 40
}

# INJECTION MIRROR 8:1
sheet::section {INJECTION MIRROR 8:1} 0
set lower [expr {8 * $size(nb_w)}]
set upper [expr {8 * $size(nt_w)}]
sheet::nmos MIN_A in_a iinj vss $lower $size(nb_l) 8 {8 units of 4 nA, wide for weak inversion and the pin pole}
sheet::nmos MIN_B in_s iinj in_a $lower $size(nb_l) 8 {second lower half}
sheet::nmos MIN_C iinj iinj in_s $upper $size(nt_l) 8 {self-cascode upper, W/L 32x lower}
sheet::nmos MOUT_A out_a iinj vss $size(nb_w) $size(nb_l) 1 {one unit, 1/8 of the pin current}
sheet::nmos MOUT_B out_s iinj out_a $size(nb_w) $size(nb_l) 1 {second lower half}
sheet::nmos MOUT_C inject iinj out_s $size(nt_w) $size(nt_l) 1 {self-cascode upper}

# DC CANCEL
sheet::section {DC CANCEL} 560
sheet::pmos MCR_A cr_s itest vdd $size(pb_w) $size(pb_l) 1 {takes itest from the bank, L 6u for matching}
sheet::pmos MCR_B itest itest cr_s $size(pt_w) $size(pt_l) 1 {self-cascode upper, W/L 8x lower}
sheet::pmos MCO_A co_s itest vdd $size(pb_w) $size(pb_l) 1 {1:1 copy, 4 nA into the inject node}
sheet::pmos MCO_B inject itest co_s $size(pt_w) $size(pt_l) 1 {self-cascode upper}

# SWITCH AND PARK
sheet::section {SWITCH AND PARK} 1120
sheet::nmos MSW_A sw_mid inj_en inject 0.3 0.13 1 {minimum L, 1.2 V gate drive}
sheet::nmos MSW_B bp inj_en sw_mid 0.3 0.13 1 {off at VGS -bp, small junction on bp}
sheet::pmos MSW_C sw_mid inj_en vdd 0.15 1.0 1 {pulls sw_mid to vdd when off}
sheet::nmos MPARK iinj inj_enb vss 0.15 0.13 1 {minimum W, about 63 pA at VGS 0 and fast_hot}
sheet::pmos MINV_P inj_enb inj_en vdd 0.3 0.13 1 {input above vdd turns it off}
sheet::nmos MINV_N inj_enb inj_en vss 0.15 0.13 1 {minimum size inverter}

sheet::write [expr {$argc ? [lindex $argv 0] : [file join [file dirname [info script]] .. test_switch.sch]}]
