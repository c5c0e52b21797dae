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

* OTA ISET PINS
* Each OTA's iset pin is a pMOS diode about 0.3 V below vdd; here a source holds
* it there and reads the current that the bank sinks.
vset1 iset1 0 {vdd - 0.3}
vset2 iset2 0 {vdd - 0.3}
vset3 iset3 0 {vdd - 0.3}
vset4 iset4 0 {vdd - 0.3}
cvb vb 0 1p
vbuffer ibuf 0 {vdd - 0.3}
vtest itest 0 {vdd / 2}

xbank vdd 0 iref code0 code1 code2 buf_en inj_en iset1 iset2 iset3 iset4 vb ibuf itest bias_bank

.control
set num_threads=1
echo "code2 code1 code0 iset1 iset2 iset3 iset4" > codes.dat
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
            let current1 = -i(vset1)
            let current2 = -i(vset2)
            let current3 = -i(vset3)
            let current4 = -i(vset4)
            echo "$&level2 $&level1 $&level0 $&current1 $&current2 $&current3 $&current4" >> codes.dat
        end
    end
end
.endc
.end
