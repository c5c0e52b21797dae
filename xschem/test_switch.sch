v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -160 0 0 {name=p2 lab=vss}
C {iopin.sym} -700 -120 0 0 {name=p3 lab=iinj}
C {iopin.sym} -700 -80 0 0 {name=p4 lab=bp}
C {ipin.sym} -700 -40 0 0 {name=p5 lab=inj_en}
C {iopin.sym} -700 0 0 0 {name=p6 lab=itest}

T {INJECTION MIRROR 8:1} -360 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 1 {name=MIN_A l=4u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.91p ad=0.76p ps=8.64u pd=7.04u}
T {8 units of 4 nA, wide for weak inversion and the pin pole} -120 230 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 1 {name=MIN_B l=4u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.91p ad=0.76p ps=8.64u pd=7.04u}
T {second lower half} -120 110 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 1 {name=MIN_C l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.64p ad=3.04p ps=23.64u pd=19.04u}
T {self-cascode upper, W/L 32x lower} -120 -10 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=MOUT_A l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {one unit, 1/8 of the pin current} 320 230 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=MOUT_B l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {second lower half} 320 110 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MOUT_C l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {self-cascode upper} 320 -10 0 0 0.16 0.16 {}
N -20 -30 -20 -60 {}
N -20 -60 100 -60 {}
N 100 -60 100 120 {}
N 20 0 20 240 {}
N 180 0 180 240 {}
N 20 120 180 120 {}
N -20 30 -20 90 {}
N -20 150 -20 210 {}
N -20 270 -20 320 {}
N 220 -30 220 -60 {}
N 220 30 220 90 {}
N 220 150 220 210 {}
N 220 270 220 320 {}
N -100 320 300 320 {}
N -20 0 -100 0 {}
N -20 120 -100 120 {}
N -20 240 -100 240 {}
N -100 0 -100 320 {}
N 220 0 300 0 {}
N 220 120 300 120 {}
N 220 240 300 240 {}
N 300 0 300 320 {}
C {lab_pin.sym} -20 -60 0 0 {name=l1 sig_type=std_logic lab=iinj}
C {lab_pin.sym} 220 -60 2 0 {name=l2 sig_type=std_logic lab=inject}
C {lab_pin.sym} 300 320 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_wire.sym} -20 75 0 0 {name=l4 sig_type=std_logic lab=in_s}
C {lab_wire.sym} -20 195 0 0 {name=l5 sig_type=std_logic lab=in_a}
C {lab_wire.sym} 220 75 0 1 {name=l6 sig_type=std_logic lab=out_s}
C {lab_wire.sym} 220 195 0 1 {name=l7 sig_type=std_logic lab=out_a}

T {DC CANCEL} 700 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 1 {name=MCR_A l=6u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
T {takes itest from the bank, L 6u for matching} 780 -10 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 120 0 1 {name=MCR_B l=1.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
T {self-cascode upper, W/L 8x lower} 780 110 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MCO_A l=6u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
T {1:1 copy, 4 nA into the inject node} 1220 -10 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 120 0 0 {name=MCO_B l=1.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
T {self-cascode upper} 1220 110 0 0 0.16 0.16 {}
N 800 -80 1200 -80 {}
N 880 -30 880 -80 {}
N 1120 -30 1120 -80 {}
N 880 30 880 90 {}
N 1120 30 1120 90 {}
N 880 0 800 0 {}
N 880 120 800 120 {}
N 800 -80 800 120 {}
N 1120 0 1200 0 {}
N 1120 120 1200 120 {}
N 1200 -80 1200 120 {}
N 920 0 920 120 {}
N 1080 0 1080 120 {}
N 920 120 1080 120 {}
N 880 150 880 200 {}
N 880 200 1000 200 {}
N 1000 200 1000 120 {}
N 1120 150 1120 200 {}
C {lab_pin.sym} 800 -80 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 200 0 0 {name=l9 sig_type=std_logic lab=itest}
C {lab_pin.sym} 1120 200 2 0 {name=l10 sig_type=std_logic lab=inject}
C {lab_wire.sym} 880 75 0 0 {name=l11 sig_type=std_logic lab=cr_s}
C {lab_wire.sym} 1120 75 0 1 {name=l12 sig_type=std_logic lab=co_s}

T {SWITCH AND PARK} 1560 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 120 0 0 {name=MSW_A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {minimum L, 1.2 V gate drive} 1720 110 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MSW_B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {off at VGS -bp, small junction on bp} 1720 -10 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 0 0 0 {name=MSW_C l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {pulls sw_mid to vdd when off} 2200 -10 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 480 0 0 {name=MPARK l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {minimum W, about 63 pA at VGS 0 and fast_hot} 2200 470 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 360 0 0 {name=MINV_P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {input above vdd turns it off} 1720 350 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 480 0 0 {name=MINV_N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {minimum size inverter} 1720 470 0 1 0.16 0.16 {}
N 1820 -30 1820 -60 {}
N 1820 30 1820 90 {}
N 1820 150 1820 200 {}
N 1780 0 1780 120 {}
N 1740 60 1780 60 {}
N 1820 0 1880 0 {}
N 1820 120 1880 120 {}
N 2080 30 2080 60 {}
N 1820 60 2080 60 {}
N 2080 -30 2080 -60 {}
N 2080 0 2140 0 {}
N 1820 390 1820 450 {}
N 1780 360 1780 480 {}
N 1740 420 1780 420 {}
N 1820 330 1820 300 {}
N 1820 510 1820 540 {}
N 1820 360 1880 360 {}
N 1820 480 1880 480 {}
N 1820 420 2000 420 {}
N 2000 420 2000 480 {}
N 2000 480 2040 480 {}
N 2080 450 2080 400 {}
N 2080 510 2080 540 {}
N 2080 480 2140 480 {}
C {lab_pin.sym} 1820 -60 2 0 {name=l13 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1820 200 2 0 {name=l14 sig_type=std_logic lab=inject}
C {lab_pin.sym} 1740 60 0 0 {name=l15 sig_type=std_logic lab=inj_en}
C {lab_pin.sym} 1880 0 2 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 120 2 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1960 60 0 1 {name=l18 sig_type=std_logic lab=sw_mid}
C {lab_pin.sym} 2080 -60 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 0 0 0 {name=l20 sig_type=std_logic lab=inj_en}
C {lab_pin.sym} 2140 0 2 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 420 0 0 {name=l22 sig_type=std_logic lab=inj_en}
C {lab_pin.sym} 1820 300 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 540 2 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 360 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 480 2 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1940 420 0 1 {name=l27 sig_type=std_logic lab=inj_enb}
C {lab_pin.sym} 2080 400 2 0 {name=l28 sig_type=std_logic lab=iinj}
C {lab_pin.sym} 2080 540 2 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 480 2 0 {name=l30 sig_type=std_logic lab=vss}
