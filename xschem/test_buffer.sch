v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -440 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -400 0 0 {name=p3 lab=inp}
C {opin.sym} -680 -360 0 0 {name=p4 lab=out}
C {ipin.sym} -700 -320 0 0 {name=p5 lab=buf_en}
C {iopin.sym} -700 -280 0 0 {name=p6 lab=ibias}

T {ENABLE} -300 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MINVP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {L 0.13u: gate goes to 1.2 V, so the pMOS is off by 0.6 V beyond its source} -120 630 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 760 0 0 {name=MINVN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {L 0.13u: highest lv threshold, pA leakage while buf_en is low} -120 750 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 640 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {Small: parks the pMOS bias at vdd, only leakage flows} 740 630 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 640 0 0 {name=MS6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {Small: parks the cascode gates at vdd} 1340 630 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 640 0 0 {name=MS5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {W 4u: 1 to 5 mV drop at 600 nA, stacks M9 while off} 1940 630 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {L 0.13u: pA leakage on vbn while enabled} 740 890 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {L 0.13u: pA leakage on the high-impedance drive node while enabled} 1340 890 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=MS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {Gate at 1.2 V, under 1 mV drop. M8 at VGS = 0 leaks over 100 nA at 70 C, so it is stacked on this switch} 1940 890 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 900 0 0 {name=MS7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {Stacks MCS, which leaks 4 nA at 70 C with its gate at vss} 2740 890 0 0 0.16 0.16 {}
N 20 670 20 730 {}
N -20 640 -20 760 {}
N -60 700 -20 700 {}
N 20 700 100 700 {}
N 20 610 20 580 {}
N 20 790 20 820 {}
N 20 640 80 640 {}
N 20 760 80 760 {}
C {lab_pin.sym} -60 700 0 0 {name=l1 sig_type=std_logic lab=buf_en}
C {lab_pin.sym} 100 700 2 0 {name=l2 sig_type=std_logic lab=buf_en_n}
C {lab_pin.sym} 20 580 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 820 2 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 640 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 760 2 0 {name=l6 sig_type=std_logic lab=vss}
N 620 610 620 580 {}
N 620 670 620 700 {}
N 620 640 680 640 {}
C {lab_pin.sym} 620 580 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 700 2 0 {name=l8 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 580 640 0 0 {name=l9 sig_type=std_logic lab=buf_en}
C {lab_pin.sym} 680 640 2 0 {name=l10 sig_type=std_logic lab=vdd}
N 1220 610 1220 580 {}
N 1220 670 1220 700 {}
N 1220 640 1280 640 {}
C {lab_pin.sym} 1220 580 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 700 2 0 {name=l12 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1180 640 0 0 {name=l13 sig_type=std_logic lab=buf_en}
C {lab_pin.sym} 1280 640 2 0 {name=l14 sig_type=std_logic lab=vdd}
N 1820 610 1820 580 {}
N 1820 670 1820 700 {}
N 1820 640 1880 640 {}
C {lab_pin.sym} 1820 580 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 700 2 0 {name=l16 sig_type=std_logic lab=head}
C {lab_pin.sym} 1780 640 0 0 {name=l17 sig_type=std_logic lab=buf_en_n}
C {lab_pin.sym} 1880 640 2 0 {name=l18 sig_type=std_logic lab=vdd}
N 620 870 620 840 {}
N 620 930 620 960 {}
N 620 900 680 900 {}
C {lab_pin.sym} 620 840 2 0 {name=l19 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 960 2 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 900 0 0 {name=l21 sig_type=std_logic lab=buf_en_n}
C {lab_pin.sym} 680 900 2 0 {name=l22 sig_type=std_logic lab=vss}
N 1220 870 1220 840 {}
N 1220 930 1220 960 {}
N 1220 900 1280 900 {}
C {lab_pin.sym} 1220 840 2 0 {name=l23 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1220 960 2 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 900 0 0 {name=l25 sig_type=std_logic lab=buf_en_n}
C {lab_pin.sym} 1280 900 2 0 {name=l26 sig_type=std_logic lab=vss}
N 1820 870 1820 840 {}
N 1820 930 1820 960 {}
N 1820 900 1880 900 {}
C {lab_pin.sym} 1820 840 2 0 {name=l27 sig_type=std_logic lab=foot}
C {lab_pin.sym} 1820 960 2 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 900 0 0 {name=l29 sig_type=std_logic lab=buf_en}
C {lab_pin.sym} 1880 900 2 0 {name=l30 sig_type=std_logic lab=vss}
N 2620 870 2620 840 {}
N 2620 930 2620 960 {}
N 2620 900 2680 900 {}
C {lab_pin.sym} 2620 840 2 0 {name=l31 sig_type=std_logic lab=sink_foot}
C {lab_pin.sym} 2620 960 2 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 900 0 0 {name=l33 sig_type=std_logic lab=buf_en}
C {lab_pin.sym} 2680 900 2 0 {name=l34 sig_type=std_logic lab=vss}

T {BIAS} -300 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -280 0 1 {name=MB l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.38p ps=5.36u pd=2.76u}
T {2 fingers of 1u/2u: the 10 nA unit of every pMOS source} -140 -290 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -280 0 0 {name=MBN l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.38p ps=5.36u pd=2.76u}
T {2 units, 20 nA into MDN} 440 -290 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=MDN l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.38p ps=5.36u pd=2.76u}
T {2 fingers of 1u/2u: 10 nA nMOS unit, L 2u for the nA mirror} 440 230 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -280 0 0 {name=MCD l=5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {0.5u/5u at 10 nA: about 100 times the density of M5, fold nodes sit 0.11 to 0.16 V below vdd} 1040 -290 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 240 0 0 {name=MCS l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1 unit, 10 nA through MCD} 1040 230 0 0 0.16 0.16 {}
N -100 -360 1000 -360 {}
N -20 -310 -20 -360 {}
N 320 -310 320 -360 {}
N 920 -310 920 -360 {}
N 20 -280 280 -280 {}
N -20 -250 -20 -200 {}
N -20 -200 150 -200 {}
N 150 -200 150 -280 {}
N 320 -250 320 210 {}
N 280 240 280 180 {}
N 280 180 320 180 {}
N 320 100 760 100 {}
N 760 100 760 240 {}
N 760 240 880 240 {}
N 920 -250 920 210 {}
N 880 -280 880 -220 {}
N 880 -220 920 -220 {}
N 920 270 920 300 {}
N 320 270 320 320 {}
N -20 -280 -80 -280 {}
N 320 -280 380 -280 {}
N 320 240 380 240 {}
N 920 -280 980 -280 {}
N 920 240 980 240 {}
C {lab_pin.sym} -100 -360 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l36 sig_type=std_logic lab=ibias}
C {lab_wire.sym} 540 100 0 1 {name=l37 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 920 0 0 1 {name=l38 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 920 300 2 0 {name=l39 sig_type=std_logic lab=sink_foot}
C {lab_pin.sym} 320 320 2 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -280 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -280 2 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 240 2 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -280 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 240 2 0 {name=l45 sig_type=std_logic lab=vss}

T {INPUT STAGE} 1500 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -280 0 0 {name=M3A l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.06p ad=0.76p ps=8.12u pd=5.52u}
T {4 units, 40 nA: 20 nA for the pair and 20 nA folded} 2940 -290 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -280 0 1 {name=M3B l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.06p ad=0.76p ps=8.12u pd=5.52u}
T {Same as M3A} 1660 -290 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -160 0 0 {name=M5A l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.3p ad=3.8p ps=32.12u pd=21.52u}
T {20u/1u at 20 nA: low density for a small VSG, fold pole above 2 MHz} 2940 -170 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -160 0 1 {name=M5B l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.3p ad=3.8p ps=32.12u pd=21.52u}
T {Same as M5A} 1660 -170 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 1 {name=M1 l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.36p ad=4.56p ps=38.12u pd=25.52u}
T {24u/1u: VGS near 0.13 V at ss and 0 C leaves the tail 60 mV at vref - 100 mV. 24 um2 holds the input near 40 fF} 2560 -100 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M2 l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.36p ad=4.56p ps=38.12u pd=25.52u}
T {Same as M1, gate on out closes the unity-gain loop} 2040 -130 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 120 0 0 {name=MT l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.06p ad=0.76p ps=8.12u pd=5.52u}
T {4 units, 40 nA tail} 2440 110 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 240 0 1 {name=M7A l=1u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
T {1.2u/1u, one finger of M8 at 1/30 of its current, so drive rests at the mirror voltage} 1660 230 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 240 0 0 {name=M7B l=1u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
T {Same as M7A} 2940 230 0 0 0.16 0.16 {}
N 1700 -360 2900 -360 {}
N 1780 -310 1780 -360 {}
N 2820 -310 2820 -360 {}
N 1820 -280 2780 -280 {}
N 1780 -250 1780 -190 {}
N 1780 -220 2020 -220 {}
N 2020 -220 2020 -30 {}
N 2820 -250 2820 -190 {}
N 2820 -220 2580 -220 {}
N 2580 -220 2580 -30 {}
N 2020 30 2020 60 {}
N 2580 30 2580 60 {}
N 2020 60 2580 60 {}
N 2320 60 2320 90 {}
N 2320 150 2320 180 {}
N 2320 120 2380 120 {}
N 2020 0 2080 0 {}
N 2580 0 2520 0 {}
N 1780 -130 1780 210 {}
N 1820 240 2780 240 {}
N 1780 180 1880 180 {}
N 1880 180 1880 240 {}
N 2820 -130 2820 210 {}
N 1700 320 2900 320 {}
N 1780 270 1780 320 {}
N 2820 270 2820 320 {}
N 1780 -280 1720 -280 {}
N 1780 -160 1720 -160 {}
N 1780 240 1720 240 {}
N 2820 -280 2880 -280 {}
N 2820 -160 2880 -160 {}
N 2820 240 2880 240 {}
C {lab_pin.sym} 2900 -360 2 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2900 320 2 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2300 -280 0 0 {name=l48 sig_type=std_logic lab=ibias}
C {lab_wire.sym} 1900 -220 0 0 {name=l49 sig_type=std_logic lab=fold_b}
C {lab_wire.sym} 2700 -220 0 1 {name=l50 sig_type=std_logic lab=fold_a}
C {lab_pin.sym} 1820 -160 2 0 {name=l51 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2780 -160 0 0 {name=l52 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1980 0 0 0 {name=l53 sig_type=std_logic lab=out}
C {lab_pin.sym} 2620 0 2 0 {name=l54 sig_type=std_logic lab=inp}
C {lab_wire.sym} 2320 75 0 1 {name=l55 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2280 120 0 0 {name=l56 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2320 180 2 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 120 2 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 0 2 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 0 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1780 100 0 0 {name=l61 sig_type=std_logic lab=mirror}
C {lab_wire.sym} 2820 100 0 1 {name=l62 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1720 -280 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -160 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 240 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 -280 2 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 -160 2 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 240 2 0 {name=l68 sig_type=std_logic lab=vss}

T {OUTPUT STAGE} 3300 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -280 0 0 {name=M9 l=2u w=60u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=11.7p ad=11.4p ps=85.4u pd=82.8u}
T {60 units, near 600 nA} 3640 -290 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 240 0 0 {name=M8 l=1u w=36u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.2p ad=6.84p ps=50.4u pd=47.4u}
T {30 x 1.2u/1u near 570 nA in weak inversion: gm near 18 uS puts the 20 pF pole above twice the loop crossing} 3640 230 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 3300 -40 0 0 {name=CC model=cap_cmim w=33e-6 l=33e-6 m=1 spiceprefix=X}
T {33u square, 1.64 pF: loop crossing near 55 kHz for 20 nA a side. MIM plate on drive, Metal5 plate on out} 2880 60 0 0 0.16 0.16 {}
N 3520 -310 3520 -340 {}
N 3520 -250 3520 210 {}
N 3300 -10 3300 20 {}
N 3300 20 3520 20 {}
N 3520 20 3600 20 {}
N 2820 -100 3420 -100 {}
N 3300 -100 3300 -70 {}
N 3420 -100 3420 240 {}
N 3420 240 3480 240 {}
N 3520 270 3520 300 {}
N 3520 -280 3580 -280 {}
N 3520 240 3580 240 {}
C {lab_pin.sym} 3520 -340 2 0 {name=l69 sig_type=std_logic lab=head}
C {lab_pin.sym} 3480 -280 0 0 {name=l70 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3600 20 2 0 {name=l71 sig_type=std_logic lab=out}
C {lab_pin.sym} 3520 300 2 0 {name=l72 sig_type=std_logic lab=foot}
C {lab_pin.sym} 3580 -280 2 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 240 2 0 {name=l74 sig_type=std_logic lab=vss}
