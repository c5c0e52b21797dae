* monotone-sieve biquad: four mimo_ota, C1 and C2, OTA3's T-switch, wire loads
.subckt biquad vdd vss vin vin_lp vref vo bp lp iset1 iset2 iset3 iset4 vb settle lp_en

* OTAS
* OTA1 drives vo at x1 and lp at x1/4, both from bp on its two + slots
xota1 vdd vss bp bp vref vref vo lp iset1 vb settle bulkp1 bulkn1 mimo_ota
xota2 vdd vss lp lp bp vin bp vss iset2 vb settle bulkp2 bulkn2 mimo_ota
xota3 vdd vss vin_lp vref vref vref lp3 vss iset3 vb settle bulkp3 bulkn3 mimo_ota
* OTA4 closes vo on itself, a 1/(2g) load
xota4 vdd vss vref vref vo vo vo vss iset4 vb settle bulkp4 bulkn4 mimo_ota

* T-SWITCH, OTA3 TO LP
* OTA3 stays biased while lp_en is low, because an unbiased OTA leaves every inner
* node floating on femtoamps. Series nMOS pass lp while lp_en is 1.2 V and sit 0.3 V
* below their source when it is 0. The pMOS shunts then hold the middle and OTA3's
* output at vref, so the switch next to lp sees no drain-source voltage and leaks
* nothing into it.
xtseries1 lp3 lp_en tmid vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtseries2 tmid lp_en lp vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtshunt tmid lp_en vref vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtpark lp3 lp_en vref vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* N-WELL JUNCTIONS
* Neither the kit's MOS model nor the layout extraction holds the n-well to substrate
* junction of the input wells, so its capacitance stands on each bulk here, in the
* schematic and the extracted runs alike: 90 fF, the drawn wells of each bulk (three
* rectangles, 352 um2 and 132 um of edge) at 0.3 V of reverse bias, from the n-well to
* substrate part of the kit's isolated-diode card. The slot wells sit on driven nets and
* are left out. The kit's dantenna can't stand in, because it leaks 43 pA of soft
* breakdown at 27 C whatever its size.
xwellp1 bulkp1 vss cparasitic c=90f
xwelln1 bulkn1 vss cparasitic c=90f
xwellp2 bulkp2 vss cparasitic c=90f
xwelln2 bulkn2 vss cparasitic c=90f
xwellp3 bulkp3 vss cparasitic c=90f
xwelln3 bulkn3 vss cparasitic c=90f
xwellp4 bulkp4 vss cparasitic c=90f
xwelln4 bulkn4 vss cparasitic c=90f

* CAPACITORS
* 2.5 pF units of 40.77 um square, top plate on the node, bottom plate on vss
xc1a lp vss cap_cmim w=40.77u l=40.77u m=1
xc1b lp vss cap_cmim w=40.77u l=40.77u m=1
xc1c lp vss cap_cmim w=40.77u l=40.77u m=1
xc1d lp vss cap_cmim w=40.77u l=40.77u m=1
xc2a bp vss cap_cmim w=40.77u l=40.77u m=1
xc2b bp vss cap_cmim w=40.77u l=40.77u m=1
xc2c bp vss cap_cmim w=40.77u l=40.77u m=1
xc2d bp vss cap_cmim w=40.77u l=40.77u m=1
xc2e bp vss cap_cmim w=40.77u l=40.77u m=1
xc2f bp vss cap_cmim w=40.77u l=40.77u m=1
xc2g bp vss cap_cmim w=40.77u l=40.77u m=1
xc2h bp vss cap_cmim w=40.77u l=40.77u m=1
xc2i bp vss cap_cmim w=40.77u l=40.77u m=1
xc2j bp vss cap_cmim w=40.77u l=40.77u m=1
xc2k bp vss cap_cmim w=40.77u l=40.77u m=1
xc2l bp vss cap_cmim w=40.77u l=40.77u m=1
xc2m bp vss cap_cmim w=40.77u l=40.77u m=1
xc2n bp vss cap_cmim w=40.77u l=40.77u m=1
xc2o bp vss cap_cmim w=40.77u l=40.77u m=1
xc2p bp vss cap_cmim w=40.77u l=40.77u m=1

* WIRE LOADS
* From the floorplan: C2 165 um and C1 85 um square, four OTAs of 120 x 160 um in
* a 420 x 380 um macro, about 0.1 fF/um of Metal2 to Metal4 run.
xwbp bp vss cparasitic c=60f
xwlp lp vss cparasitic c=50f
xwlp3 lp3 vss cparasitic c=10f
xwvo vo vss cparasitic c=50f
xwvin vin vss cparasitic c=30f
xwvinlp vin_lp vss cparasitic c=20f
xwvref vref vss cparasitic c=80f
xwvb vb vss cparasitic c=80f
xwiset1 iset1 vss cparasitic c=30f
xwiset2 iset2 vss cparasitic c=30f
xwiset3 iset3 vss cparasitic c=30f
xwiset4 iset4 vss cparasitic c=30f
xwsettle settle vss cparasitic c=60f
.ends biquad
