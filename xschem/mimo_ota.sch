v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1000 -520 0 0 {name=p2 lab=vss}
C {ipin.sym} -1000 -480 0 0 {name=p3 lab=inp1}
C {ipin.sym} -1000 -440 0 0 {name=p4 lab=inp2}
C {ipin.sym} -1000 -400 0 0 {name=p5 lab=inn1}
C {ipin.sym} -1000 -360 0 0 {name=p6 lab=inn2}
C {opin.sym} -980 -320 0 0 {name=p7 lab=outp}
C {opin.sym} -980 -280 0 0 {name=p8 lab=outn}
C {iopin.sym} -1000 -240 0 0 {name=p9 lab=iset}
C {ipin.sym} -1000 -200 0 0 {name=p10 lab=vb}
C {ipin.sym} -1000 -160 0 0 {name=p11 lab=settle}
C {iopin.sym} -1000 -120 0 0 {name=p12 lab=bulkp}
C {iopin.sym} -1000 -80 0 0 {name=p13 lab=bulkn}

T {ISET DIODE, TAILS AND KJ PAIR} -300 -640 0 0 0.3 0.3 {}
T {Each input device shares its n-well, and so its bulk, with its KJ partner.} -300 -600 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -420 0 1 {name=MSET_A l=10u w=18u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.72p ad=3.72p ps=23.72u pd=23.72u}
T {one Iset from the bank, L 10u for matching} -140 -430 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -280 0 1 {name=MSET_B l=10u w=18u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.72p ad=3.72p ps=23.72u pd=23.72u}
T {self-cascode upper, ratio 1} -140 -290 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -420 0 0 {name=MTAILp_A l=10u w=28u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.92p ad=5.32p ps=37.92u pd=33.32u}
T {tail 1.56 Iset, up from 1.5 for the gmb lost with the smaller source-bulk bias} 440 -430 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -280 0 0 {name=MTAILp_B l=10u w=28u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.92p ad=5.32p ps=37.92u pd=33.32u}
T {self-cascode upper} 440 -290 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -420 0 0 {name=MTAILn_A l=10u w=28u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.92p ad=5.32p ps=37.92u pd=33.32u}
T {tail 1.56 Iset, up from 1.5 for the gmb lost with the smaller source-bulk bias} 1240 -430 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -280 0 0 {name=MTAILn_B l=10u w=28u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.92p ad=5.32p ps=37.92u pd=33.32u}
T {self-cascode upper} 1240 -290 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MINP l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
T {same density as the bank replica of vb} 200 -40 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=MKJP l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
T {KJ partner at m = 0.5} 480 130 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MINN l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
T {L 2u keeps the body factor and the matching} 1260 -10 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 0 0 1 {name=MKJN l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
T {KJ partner at m = 0.5} 740 130 0 0 0.16 0.16 {}
N -100 -500 1200 -500 {}
N -20 -450 -20 -500 {}
N 320 -450 320 -500 {}
N 1120 -450 1120 -500 {}
N -20 -390 -20 -310 {}
N 320 -390 320 -310 {}
N 1120 -390 1120 -310 {}
N 20 -420 20 -280 {}
N 280 -420 280 -280 {}
N 1080 -420 1080 -280 {}
N 20 -350 280 -350 {}
N 280 -350 1080 -350 {}
N -20 -250 -20 -200 {}
N -20 -200 140 -200 {}
N 140 -200 140 -350 {}
N -20 -420 -80 -420 {}
N -20 -280 -80 -280 {}
N 320 -420 380 -420 {}
N 320 -280 380 -280 {}
N 1120 -420 1180 -420 {}
N 1120 -280 1180 -280 {}
N 320 -250 320 -30 {}
N 320 -60 580 -60 {}
N 580 -60 580 -30 {}
N 1120 -250 1120 -30 {}
N 840 -60 1120 -60 {}
N 840 -60 840 -30 {}
N 580 30 580 70 {}
N 580 70 960 70 {}
N 960 70 960 -60 {}
N 840 30 840 110 {}
N 840 110 460 110 {}
N 460 110 460 -60 {}
N 320 0 380 0 {}
N 580 0 640 0 {}
N 840 0 780 0 {}
N 1120 0 1180 0 {}
C {lab_pin.sym} -100 -500 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=iset}
C {lab_wire.sym} -20 -320 0 0 {name=l3 sig_type=std_logic lab=set_s}
C {lab_wire.sym} 320 -320 0 1 {name=l4 sig_type=std_logic lab=tailp_s}
C {lab_wire.sym} 1120 -320 0 1 {name=l5 sig_type=std_logic lab=tailn_s}
C {lab_pin.sym} -80 -420 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -280 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -420 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -280 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -420 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -280 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 400 -60 0 0 {name=l12 sig_type=std_logic lab=sourcep}
C {lab_wire.sym} 1040 -60 0 1 {name=l13 sig_type=std_logic lab=sourcen}
C {lab_pin.sym} 280 0 0 0 {name=l14 sig_type=std_logic lab=vb}
C {lab_pin.sym} 540 0 0 0 {name=l15 sig_type=std_logic lab=vb}
C {lab_pin.sym} 880 0 2 0 {name=l16 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1080 0 0 0 {name=l17 sig_type=std_logic lab=vb}
C {lab_pin.sym} 380 0 2 0 {name=l18 sig_type=std_logic lab=bulkp}
C {lab_pin.sym} 640 0 2 0 {name=l19 sig_type=std_logic lab=bulkp}
C {lab_pin.sym} 780 0 0 0 {name=l20 sig_type=std_logic lab=bulkn}
C {lab_pin.sym} 1180 0 2 0 {name=l21 sig_type=std_logic lab=bulkn}

T {NMOS MIRRORS} -700 360 0 0 0.3 0.3 {}
T {The upper device is 8 times wider than the lower one. A ratio of 1 gave 7 nS of
output conductance at 30 nA, which halves Q through the lp and bp nodes.} -700 400 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 660 0 0 {name=MDIODEp_A l=20u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.06p ad=0.76p ps=8.12u pd=5.52u}
T {pair load, four units} 440 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=MDIODEp_B l=20u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.48p ad=6.08p ps=50.12u pd=33.52u}
T {self-cascode upper, W/L 8 times the lower} 440 510 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 1 {name=MFULLp_A l=20u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.06p ad=0.76p ps=8.12u pd=5.52u}
T {x1 copy} -140 650 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 1 {name=MFULLp_B l=20u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.48p ad=6.08p ps=50.12u pd=33.52u}
T {0.9 nS at 30 nA, out to 0.18 V} -140 510 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 660 0 1 {name=MQUARTp_A l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {x1/4 copy, one unit} -660 650 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 520 0 1 {name=MQUARTp_B l=20u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
T {self-cascode upper} -660 510 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 660 0 1 {name=MDIODEn_A l=20u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.06p ad=0.76p ps=8.12u pd=5.52u}
T {pair load, four units} 960 650 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 520 0 1 {name=MDIODEn_B l=20u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.48p ad=6.08p ps=50.12u pd=33.52u}
T {self-cascode upper, W/L 8 times the lower} 960 510 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 660 0 0 {name=MFULLn_A l=20u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.06p ad=0.76p ps=8.12u pd=5.52u}
T {x1 copy} 1540 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 520 0 0 {name=MFULLn_B l=20u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.48p ad=6.08p ps=50.12u pd=33.52u}
T {0.9 nS at 30 nA, out to 0.18 V} 1540 510 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 660 0 0 {name=MQUARTn_A l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {x1/4 copy, one unit} 2040 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 520 0 0 {name=MQUARTn_B l=20u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
T {self-cascode upper} 2040 510 0 0 0.16 0.16 {}
N 320 30 320 490 {}
N 320 440 280 440 {}
N 280 440 280 520 {}
N 280 520 280 660 {}
N 20 520 20 660 {}
N -480 520 -480 660 {}
N -480 590 20 590 {}
N 20 590 280 590 {}
N 320 550 320 630 {}
N -20 550 -20 630 {}
N -520 550 -520 630 {}
N 320 690 320 740 {}
N -20 690 -20 740 {}
N -520 690 -520 740 {}
N -20 490 -20 450 {}
N -520 490 -520 450 {}
N 320 520 380 520 {}
N 320 660 380 660 {}
N -20 520 -80 520 {}
N -20 660 -80 660 {}
N -520 520 -580 520 {}
N -520 660 -580 660 {}
N 1120 30 1120 520 {}
N 1080 490 1080 440 {}
N 1080 440 1120 440 {}
N 1120 520 1120 660 {}
N 1380 520 1380 660 {}
N 1880 520 1880 660 {}
N 1120 590 1380 590 {}
N 1380 590 1880 590 {}
N 1080 550 1080 630 {}
N 1420 550 1420 630 {}
N 1920 550 1920 630 {}
N 1080 690 1080 740 {}
N 1420 690 1420 740 {}
N 1920 690 1920 740 {}
N 1420 490 1420 450 {}
N 1920 490 1920 450 {}
N 1080 520 1020 520 {}
N 1080 660 1020 660 {}
N 1420 520 1480 520 {}
N 1420 660 1480 660 {}
N 1920 520 1980 520 {}
N 1920 660 1980 660 {}
N -600 740 2000 740 {}
C {lab_wire.sym} 320 300 0 1 {name=l22 sig_type=std_logic lab=drainp}
C {lab_wire.sym} 1120 300 0 1 {name=l23 sig_type=std_logic lab=drainn}
C {lab_wire.sym} 320 615 0 1 {name=l24 sig_type=std_logic lab=diodep_s}
C {lab_wire.sym} -20 615 0 0 {name=l25 sig_type=std_logic lab=fullp_s}
C {lab_wire.sym} -520 615 0 0 {name=l26 sig_type=std_logic lab=quartp_s}
C {lab_pin.sym} -20 450 2 0 {name=l27 sig_type=std_logic lab=outp}
C {lab_pin.sym} -520 450 0 0 {name=l28 sig_type=std_logic lab=mirrorp}
C {lab_pin.sym} 380 520 2 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 660 2 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 520 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 660 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 520 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 660 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1080 615 0 0 {name=l35 sig_type=std_logic lab=dioden_s}
C {lab_wire.sym} 1420 615 0 1 {name=l36 sig_type=std_logic lab=fulln_s}
C {lab_wire.sym} 1920 615 0 1 {name=l37 sig_type=std_logic lab=quartn_s}
C {lab_pin.sym} 1420 450 2 0 {name=l38 sig_type=std_logic lab=mirrorn}
C {lab_pin.sym} 1920 450 2 0 {name=l39 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1020 520 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 660 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 520 2 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 660 2 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 520 2 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 660 2 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 740 2 0 {name=l46 sig_type=std_logic lab=vss}

T {PMOS MIRRORS} 2300 -640 0 0 0.3 0.3 {}
T {The quarter mirror has the same W/L as a full unit but four times its area, because
its flicker noise reaches vo through lp.} 2300 -600 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -420 0 1 {name=MPMIRN_A l=10u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.12p ad=1.52p ps=14.12u pd=9.52u}
T {takes the x1 copy of drainn} 2460 -430 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -280 0 1 {name=MPMIRN_B l=10u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.12p ad=1.52p ps=14.12u pd=9.52u}
T {self-cascode upper, ratio 1 for swing} 2460 -290 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -420 0 0 {name=MPOUTP_A l=10u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.12p ad=1.52p ps=14.12u pd=9.52u}
T {sources drainn into outp} 3040 -430 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -280 0 0 {name=MPOUTP_B l=10u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.12p ad=1.52p ps=14.12u pd=9.52u}
T {self-cascode upper} 3040 -290 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -420 0 1 {name=MPMIRP_A l=20u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
T {takes the x1/4 copy of drainp} 3360 -430 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -280 0 1 {name=MPMIRP_B l=20u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
T {self-cascode upper} 3360 -290 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -420 0 0 {name=MPOUTN_A l=20u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
T {sources drainp/4 into outn} 3940 -430 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -280 0 0 {name=MPOUTN_B l=20u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
T {self-cascode upper} 3940 -290 0 0 0.16 0.16 {}
N 2500 -500 3900 -500 {}
N 2580 -450 2580 -500 {}
N 2920 -450 2920 -500 {}
N 3480 -450 3480 -500 {}
N 3820 -450 3820 -500 {}
N 2580 -390 2580 -310 {}
N 2920 -390 2920 -310 {}
N 3480 -390 3480 -310 {}
N 3820 -390 3820 -310 {}
N 2620 -420 2620 -280 {}
N 2880 -420 2880 -280 {}
N 3520 -420 3520 -280 {}
N 3780 -420 3780 -280 {}
N 2620 -350 2880 -350 {}
N 3520 -350 3780 -350 {}
N 2580 -250 2580 -200 {}
N 2580 -200 2750 -200 {}
N 2750 -200 2750 -350 {}
N 3480 -250 3480 -200 {}
N 3480 -200 3650 -200 {}
N 3650 -200 3650 -350 {}
N 2920 -250 2920 -200 {}
N 3820 -250 3820 -200 {}
N 2580 -420 2520 -420 {}
N 2580 -280 2520 -280 {}
N 2920 -420 2980 -420 {}
N 2920 -280 2980 -280 {}
N 3480 -420 3420 -420 {}
N 3480 -280 3420 -280 {}
N 3820 -420 3880 -420 {}
N 3820 -280 3880 -280 {}
C {lab_pin.sym} 3900 -500 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 -200 0 0 {name=l48 sig_type=std_logic lab=mirrorn}
C {lab_pin.sym} 3480 -200 0 0 {name=l49 sig_type=std_logic lab=mirrorp}
C {lab_pin.sym} 2920 -200 2 0 {name=l50 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3820 -200 2 0 {name=l51 sig_type=std_logic lab=outn}
C {lab_wire.sym} 2580 -320 0 0 {name=l52 sig_type=std_logic lab=pmirn_s}
C {lab_wire.sym} 2920 -320 0 1 {name=l53 sig_type=std_logic lab=poutp_s}
C {lab_wire.sym} 3480 -320 0 0 {name=l54 sig_type=std_logic lab=pmirp_s}
C {lab_wire.sym} 3820 -320 0 1 {name=l55 sig_type=std_logic lab=poutn_s}
C {lab_pin.sym} 2520 -420 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 -280 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 -420 2 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 -280 2 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3420 -420 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3420 -280 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3880 -420 2 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3880 -280 2 0 {name=l63 sig_type=std_logic lab=vdd}

T {DIVIDER, PSEUDO-RESISTORS AND SETTLE SWITCHES} 2300 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2600 200 0 0 {name=C1 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
T {386 fF slot, beta near 0.41 with the bulk parasitics} 2730 190 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 4400 200 0 0 {name=C2 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
T {386 fF slot, beta near 0.41 with the bulk parasitics} 4530 190 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 2600 700 0 0 {name=C3 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
T {386 fF slot, beta near 0.41 with the bulk parasitics} 2730 690 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 4400 700 0 0 {name=C4 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
T {386 fF slot, beta near 0.41 with the bulk parasitics} 4530 690 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3050 200 0 0 {name=MR1_A l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {hv off-current, L sets the spread over process} 3200 190 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 200 2 1 {name=MR1_B l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {reverse half of the pair} 3650 190 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4850 200 0 0 {name=MR2_A l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {hv off-current, L sets the spread over process} 5000 190 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 200 2 1 {name=MR2_B l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {reverse half of the pair} 5450 190 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3050 700 0 0 {name=MR3_A l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {hv off-current, L sets the spread over process} 3200 690 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 700 2 1 {name=MR3_B l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {reverse half of the pair} 3650 690 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4850 700 0 0 {name=MR4_A l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {hv off-current, L sets the spread over process} 5000 690 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 700 2 1 {name=MR4_B l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {reverse half of the pair} 5450 690 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3950 200 0 0 {name=MSETTLEP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {short L, least leakage at VGS below 0} 4100 140 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3950 700 0 0 {name=MSETTLEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {short L, least leakage at VGS below 0} 4100 640 0 0 0.16 0.16 {}
T {The divider has its top plate on the bulk and its bottom plate on the driven input.
Each pseudo-resistor is a pair of anti-parallel hv pMOS, gate and bulk on their own source.
At 70 C the input devices' junctions to their drain and tail nodes leak nearly ohmically, about
15 pS a device at every process corner, while an hv pair spreads by 12 times over process. A
bulk's DC ratio would then follow conductances and its AC ratio capacitances, a doublet that the
low codes' f0 sits on. Each slot therefore has a junction of the same kind across its capacitor
(MJ: p+ on the slot in the bulk's well), so the DC ratio follows the junctions over process and
temperature, and a dpantenna pair, without which Newton iteration loses the DC point at some
codes at 27 C and 0 C.
The settle switch shorts each bulk to its slot 1 input, so every loop stays closed and its
DC balance is stored on the divider. Its gate goes to vlogic when on and to vss, below the
bulk, when off. The n-well junction of each bulk is no device of the kit, so the bulks are
ports and the well capacitance sits on them at the biquad level.} 2500 920 0 0 0.16 0.16 {}
N 2500 100 5320 100 {}
N 2500 300 3970 300 {}
N 4400 300 5400 300 {}
N 2600 100 2600 170 {}
N 2600 230 2600 300 {}
N 3070 100 3070 170 {}
N 3070 230 3070 300 {}
N 3030 200 3010 200 {}
N 3010 200 3010 140 {}
N 3010 140 3070 140 {}
N 3070 200 3130 200 {}
N 3520 100 3520 170 {}
N 3520 230 3520 300 {}
N 3480 200 3460 200 {}
N 3460 200 3460 260 {}
N 3460 260 3520 260 {}
N 3520 200 3580 200 {}
N 3970 100 3970 170 {}
N 3970 230 3970 300 {}
N 3970 200 4030 200 {}
N 4400 100 4400 170 {}
N 4400 230 4400 300 {}
N 4870 100 4870 170 {}
N 4870 230 4870 300 {}
N 4830 200 4810 200 {}
N 4810 200 4810 140 {}
N 4810 140 4870 140 {}
N 4870 200 4930 200 {}
N 5320 100 5320 170 {}
N 5320 230 5320 300 {}
N 5280 200 5260 200 {}
N 5260 200 5260 260 {}
N 5260 260 5320 260 {}
N 5320 200 5380 200 {}
C {lab_pin.sym} 2500 100 0 0 {name=l64 sig_type=std_logic lab=bulkp}
C {lab_pin.sym} 2500 300 0 0 {name=l65 sig_type=std_logic lab=inp1}
C {lab_pin.sym} 5400 300 2 0 {name=l66 sig_type=std_logic lab=inp2}
C {lab_pin.sym} 3130 200 2 0 {name=l67 sig_type=std_logic lab=bulkp}
C {lab_pin.sym} 3580 200 2 0 {name=l68 sig_type=std_logic lab=inp1}
C {lab_pin.sym} 3930 200 0 0 {name=l69 sig_type=std_logic lab=settle}
C {lab_pin.sym} 4030 200 2 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4930 200 2 0 {name=l71 sig_type=std_logic lab=bulkp}
C {lab_pin.sym} 5380 200 2 0 {name=l72 sig_type=std_logic lab=inp2}
N 2500 600 5320 600 {}
N 2500 800 3970 800 {}
N 4400 800 5400 800 {}
N 2600 600 2600 670 {}
N 2600 730 2600 800 {}
N 3070 600 3070 670 {}
N 3070 730 3070 800 {}
N 3030 700 3010 700 {}
N 3010 700 3010 640 {}
N 3010 640 3070 640 {}
N 3070 700 3130 700 {}
N 3520 600 3520 670 {}
N 3520 730 3520 800 {}
N 3480 700 3460 700 {}
N 3460 700 3460 760 {}
N 3460 760 3520 760 {}
N 3520 700 3580 700 {}
N 3970 600 3970 670 {}
N 3970 730 3970 800 {}
N 3970 700 4030 700 {}
N 4400 600 4400 670 {}
N 4400 730 4400 800 {}
N 4870 600 4870 670 {}
N 4870 730 4870 800 {}
N 4830 700 4810 700 {}
N 4810 700 4810 640 {}
N 4810 640 4870 640 {}
N 4870 700 4930 700 {}
N 5320 600 5320 670 {}
N 5320 730 5320 800 {}
N 5280 700 5260 700 {}
N 5260 700 5260 760 {}
N 5260 760 5320 760 {}
N 5320 700 5380 700 {}
C {lab_pin.sym} 2500 600 0 0 {name=l73 sig_type=std_logic lab=bulkn}
C {lab_pin.sym} 2500 800 0 0 {name=l74 sig_type=std_logic lab=inn1}
C {lab_pin.sym} 5400 800 2 0 {name=l75 sig_type=std_logic lab=inn2}
C {lab_pin.sym} 3130 700 2 0 {name=l76 sig_type=std_logic lab=bulkn}
C {lab_pin.sym} 3580 700 2 0 {name=l77 sig_type=std_logic lab=inn1}
C {lab_pin.sym} 3930 700 0 0 {name=l78 sig_type=std_logic lab=settle}
C {lab_pin.sym} 4030 700 2 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4930 700 2 0 {name=l80 sig_type=std_logic lab=bulkn}
C {lab_pin.sym} 5380 700 2 0 {name=l81 sig_type=std_logic lab=inn2}

T {BULK FLOOR} 2300 1100 0 0 0.3 0.3 {}
T {Through the pseudo-resistors alone a bulk sees about 1e-14 S at 0 C, where Newton iteration finds no DC point.
A floor device across each divider capacitor has its gate on a line one lv and one hv replica VSG below vdd. The hv
thresholds cancel, so its conductance is set by the replica current and goes as exp((VSG lv - vdd/2) / (n UT)):
strongest cold, where the pseudo-resistors are off, and weak at 70 C, where they take over. Its gate does not follow
the signal, so a strong floor would rectify the swing across it. The pseudo-resistors, whose gates sit on their own
sources, do not.} 2300 1140 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1400 0 0 {name=MFSRC l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {2 Iset/9 for the floor bias} 2670 1390 0 0 0.16 0.16 {}
N 2620 1370 2620 1330 {}
C {lab_pin.sym} 2620 1330 0 0 {name=l82 sig_type=std_logic lab=vdd}
N 2620 1430 2620 1470 {}
C {lab_pin.sym} 2620 1470 0 0 {name=l83 sig_type=std_logic lab=floor_bias}
N 2580 1400 2540 1400 {}
C {lab_pin.sym} 2540 1400 0 0 {name=l84 sig_type=std_logic lab=iset}
N 2620 1400 2660 1400 {}
C {lab_pin.sym} 2660 1400 2 0 {name=l85 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1700 0 0 {name=MFDIODE l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {L 10u, nA mirror} 2670 1690 0 0 0.16 0.16 {}
N 2620 1670 2620 1630 {}
C {lab_pin.sym} 2620 1630 0 0 {name=l86 sig_type=std_logic lab=floor_bias}
N 2620 1730 2620 1770 {}
C {lab_pin.sym} 2620 1770 0 0 {name=l87 sig_type=std_logic lab=vss}
N 2580 1700 2540 1700 {}
C {lab_pin.sym} 2540 1700 0 0 {name=l88 sig_type=std_logic lab=floor_bias}
N 2620 1700 2660 1700 {}
C {lab_pin.sym} 2660 1700 2 0 {name=l89 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1700 0 0 {name=MFSINK l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {equal to the diode: 2.2 nA, nodes stiff enough for the transient operating point at 0 C} 3270 1690 0 0 0.16 0.16 {}
N 3220 1670 3220 1630 {}
C {lab_pin.sym} 3220 1630 0 0 {name=l90 sig_type=std_logic lab=floor_gate}
N 3220 1730 3220 1770 {}
C {lab_pin.sym} 3220 1770 0 0 {name=l91 sig_type=std_logic lab=vss}
N 3180 1700 3140 1700 {}
C {lab_pin.sym} 3140 1700 0 0 {name=l92 sig_type=std_logic lab=floor_bias}
N 3220 1700 3260 1700 {}
C {lab_pin.sym} 3260 1700 2 0 {name=l93 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1300 0 0 {name=MFREPL l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=2.85p ps=30.76u pd=21.52u}
T {lv replica, wide: its VSG puts the lv threshold in the gate line} 3270 1290 0 0 0.16 0.16 {}
N 3220 1270 3220 1230 {}
C {lab_pin.sym} 3220 1230 0 0 {name=l94 sig_type=std_logic lab=vdd}
N 3220 1330 3220 1370 {}
C {lab_pin.sym} 3220 1370 0 0 {name=l95 sig_type=std_logic lab=floor_mid}
N 3180 1300 3140 1300 {}
C {lab_pin.sym} 3140 1300 0 0 {name=l96 sig_type=std_logic lab=floor_mid}
N 3220 1300 3260 1300 {}
C {lab_pin.sym} 3260 1300 2 0 {name=l97 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 1500 0 0 {name=MFREPH l=0.5u w=50u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=11p ad=9.5p ps=64.4u pd=53.8u}
T {hv replica, wide: the gate line sits 0.15 V over vss at typical} 3270 1490 0 0 0.16 0.16 {}
N 3220 1470 3220 1430 {}
C {lab_pin.sym} 3220 1430 0 0 {name=l98 sig_type=std_logic lab=floor_mid}
N 3220 1530 3220 1570 {}
C {lab_pin.sym} 3220 1570 0 0 {name=l99 sig_type=std_logic lab=floor_gate}
N 3180 1500 3140 1500 {}
C {lab_pin.sym} 3140 1500 0 0 {name=l100 sig_type=std_logic lab=floor_gate}
N 3220 1500 3260 1500 {}
C {lab_pin.sym} 3260 1500 2 0 {name=l101 sig_type=std_logic lab=floor_mid}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 1400 0 0 {name=MFP1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {floor, 0.3/1 um} 3970 1390 0 0 0.16 0.16 {}
N 3920 1370 3920 1330 {}
C {lab_pin.sym} 3920 1330 0 0 {name=l102 sig_type=std_logic lab=inp1}
N 3920 1430 3920 1470 {}
C {lab_pin.sym} 3920 1470 0 0 {name=l103 sig_type=std_logic lab=bulkp}
N 3880 1400 3840 1400 {}
C {lab_pin.sym} 3840 1400 0 0 {name=l104 sig_type=std_logic lab=floor_gate}
N 3920 1400 3960 1400 {}
C {lab_pin.sym} 3960 1400 2 0 {name=l105 sig_type=std_logic lab=inp1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 1400 0 0 {name=MFP2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {floor, 0.3/1 um} 4570 1390 0 0 0.16 0.16 {}
N 4520 1370 4520 1330 {}
C {lab_pin.sym} 4520 1330 0 0 {name=l106 sig_type=std_logic lab=inp2}
N 4520 1430 4520 1470 {}
C {lab_pin.sym} 4520 1470 0 0 {name=l107 sig_type=std_logic lab=bulkp}
N 4480 1400 4440 1400 {}
C {lab_pin.sym} 4440 1400 0 0 {name=l108 sig_type=std_logic lab=floor_gate}
N 4520 1400 4560 1400 {}
C {lab_pin.sym} 4560 1400 2 0 {name=l109 sig_type=std_logic lab=inp2}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 1700 0 0 {name=MFN1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {floor, 0.3/1 um} 3970 1690 0 0 0.16 0.16 {}
N 3920 1670 3920 1630 {}
C {lab_pin.sym} 3920 1630 0 0 {name=l110 sig_type=std_logic lab=inn1}
N 3920 1730 3920 1770 {}
C {lab_pin.sym} 3920 1770 0 0 {name=l111 sig_type=std_logic lab=bulkn}
N 3880 1700 3840 1700 {}
C {lab_pin.sym} 3840 1700 0 0 {name=l112 sig_type=std_logic lab=floor_gate}
N 3920 1700 3960 1700 {}
C {lab_pin.sym} 3960 1700 2 0 {name=l113 sig_type=std_logic lab=inn1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 1700 0 0 {name=MFN2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {floor, 0.3/1 um} 4570 1690 0 0 0.16 0.16 {}
N 4520 1670 4520 1630 {}
C {lab_pin.sym} 4520 1630 0 0 {name=l114 sig_type=std_logic lab=inn2}
N 4520 1730 4520 1770 {}
C {lab_pin.sym} 4520 1770 0 0 {name=l115 sig_type=std_logic lab=bulkn}
N 4480 1700 4440 1700 {}
C {lab_pin.sym} 4440 1700 0 0 {name=l116 sig_type=std_logic lab=floor_gate}
N 4520 1700 4560 1700 {}
C {lab_pin.sym} 4560 1700 2 0 {name=l117 sig_type=std_logic lab=inn2}
T {SLOT JUNCTIONS} 2300 1950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 2150 0 0 {name=MJP1 l=0.13u w=35u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.4p ad=6.65p ps=49.55u pd=37.28u}
T {p+ junction on the slot, 35 um (20 to 30 um lost DC points at 27 C or 0 C)} 2350 2210 0 0 0.16 0.16 {}
N 2520 2180 2520 2210 {}
C {lab_pin.sym} 2520 2210 0 0 {name=l201 sig_type=std_logic lab=inp1}
N 2520 2120 2520 2090 {}
C {lab_pin.sym} 2520 2090 0 0 {name=l202 sig_type=std_logic lab=inp1}
N 2480 2150 2440 2150 {}
C {lab_pin.sym} 2440 2150 0 0 {name=l203 sig_type=std_logic lab=inp1}
N 2520 2150 2560 2150 {}
C {lab_pin.sym} 2560 2150 2 0 {name=l204 sig_type=std_logic lab=bulkp}
C {sg13g2_pr/dpantenna.sym} 2700 2450 0 0 {name=DP1_A model=dpantenna l=3.19u w=3.19u spiceprefix=X}
N 2700 2480 2700 2510 {}
C {lab_pin.sym} 2700 2510 0 0 {name=l205 sig_type=std_logic lab=inp1}
N 2700 2420 2700 2390 {}
C {lab_pin.sym} 2700 2390 0 0 {name=l206 sig_type=std_logic lab=bulkp}
C {sg13g2_pr/dpantenna.sym} 2900 2450 0 0 {name=DP1_B model=dpantenna l=3.19u w=3.19u spiceprefix=X}
N 2900 2480 2900 2510 {}
C {lab_pin.sym} 2900 2510 0 0 {name=l207 sig_type=std_logic lab=bulkp}
N 2900 2420 2900 2390 {}
C {lab_pin.sym} 2900 2390 0 0 {name=l208 sig_type=std_logic lab=inp1}
T {anti-parallel p+/n-well pair, 3.19 um (2.8 and 3.5 um lost DC points)} 2650 2530 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 2150 0 0 {name=MJP2 l=0.13u w=35u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.4p ad=6.65p ps=49.55u pd=37.28u}
N 3320 2180 3320 2210 {}
C {lab_pin.sym} 3320 2210 0 0 {name=l209 sig_type=std_logic lab=inp2}
N 3320 2120 3320 2090 {}
C {lab_pin.sym} 3320 2090 0 0 {name=l210 sig_type=std_logic lab=inp2}
N 3280 2150 3240 2150 {}
C {lab_pin.sym} 3240 2150 0 0 {name=l211 sig_type=std_logic lab=inp2}
N 3320 2150 3360 2150 {}
C {lab_pin.sym} 3360 2150 2 0 {name=l212 sig_type=std_logic lab=bulkp}
C {sg13g2_pr/dpantenna.sym} 3500 2450 0 0 {name=DP2_A model=dpantenna l=3.19u w=3.19u spiceprefix=X}
N 3500 2480 3500 2510 {}
C {lab_pin.sym} 3500 2510 0 0 {name=l213 sig_type=std_logic lab=inp2}
N 3500 2420 3500 2390 {}
C {lab_pin.sym} 3500 2390 0 0 {name=l214 sig_type=std_logic lab=bulkp}
C {sg13g2_pr/dpantenna.sym} 3700 2450 0 0 {name=DP2_B model=dpantenna l=3.19u w=3.19u spiceprefix=X}
N 3700 2480 3700 2510 {}
C {lab_pin.sym} 3700 2510 0 0 {name=l215 sig_type=std_logic lab=bulkp}
N 3700 2420 3700 2390 {}
C {lab_pin.sym} 3700 2390 0 0 {name=l216 sig_type=std_logic lab=inp2}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 2150 0 0 {name=MJN1 l=0.13u w=35u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.4p ad=6.65p ps=49.55u pd=37.28u}
N 4120 2180 4120 2210 {}
C {lab_pin.sym} 4120 2210 0 0 {name=l217 sig_type=std_logic lab=inn1}
N 4120 2120 4120 2090 {}
C {lab_pin.sym} 4120 2090 0 0 {name=l218 sig_type=std_logic lab=inn1}
N 4080 2150 4040 2150 {}
C {lab_pin.sym} 4040 2150 0 0 {name=l219 sig_type=std_logic lab=inn1}
N 4120 2150 4160 2150 {}
C {lab_pin.sym} 4160 2150 2 0 {name=l220 sig_type=std_logic lab=bulkn}
C {sg13g2_pr/dpantenna.sym} 4300 2450 0 0 {name=DN1_A model=dpantenna l=3.19u w=3.19u spiceprefix=X}
N 4300 2480 4300 2510 {}
C {lab_pin.sym} 4300 2510 0 0 {name=l221 sig_type=std_logic lab=inn1}
N 4300 2420 4300 2390 {}
C {lab_pin.sym} 4300 2390 0 0 {name=l222 sig_type=std_logic lab=bulkn}
C {sg13g2_pr/dpantenna.sym} 4500 2450 0 0 {name=DN1_B model=dpantenna l=3.19u w=3.19u spiceprefix=X}
N 4500 2480 4500 2510 {}
C {lab_pin.sym} 4500 2510 0 0 {name=l223 sig_type=std_logic lab=bulkn}
N 4500 2420 4500 2390 {}
C {lab_pin.sym} 4500 2390 0 0 {name=l224 sig_type=std_logic lab=inn1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 2150 0 0 {name=MJN2 l=0.13u w=35u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.4p ad=6.65p ps=49.55u pd=37.28u}
N 4920 2180 4920 2210 {}
C {lab_pin.sym} 4920 2210 0 0 {name=l225 sig_type=std_logic lab=inn2}
N 4920 2120 4920 2090 {}
C {lab_pin.sym} 4920 2090 0 0 {name=l226 sig_type=std_logic lab=inn2}
N 4880 2150 4840 2150 {}
C {lab_pin.sym} 4840 2150 0 0 {name=l227 sig_type=std_logic lab=inn2}
N 4920 2150 4960 2150 {}
C {lab_pin.sym} 4960 2150 2 0 {name=l228 sig_type=std_logic lab=bulkn}
C {sg13g2_pr/dpantenna.sym} 5100 2450 0 0 {name=DN2_A model=dpantenna l=3.19u w=3.19u spiceprefix=X}
N 5100 2480 5100 2510 {}
C {lab_pin.sym} 5100 2510 0 0 {name=l229 sig_type=std_logic lab=inn2}
N 5100 2420 5100 2390 {}
C {lab_pin.sym} 5100 2390 0 0 {name=l230 sig_type=std_logic lab=bulkn}
C {sg13g2_pr/dpantenna.sym} 5300 2450 0 0 {name=DN2_B model=dpantenna l=3.19u w=3.19u spiceprefix=X}
N 5300 2480 5300 2510 {}
C {lab_pin.sym} 5300 2510 0 0 {name=l231 sig_type=std_logic lab=bulkn}
N 5300 2420 5300 2390 {}
C {lab_pin.sym} 5300 2390 0 0 {name=l232 sig_type=std_logic lab=inn2}
