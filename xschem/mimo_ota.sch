v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -520 0 0 {name=p3 lab=inp1}
C {ipin.sym} -200 -480 0 0 {name=p4 lab=inp2}
C {ipin.sym} -200 -440 0 0 {name=p5 lab=inn1}
C {ipin.sym} -200 -400 0 0 {name=p6 lab=inn2}
C {opin.sym} -200 -360 0 0 {name=p7 lab=outp}
C {opin.sym} -200 -320 0 0 {name=p8 lab=outn}
C {iopin.sym} -200 -280 0 0 {name=p9 lab=iset}
C {ipin.sym} -200 -240 0 0 {name=p10 lab=vb}
C {ipin.sym} -200 -200 0 0 {name=p11 lab=settle}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M20 l=10u w=14u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.96p ad=2.96p ps=18.96u pd=18.96u}
C {lab_pin.sym} 20 30 2 0 {name=l1 sig_type=std_logic lab=xset}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=iset}
C {lab_pin.sym} 20 -30 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {iset diode, L 10u for tail noise and matching} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M21 l=10u w=14u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.96p ad=2.96p ps=18.96u pd=18.96u}
C {lab_pin.sym} 440 30 2 0 {name=l5 sig_type=std_logic lab=iset}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=iset}
C {lab_pin.sym} 440 -30 2 0 {name=l7 sig_type=std_logic lab=xset}
C {lab_pin.sym} 440 0 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {self-cascode ratio 1} 490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=M3 l=10u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.4p ad=3.8p ps=28.4u pd=23.8u}
C {lab_pin.sym} 860 30 2 0 {name=l9 sig_type=std_logic lab=xtailp}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=iset}
C {lab_pin.sym} 860 -30 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 0 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {tail, 10:7 fingers give the gain from iset} 910 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=M4 l=10u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.4p ad=3.8p ps=28.4u pd=23.8u}
C {lab_pin.sym} 1280 30 2 0 {name=l13 sig_type=std_logic lab=sourcep}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=iset}
C {lab_pin.sym} 1280 -30 2 0 {name=l15 sig_type=std_logic lab=xtailp}
C {lab_pin.sym} 1280 0 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {ratio 1 keeps the tail saturated at 5 UT} 1330 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M5 l=10u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.4p ad=3.8p ps=28.4u pd=23.8u}
C {lab_pin.sym} 20 190 2 0 {name=l17 sig_type=std_logic lab=xtailn}
C {lab_pin.sym} -20 160 0 0 {name=l18 sig_type=std_logic lab=iset}
C {lab_pin.sym} 20 130 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 160 2 0 {name=l20 sig_type=std_logic lab=vdd}
T {tail, same as M3} 70 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 160 0 0 {name=M6 l=10u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.4p ad=3.8p ps=28.4u pd=23.8u}
C {lab_pin.sym} 440 190 2 0 {name=l21 sig_type=std_logic lab=sourcen}
C {lab_pin.sym} 400 160 0 0 {name=l22 sig_type=std_logic lab=iset}
C {lab_pin.sym} 440 130 2 0 {name=l23 sig_type=std_logic lab=xtailn}
C {lab_pin.sym} 440 160 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {same as M4} 490 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 160 0 0 {name=M1 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 860 190 2 0 {name=l25 sig_type=std_logic lab=drainp}
C {lab_pin.sym} 820 160 0 0 {name=l26 sig_type=std_logic lab=vb}
C {lab_pin.sym} 860 130 2 0 {name=l27 sig_type=std_logic lab=sourcep}
C {lab_pin.sym} 860 160 2 0 {name=l28 sig_type=std_logic lab=bulkp}
T {input, weak inversion, small well keeps beta up} 910 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 160 0 0 {name=M2 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 1280 190 2 0 {name=l29 sig_type=std_logic lab=drainn}
C {lab_pin.sym} 1240 160 0 0 {name=l30 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1280 130 2 0 {name=l31 sig_type=std_logic lab=sourcen}
C {lab_pin.sym} 1280 160 2 0 {name=l32 sig_type=std_logic lab=bulkn}
T {input, same as M1} 1330 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M11 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 350 2 0 {name=l33 sig_type=std_logic lab=sourcen}
C {lab_pin.sym} -20 320 0 0 {name=l34 sig_type=std_logic lab=vb}
C {lab_pin.sym} 20 290 2 0 {name=l35 sig_type=std_logic lab=sourcep}
C {lab_pin.sym} 20 320 2 0 {name=l36 sig_type=std_logic lab=bulkp}
T {KJ partner, half of M1 (m = 0.5)} 70 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 320 0 0 {name=M12 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 440 350 2 0 {name=l37 sig_type=std_logic lab=sourcep}
C {lab_pin.sym} 400 320 0 0 {name=l38 sig_type=std_logic lab=vb}
C {lab_pin.sym} 440 290 2 0 {name=l39 sig_type=std_logic lab=sourcen}
C {lab_pin.sym} 440 320 2 0 {name=l40 sig_type=std_logic lab=bulkn}
T {KJ partner, half of M2} 490 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 320 0 0 {name=MNP1 l=20u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.06p ad=0.76p ps=8.12u pd=5.52u}
C {lab_pin.sym} 860 290 2 0 {name=l41 sig_type=std_logic lab=xdiodep}
C {lab_pin.sym} 820 320 0 0 {name=l42 sig_type=std_logic lab=drainp}
C {lab_pin.sym} 860 350 2 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 320 2 0 {name=l44 sig_type=std_logic lab=vss}
T {nMOS diode, L 20u holds the VGS = 0 leakage down} 910 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 320 0 0 {name=MNP2 l=20u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.06p ad=0.76p ps=8.12u pd=5.52u}
C {lab_pin.sym} 1280 290 2 0 {name=l45 sig_type=std_logic lab=drainp}
C {lab_pin.sym} 1240 320 0 0 {name=l46 sig_type=std_logic lab=drainp}
C {lab_pin.sym} 1280 350 2 0 {name=l47 sig_type=std_logic lab=xdiodep}
C {lab_pin.sym} 1280 320 2 0 {name=l48 sig_type=std_logic lab=vss}
T {self-cascode ratio 1} 1330 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MNP3 l=20u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.06p ad=0.76p ps=8.12u pd=5.52u}
C {lab_pin.sym} 20 450 2 0 {name=l49 sig_type=std_logic lab=xfullp}
C {lab_pin.sym} -20 480 0 0 {name=l50 sig_type=std_logic lab=drainp}
C {lab_pin.sym} 20 510 2 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 480 2 0 {name=l52 sig_type=std_logic lab=vss}
T {x1 output} 70 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 480 0 0 {name=MNP4 l=20u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.06p ad=0.76p ps=8.12u pd=5.52u}
C {lab_pin.sym} 440 450 2 0 {name=l53 sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 480 0 0 {name=l54 sig_type=std_logic lab=drainp}
C {lab_pin.sym} 440 510 2 0 {name=l55 sig_type=std_logic lab=xfullp}
C {lab_pin.sym} 440 480 2 0 {name=l56 sig_type=std_logic lab=vss}
T {ratio 1 for swing at 0.55 V} 490 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 480 0 0 {name=MNP5 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 860 450 2 0 {name=l57 sig_type=std_logic lab=xquarterp}
C {lab_pin.sym} 820 480 0 0 {name=l58 sig_type=std_logic lab=drainp}
C {lab_pin.sym} 860 510 2 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 480 2 0 {name=l60 sig_type=std_logic lab=vss}
T {x1/4 output, one finger of four} 910 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 480 0 0 {name=MNP6 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1280 450 2 0 {name=l61 sig_type=std_logic lab=mirrorp}
C {lab_pin.sym} 1240 480 0 0 {name=l62 sig_type=std_logic lab=drainp}
C {lab_pin.sym} 1280 510 2 0 {name=l63 sig_type=std_logic lab=xquarterp}
C {lab_pin.sym} 1280 480 2 0 {name=l64 sig_type=std_logic lab=vss}
T {ratio 1} 1330 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MNN1 l=20u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.06p ad=0.76p ps=8.12u pd=5.52u}
C {lab_pin.sym} 20 610 2 0 {name=l65 sig_type=std_logic lab=xdioden}
C {lab_pin.sym} -20 640 0 0 {name=l66 sig_type=std_logic lab=drainn}
C {lab_pin.sym} 20 670 2 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 640 2 0 {name=l68 sig_type=std_logic lab=vss}
T {nMOS diode, L 20u holds the VGS = 0 leakage down} 70 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 640 0 0 {name=MNN2 l=20u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.06p ad=0.76p ps=8.12u pd=5.52u}
C {lab_pin.sym} 440 610 2 0 {name=l69 sig_type=std_logic lab=drainn}
C {lab_pin.sym} 400 640 0 0 {name=l70 sig_type=std_logic lab=drainn}
C {lab_pin.sym} 440 670 2 0 {name=l71 sig_type=std_logic lab=xdioden}
C {lab_pin.sym} 440 640 2 0 {name=l72 sig_type=std_logic lab=vss}
T {self-cascode ratio 1} 490 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 640 0 0 {name=MNN3 l=20u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.06p ad=0.76p ps=8.12u pd=5.52u}
C {lab_pin.sym} 860 610 2 0 {name=l73 sig_type=std_logic lab=xfulln}
C {lab_pin.sym} 820 640 0 0 {name=l74 sig_type=std_logic lab=drainn}
C {lab_pin.sym} 860 670 2 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 640 2 0 {name=l76 sig_type=std_logic lab=vss}
T {x1 output} 910 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 640 0 0 {name=MNN4 l=20u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.06p ad=0.76p ps=8.12u pd=5.52u}
C {lab_pin.sym} 1280 610 2 0 {name=l77 sig_type=std_logic lab=mirrorn}
C {lab_pin.sym} 1240 640 0 0 {name=l78 sig_type=std_logic lab=drainn}
C {lab_pin.sym} 1280 670 2 0 {name=l79 sig_type=std_logic lab=xfulln}
C {lab_pin.sym} 1280 640 2 0 {name=l80 sig_type=std_logic lab=vss}
T {ratio 1 for swing at 0.55 V} 1330 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNN5 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 770 2 0 {name=l81 sig_type=std_logic lab=xquartern}
C {lab_pin.sym} -20 800 0 0 {name=l82 sig_type=std_logic lab=drainn}
C {lab_pin.sym} 20 830 2 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 2 0 {name=l84 sig_type=std_logic lab=vss}
T {x1/4 output, one finger of four} 70 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 800 0 0 {name=MNN6 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 440 770 2 0 {name=l85 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 800 0 0 {name=l86 sig_type=std_logic lab=drainn}
C {lab_pin.sym} 440 830 2 0 {name=l87 sig_type=std_logic lab=xquartern}
C {lab_pin.sym} 440 800 2 0 {name=l88 sig_type=std_logic lab=vss}
T {ratio 1} 490 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 800 0 0 {name=MP1 l=10u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {lab_pin.sym} 860 830 2 0 {name=l89 sig_type=std_logic lab=xmirrorn}
C {lab_pin.sym} 820 800 0 0 {name=l90 sig_type=std_logic lab=mirrorn}
C {lab_pin.sym} 860 770 2 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 800 2 0 {name=l92 sig_type=std_logic lab=vdd}
T {pMOS diode for outp, long for flicker} 910 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 800 0 0 {name=MP2 l=10u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {lab_pin.sym} 1280 830 2 0 {name=l93 sig_type=std_logic lab=mirrorn}
C {lab_pin.sym} 1240 800 0 0 {name=l94 sig_type=std_logic lab=mirrorn}
C {lab_pin.sym} 1280 770 2 0 {name=l95 sig_type=std_logic lab=xmirrorn}
C {lab_pin.sym} 1280 800 2 0 {name=l96 sig_type=std_logic lab=vdd}
T {self-cascode ratio 1} 1330 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MP3 l=10u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {lab_pin.sym} 20 990 2 0 {name=l97 sig_type=std_logic lab=xoutp}
C {lab_pin.sym} -20 960 0 0 {name=l98 sig_type=std_logic lab=mirrorn}
C {lab_pin.sym} 20 930 2 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 960 2 0 {name=l100 sig_type=std_logic lab=vdd}
T {outp source, x1} 70 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 960 0 0 {name=MP4 l=10u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {lab_pin.sym} 440 990 2 0 {name=l101 sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 960 0 0 {name=l102 sig_type=std_logic lab=mirrorn}
C {lab_pin.sym} 440 930 2 0 {name=l103 sig_type=std_logic lab=xoutp}
C {lab_pin.sym} 440 960 2 0 {name=l104 sig_type=std_logic lab=vdd}
T {ratio 1 for swing} 490 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 960 0 0 {name=MP5 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 860 990 2 0 {name=l105 sig_type=std_logic lab=xmirrorp}
C {lab_pin.sym} 820 960 0 0 {name=l106 sig_type=std_logic lab=mirrorp}
C {lab_pin.sym} 860 930 2 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 960 2 0 {name=l108 sig_type=std_logic lab=vdd}
T {quarter-current diode for outn} 910 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 960 0 0 {name=MP6 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1280 990 2 0 {name=l109 sig_type=std_logic lab=mirrorp}
C {lab_pin.sym} 1240 960 0 0 {name=l110 sig_type=std_logic lab=mirrorp}
C {lab_pin.sym} 1280 930 2 0 {name=l111 sig_type=std_logic lab=xmirrorp}
C {lab_pin.sym} 1280 960 2 0 {name=l112 sig_type=std_logic lab=vdd}
T {self-cascode ratio 1} 1330 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MP7 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 1150 2 0 {name=l113 sig_type=std_logic lab=xoutn}
C {lab_pin.sym} -20 1120 0 0 {name=l114 sig_type=std_logic lab=mirrorp}
C {lab_pin.sym} 20 1090 2 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1120 2 0 {name=l116 sig_type=std_logic lab=vdd}
T {outn source, same density} 70 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1120 0 0 {name=MP8 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 440 1150 2 0 {name=l117 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 1120 0 0 {name=l118 sig_type=std_logic lab=mirrorp}
C {lab_pin.sym} 440 1090 2 0 {name=l119 sig_type=std_logic lab=xoutn}
C {lab_pin.sym} 440 1120 2 0 {name=l120 sig_type=std_logic lab=vdd}
T {ratio 1 for swing} 490 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1120 0 0 {name=MR11 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 860 1150 2 0 {name=l121 sig_type=std_logic lab=inp1}
C {lab_pin.sym} 820 1120 0 0 {name=l122 sig_type=std_logic lab=bulkp}
C {lab_pin.sym} 860 1090 2 0 {name=l123 sig_type=std_logic lab=bulkp}
C {lab_pin.sym} 860 1120 2 0 {name=l124 sig_type=std_logic lab=bulkp}
T {hv pseudo-resistor, low leakage} 910 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1120 0 0 {name=MR12 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1280 1150 2 0 {name=l125 sig_type=std_logic lab=bulkp}
C {lab_pin.sym} 1240 1120 0 0 {name=l126 sig_type=std_logic lab=inp1}
C {lab_pin.sym} 1280 1090 2 0 {name=l127 sig_type=std_logic lab=inp1}
C {lab_pin.sym} 1280 1120 2 0 {name=l128 sig_type=std_logic lab=inp1}
T {anti-parallel partner} 1330 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1280 0 0 {name=MR21 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 1310 2 0 {name=l129 sig_type=std_logic lab=inp2}
C {lab_pin.sym} -20 1280 0 0 {name=l130 sig_type=std_logic lab=bulkp}
C {lab_pin.sym} 20 1250 2 0 {name=l131 sig_type=std_logic lab=bulkp}
C {lab_pin.sym} 20 1280 2 0 {name=l132 sig_type=std_logic lab=bulkp}
T {hv pseudo-resistor, low leakage} 70 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1280 0 0 {name=MR22 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 440 1310 2 0 {name=l133 sig_type=std_logic lab=bulkp}
C {lab_pin.sym} 400 1280 0 0 {name=l134 sig_type=std_logic lab=inp2}
C {lab_pin.sym} 440 1250 2 0 {name=l135 sig_type=std_logic lab=inp2}
C {lab_pin.sym} 440 1280 2 0 {name=l136 sig_type=std_logic lab=inp2}
T {anti-parallel partner} 490 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1280 0 0 {name=MR31 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 860 1310 2 0 {name=l137 sig_type=std_logic lab=inn1}
C {lab_pin.sym} 820 1280 0 0 {name=l138 sig_type=std_logic lab=bulkn}
C {lab_pin.sym} 860 1250 2 0 {name=l139 sig_type=std_logic lab=bulkn}
C {lab_pin.sym} 860 1280 2 0 {name=l140 sig_type=std_logic lab=bulkn}
T {hv pseudo-resistor, low leakage} 910 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1280 0 0 {name=MR32 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1280 1310 2 0 {name=l141 sig_type=std_logic lab=bulkn}
C {lab_pin.sym} 1240 1280 0 0 {name=l142 sig_type=std_logic lab=inn1}
C {lab_pin.sym} 1280 1250 2 0 {name=l143 sig_type=std_logic lab=inn1}
C {lab_pin.sym} 1280 1280 2 0 {name=l144 sig_type=std_logic lab=inn1}
T {anti-parallel partner} 1330 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1440 0 0 {name=MR41 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 1470 2 0 {name=l145 sig_type=std_logic lab=inn2}
C {lab_pin.sym} -20 1440 0 0 {name=l146 sig_type=std_logic lab=bulkn}
C {lab_pin.sym} 20 1410 2 0 {name=l147 sig_type=std_logic lab=bulkn}
C {lab_pin.sym} 20 1440 2 0 {name=l148 sig_type=std_logic lab=bulkn}
T {hv pseudo-resistor, low leakage} 70 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1440 0 0 {name=MR42 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 440 1470 2 0 {name=l149 sig_type=std_logic lab=bulkn}
C {lab_pin.sym} 400 1440 0 0 {name=l150 sig_type=std_logic lab=inn2}
C {lab_pin.sym} 440 1410 2 0 {name=l151 sig_type=std_logic lab=inn2}
C {lab_pin.sym} 440 1440 2 0 {name=l152 sig_type=std_logic lab=inn2}
T {anti-parallel partner} 490 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1440 0 0 {name=MS1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 860 1410 2 0 {name=l153 sig_type=std_logic lab=bulkp}
C {lab_pin.sym} 820 1440 0 0 {name=l154 sig_type=std_logic lab=settle}
C {lab_pin.sym} 860 1470 2 0 {name=l155 sig_type=std_logic lab=inp1}
C {lab_pin.sym} 860 1440 2 0 {name=l156 sig_type=std_logic lab=vss}
T {settle switch, off at VGS = -vref} 910 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1440 0 0 {name=MS2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1280 1410 2 0 {name=l157 sig_type=std_logic lab=bulkn}
C {lab_pin.sym} 1240 1440 0 0 {name=l158 sig_type=std_logic lab=settle}
C {lab_pin.sym} 1280 1470 2 0 {name=l159 sig_type=std_logic lab=inn1}
C {lab_pin.sym} 1280 1440 2 0 {name=l160 sig_type=std_logic lab=vss}
T {settle switch, same as MS1} 1330 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1760 0 0 {name=C1 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1730 2 0 {name=l161 sig_type=std_logic lab=bulkp}
C {lab_pin.sym} 0 1790 2 0 {name=l162 sig_type=std_logic lab=inp1}
T {slot capacitor, top plate on the bulk} 70 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1760 0 0 {name=C2 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 420 1730 2 0 {name=l163 sig_type=std_logic lab=bulkp}
C {lab_pin.sym} 420 1790 2 0 {name=l164 sig_type=std_logic lab=inp2}
T {slot capacitor, top plate on the bulk} 490 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1760 0 0 {name=C3 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 840 1730 2 0 {name=l165 sig_type=std_logic lab=bulkn}
C {lab_pin.sym} 840 1790 2 0 {name=l166 sig_type=std_logic lab=inn1}
T {slot capacitor, top plate on the bulk} 910 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1760 0 0 {name=C4 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1730 2 0 {name=l167 sig_type=std_logic lab=bulkn}
C {lab_pin.sym} 1260 1790 2 0 {name=l168 sig_type=std_logic lab=inn2}
T {slot capacitor, top plate on the bulk} 1330 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/dpantenna.sym} 0 1920 0 0 {name=D1 model=dpantenna l=7u w=7u spiceprefix=X}
C {lab_pin.sym} 0 1950 2 0 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 1890 2 0 {name=l170 sig_type=std_logic lab=bulkp}
T {n-well to substrate, about 40 fF for the drawn well. dpantenna, because the dantenna card leaks 40 pA at 0.1 V reverse} 70 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/dpantenna.sym} 420 1920 0 0 {name=D2 model=dpantenna l=7u w=7u spiceprefix=X}
C {lab_pin.sym} 420 1950 2 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1890 2 0 {name=l172 sig_type=std_logic lab=bulkn}
T {n-well to substrate, about 40 fF for the drawn well. dpantenna, because the dantenna card leaks 40 pA at 0.1 V reverse} 490 1910 0 0 0.2 0.2 {}
