monotone-sieve bias bank through all eight codes
vsupply vdd 0 {vdd}
ireference iref 0 4n
rreference_shunt iref 0 10g

* LOGIC PINS
* Highs come from the 1.2 V domain at the corner's vlogic.
vlogic_high logic_high 0 {vlogic}
rlogic_high logic_high 0 1meg
vcode0 code0_drive 0 0
vcode1 code1_drive 0 0
vcode2 code2_drive 0 0
vbuf_en buf_en_drive 0 0
vinj_en inj_en_drive 0 0
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k
rbuf_en buf_en_drive buf_en 1k
rinj_en inj_en_drive inj_en 1k

* OTA ISET DIODES
* Each output sinks from a copy of the OTA's iset diode (MSET_A and MSET_B of mimo_ota,
* same sizes and junctions), so the pin sits where it sits in the macro. vmeterN reads
* the current.
vmeter1 diode1 iset1 0
vmeter2 diode2 iset2 0
vmeter3 diode3 iset3 0
vmeter4 diode4 iset4 0
xset1_a set1_s diode1 vdd vdd sg13_lv_pmos w=18u l=10u ng=9 m=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
xset1_b diode1 diode1 set1_s vdd sg13_lv_pmos w=18u l=10u ng=9 m=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
xset2_a set2_s diode2 vdd vdd sg13_lv_pmos w=18u l=10u ng=9 m=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
xset2_b diode2 diode2 set2_s vdd sg13_lv_pmos w=18u l=10u ng=9 m=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
xset3_a set3_s diode3 vdd vdd sg13_lv_pmos w=18u l=10u ng=9 m=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
xset3_b diode3 diode3 set3_s vdd sg13_lv_pmos w=18u l=10u ng=9 m=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
xset4_a set4_s diode4 vdd vdd sg13_lv_pmos w=18u l=10u ng=9 m=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
xset4_b diode4 diode4 set4_s vdd sg13_lv_pmos w=18u l=10u ng=9 m=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
cvb vb 0 1p
vbuffer ibuf 0 {vdd - 0.3}
vtest itest 0 {vdd / 2}

xbank vdd 0 iref code0 code1 code2 buf_en inj_en iset1 iset2 iset3 iset4 vb ibuf itest bias_bank

.control
set num_threads=1
echo "code2 code1 code0 iset1 iset2 iset3 iset4 pin1 pin2 pin3 pin4" > codes.dat
let logic = @vlogic_high[dc]
foreach bit2 0 1
    foreach bit1 0 1
        foreach bit0 0 1
            let level2 = $bit2 * logic
            let level1 = $bit1 * logic
            let level0 = $bit0 * logic
            alter vcode2 dc = $&level2
            alter vcode1 dc = $&level1
            alter vcode0 dc = $&level0
            op
            let current1 = i(vmeter1)
            let current2 = i(vmeter2)
            let current3 = i(vmeter3)
            let current4 = i(vmeter4)
            let pin1 = v(iset1)
            let pin2 = v(iset2)
            let pin3 = v(iset3)
            let pin4 = v(iset4)
            echo "$&level2 $&level1 $&level0 $&current1 $&current2 $&current3 $&current4 $&pin1 $&pin2 $&pin3 $&pin4" >> codes.dat
        end
    end
end
.endc
.end
