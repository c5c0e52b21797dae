* SUPPLY AND REFERENCES
vsupply vdd 0 dc {vdd} pwl(0 {supply_start} 100u {vdd})
vreference vref_source 0 {vdd/2}
rreference vref_source vref 100k
ireference iref 0 {iref_bench}
rreference_shunt iref 0 10g

* INPUTS
rinput src vin 1meg
vlowpass lowpass_source 0 {vdd/2}
rlowpass lowpass_source vin_lp 1meg

* LOGIC PINS
* Highs come from the 1.2 V domain at the corner's vlogic. vlogic_high is that level
* for the .control blocks, which read it as @vlogic_high[dc].
vlogic_high logic_high 0 {vlogic}
rlogic_high logic_high 0 1meg
vcode0 code0_drive 0 {vlogic * (code - 2 * floor(code / 2))}
vcode1 code1_drive 0 {vlogic * (floor(code / 2) - 2 * floor(code / 4))}
vcode2 code2_drive 0 {vlogic * floor(code / 4)}
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k
vlp_en lp_en_drive 0 {vlogic * lp_on}
vbuf_en buf_en_drive 0 {vlogic * buf_on}
vinj_en inj_en_drive 0 {vlogic * inj_on}
rlp_en lp_en_drive lp_en 1k
rbuf_en buf_en_drive buf_en 1k
rinj_en inj_en_drive inj_en 1k
* ngspice takes a transient's operating point from the dc values, so settle is high
* there as at t = 0, which also ties each bulk and keeps the cold point solvable.
vsettle settle_drive 0 dc {vlogic * settle_on} pwl(0 {vlogic * settle_on} {settle_end} {vlogic * settle_on} {settle_end + 10u} 0)
rsettle settle_drive settle 1k

* TESTER CURRENT, NORTON
iinjection 0 iinj {iinj_bench}
rinjection iinj 0 100meg
cinjection iinj 0 5p

* LOADS
ccomparator vo 0 100f
cbus tbus 0 20p

xdut vdd 0 vin vin_lp vref iref code0 code1 code2 lp_en buf_en inj_en settle iinj vo tbus monotone_sieve

* BULK STARTING POINT
* Newton iteration starts each teraohm bulk 24 mV above its slot level, the settled
* offset at typical (char/ota_bulk.sp). Without it the typical operating point is lost
* at the sub-pA currents that set the bulks once the source-bulk forward bias is gone,
* and a start at the slot level itself failed once the bank's legs changed.
.nodeset v(xdut.xcore.bulkp1)={vdd/2 + 0.024} v(xdut.xcore.bulkn1)={vdd/2 + 0.024}
.nodeset v(xdut.xcore.bulkp2)={vdd/2 + 0.024} v(xdut.xcore.bulkn2)={vdd/2 + 0.024}
.nodeset v(xdut.xcore.bulkp3)={vdd/2 + 0.024} v(xdut.xcore.bulkn3)={vdd/2 + 0.024}
.nodeset v(xdut.xcore.bulkp4)={vdd/2 + 0.024} v(xdut.xcore.bulkn4)={vdd/2 + 0.024}
