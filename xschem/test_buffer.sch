v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1240 -420 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1240 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -1240 -340 0 0 {name=p3 lab=inp}
C {opin.sym} -1220 -300 0 0 {name=p4 lab=out}
C {ipin.sym} -1240 -260 0 0 {name=p5 lab=buf_en}
C {iopin.sym} -1240 -220 0 0 {name=p6 lab=ibias}

T {ENABLE} -860 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -400 0 0 {name=MINVP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -780 -430 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -820 -400 0 0 {name=l2 sig_type=std_logic lab=buf_en}
C {lab_pin.sym} -780 -370 2 0 {name=l3 sig_type=std_logic lab=buf_en_n}
C {lab_pin.sym} -780 -400 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {L 0.13u: gate goes to 1.2 V, so the pMOS is off by 0.6 V beyond its source} -700 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -250 0 0 {name=MINVN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -780 -280 2 0 {name=l5 sig_type=std_logic lab=buf_en_n}
C {lab_pin.sym} -820 -250 0 0 {name=l6 sig_type=std_logic lab=buf_en}
C {lab_pin.sym} -780 -220 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 -250 2 0 {name=l8 sig_type=std_logic lab=vss}
T {L 0.13u: highest lv threshold, pA leakage while buf_en is low} -700 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -100 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -780 -130 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -820 -100 0 0 {name=l10 sig_type=std_logic lab=buf_en}
C {lab_pin.sym} -780 -70 2 0 {name=l11 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -780 -100 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {Small: parks the pMOS bias at vdd, only leakage flows} -700 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 50 0 0 {name=MS6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -780 20 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -820 50 0 0 {name=l14 sig_type=std_logic lab=buf_en}
C {lab_pin.sym} -780 80 2 0 {name=l15 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -780 50 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {Small: parks the cascode gates at vdd} -700 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 200 0 0 {name=MS5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} -780 170 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -820 200 0 0 {name=l18 sig_type=std_logic lab=buf_en_n}
C {lab_pin.sym} -780 230 2 0 {name=l19 sig_type=std_logic lab=head}
C {lab_pin.sym} -780 200 2 0 {name=l20 sig_type=std_logic lab=vdd}
T {W 4u: 1 to 5 mV drop at 600 nA, stacks M9 while off} -700 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 350 0 0 {name=MS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -780 320 2 0 {name=l21 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -820 350 0 0 {name=l22 sig_type=std_logic lab=buf_en_n}
C {lab_pin.sym} -780 380 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 350 2 0 {name=l24 sig_type=std_logic lab=vss}
T {L 0.13u: pA leakage on vbn while enabled} -700 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 500 0 0 {name=MS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -780 470 2 0 {name=l25 sig_type=std_logic lab=drive}
C {lab_pin.sym} -820 500 0 0 {name=l26 sig_type=std_logic lab=buf_en_n}
C {lab_pin.sym} -780 530 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 500 2 0 {name=l28 sig_type=std_logic lab=vss}
T {L 0.13u: pA leakage on the high-impedance drive node while enabled} -700 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 650 0 0 {name=MS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -780 620 2 0 {name=l29 sig_type=std_logic lab=foot}
C {lab_pin.sym} -820 650 0 0 {name=l30 sig_type=std_logic lab=buf_en}
C {lab_pin.sym} -780 680 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 650 2 0 {name=l32 sig_type=std_logic lab=vss}
T {Gate at 1.2 V, under 1 mV drop. M8 at VGS = 0 leaks over 100 nA at 70 C, so it is stacked on this switch} -700 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 800 0 0 {name=MS7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -780 770 2 0 {name=l33 sig_type=std_logic lab=sink_foot}
C {lab_pin.sym} -820 800 0 0 {name=l34 sig_type=std_logic lab=buf_en}
C {lab_pin.sym} -780 830 2 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 800 2 0 {name=l36 sig_type=std_logic lab=vss}
T {Stacks MCS, which leaks 4 nA at 70 C with its gate at vss} -700 750 0 0 0.2 0.2 {}

T {BIAS} 0 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MB l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 20 -430 2 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l38 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -370 2 0 {name=l39 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -400 2 0 {name=l40 sig_type=std_logic lab=vdd}
T {2 fingers of 1u/2u: the 10 nA unit of every pMOS source} 100 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MBN l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 20 -280 2 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -250 0 0 {name=l42 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -220 2 0 {name=l43 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 -250 2 0 {name=l44 sig_type=std_logic lab=vdd}
T {2 units, 20 nA into MDN} 100 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MDN l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 20 -130 2 0 {name=l45 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 -100 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 -70 2 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -100 2 0 {name=l48 sig_type=std_logic lab=vss}
T {2 fingers of 1u/2u: 10 nA nMOS unit, L 2u for the nA mirror} 100 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 50 0 0 {name=MCD l=5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 20 2 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 50 0 0 {name=l50 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 80 2 0 {name=l51 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 50 2 0 {name=l52 sig_type=std_logic lab=vdd}
T {0.5u/5u at 10 nA: about 100 times the density of M5, fold nodes sit 0.11 to 0.16 V below vdd} 100 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MCS l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 170 2 0 {name=l53 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -20 200 0 0 {name=l54 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 230 2 0 {name=l55 sig_type=std_logic lab=sink_foot}
C {lab_pin.sym} 20 200 2 0 {name=l56 sig_type=std_logic lab=vss}
T {1 unit, 10 nA through MCD} 100 150 0 0 0.2 0.2 {}

T {INPUT STAGE} 600 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M3A l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.06p ad=0.76p ps=8.12u pd=5.52u}
C {lab_pin.sym} 620 -430 2 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l58 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 -370 2 0 {name=l59 sig_type=std_logic lab=fold_a}
C {lab_pin.sym} 620 -400 2 0 {name=l60 sig_type=std_logic lab=vdd}
T {4 units, 40 nA: 20 nA for the pair and 20 nA folded} 700 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -250 0 0 {name=M3B l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.06p ad=0.76p ps=8.12u pd=5.52u}
C {lab_pin.sym} 620 -280 2 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -250 0 0 {name=l62 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 -220 2 0 {name=l63 sig_type=std_logic lab=fold_b}
C {lab_pin.sym} 620 -250 2 0 {name=l64 sig_type=std_logic lab=vdd}
T {Same as M3A} 700 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M5A l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 620 -130 2 0 {name=l65 sig_type=std_logic lab=fold_a}
C {lab_pin.sym} 580 -100 0 0 {name=l66 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 620 -70 2 0 {name=l67 sig_type=std_logic lab=drive}
C {lab_pin.sym} 620 -100 2 0 {name=l68 sig_type=std_logic lab=vdd}
T {20u/1u at 20 nA: low density for a small VSG, fold pole above 2 MHz} 700 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 50 0 0 {name=M5B l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 620 20 2 0 {name=l69 sig_type=std_logic lab=fold_b}
C {lab_pin.sym} 580 50 0 0 {name=l70 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 620 80 2 0 {name=l71 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 620 50 2 0 {name=l72 sig_type=std_logic lab=vdd}
T {Same as M5A} 700 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M1 l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 620 170 2 0 {name=l73 sig_type=std_logic lab=fold_a}
C {lab_pin.sym} 580 200 0 0 {name=l74 sig_type=std_logic lab=inp}
C {lab_pin.sym} 620 230 2 0 {name=l75 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 200 2 0 {name=l76 sig_type=std_logic lab=vss}
T {24u/1u: VGS near 0.13 V at ss and 0 C leaves the tail 60 mV at vref - 100 mV. 24 um2 holds the input near 40 fF} 700 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 350 0 0 {name=M2 l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 620 320 2 0 {name=l77 sig_type=std_logic lab=fold_b}
C {lab_pin.sym} 580 350 0 0 {name=l78 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 380 2 0 {name=l79 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 350 2 0 {name=l80 sig_type=std_logic lab=vss}
T {Same as M1, gate on out closes the unity-gain loop} 700 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MT l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.06p ad=0.76p ps=8.12u pd=5.52u}
C {lab_pin.sym} 620 470 2 0 {name=l81 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 500 0 0 {name=l82 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 530 2 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 500 2 0 {name=l84 sig_type=std_logic lab=vss}
T {4 units, 40 nA tail} 700 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 650 0 0 {name=M7A l=1u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 620 620 2 0 {name=l85 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 580 650 0 0 {name=l86 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 620 680 2 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 650 2 0 {name=l88 sig_type=std_logic lab=vss}
T {1.2u/1u, one finger of M8 at 1/30 of its current, so drive rests at the mirror voltage} 700 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M7B l=1u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 620 770 2 0 {name=l89 sig_type=std_logic lab=drive}
C {lab_pin.sym} 580 800 0 0 {name=l90 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 620 830 2 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 800 2 0 {name=l92 sig_type=std_logic lab=vss}
T {Same as M7A} 700 750 0 0 0.2 0.2 {}

T {OUTPUT STAGE} 1400 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=M9 l=2u w=60u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=11.7p ad=11.4p ps=85.4u pd=82.8u}
C {lab_pin.sym} 1420 -430 2 0 {name=l93 sig_type=std_logic lab=head}
C {lab_pin.sym} 1380 -400 0 0 {name=l94 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1420 -370 2 0 {name=l95 sig_type=std_logic lab=out}
C {lab_pin.sym} 1420 -400 2 0 {name=l96 sig_type=std_logic lab=vdd}
T {60 units, near 600 nA} 1500 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -250 0 0 {name=M8 l=1u w=36u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.2p ad=6.84p ps=50.4u pd=47.4u}
C {lab_pin.sym} 1420 -280 2 0 {name=l97 sig_type=std_logic lab=out}
C {lab_pin.sym} 1380 -250 0 0 {name=l98 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1420 -220 2 0 {name=l99 sig_type=std_logic lab=foot}
C {lab_pin.sym} 1420 -250 2 0 {name=l100 sig_type=std_logic lab=vss}
T {30 x 1.2u/1u near 570 nA in weak inversion: gm near 18 uS puts the 20 pF pole above twice the loop crossing} 1500 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -50 0 0 {name=CC model=cap_cmim w=33e-6 l=33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -80 2 0 {name=l101 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1400 -20 2 0 {name=l102 sig_type=std_logic lab=out}
T {33u square, 1.64 pF: loop crossing near 55 kHz for 20 nA a side. MIM plate on drive, Metal5 plate on out} 1500 -100 0 0 0.2 0.2 {}
