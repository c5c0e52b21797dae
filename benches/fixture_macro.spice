* SUPPLY AND REFERENCES
vsupply vdd 0 dc {supply_start} pwl(0 {supply_start} 100u {vdd})
vreference vref_source 0 {vdd/2}
rreference vref_source vref 100k
ireference iref 0 {iref_bench}
rreference_shunt iref 0 10g

* INPUTS
rinput src vin 1meg
vlowpass lowpass_source 0 {vdd/2}
rlowpass lowpass_source vin_lp 1meg

* TESTER CURRENT, NORTON
iinjection 0 iinj {iinj_bench}
rinjection iinj 0 100meg
cinjection iinj 0 5p

* LOADS
ccomparator vo 0 100f
cbus tbus 0 20p

xdut vdd 0 vin vin_lp vref iref code0 code1 code2 lp_en buf_en inj_en settle iinj vo tbus monotone_sieve
