monotone-sieve supply power, code 4, test mode off
.param code=4 lp_on=0 buf_on=0 inj_on=0 settle_on=1 settle_end=2.1m iref_bench=4n iinj_bench=0 supply_start={vdd}
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/monotone_sieve.spice
.include $ROOT/benches/fixture.spice
vsource src 0 dc {vdd/2}

.control
set num_threads=1
save v(vdd) i(vsupply)
tran 20u 20m
meas tran supply_current avg i(vsupply) from=10m to=20m
meas tran supply_voltage avg v(vdd) from=10m to=20m
let p_nw = -1e9 * supply_current * supply_voltage
print p_nw
.endc
.end
