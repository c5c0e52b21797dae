monotone-sieve power-up with the settle pulse
.param code=4 lp_on=0 buf_on=0 inj_on=0 settle_on=1 settle_end=2.1m iref_bench=4n iinj_bench=0 supply_start=0
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/monotone_sieve.spice
.include $ROOT/benches/fixture.spice
vsource src 0 dc {vdd/2}

.control
set num_threads=1
save v(vo) v(xdut.bp) v(xdut.lp) v(vdd)

* SETTLED LEVELS
* The operating point at full supply with settle held high is the balance that the
* settle pulse stores on the dividers. With settle low the bulks' level would rest on
* femtoamps of leakage, which no run of milliseconds can reach.
option itl1=5000
let logic = @vlogic_high[dc]
alter @vsettle[dc] = $&logic
op
let vo_dc = v(vo)
let bp_dc = v(xdut.bp)
let lp_dc = v(xdut.lp)
set vo_settled = "$&vo_dc"
set bp_settled = "$&bp_dc"
set lp_settled = "$&lp_dc"

* The supply ramps from 0 to vdd in 100 us, so it reaches 90% at 90 us. At slow_cold
* a 20 us step limit stopped the run on a step too small while bp and lp slewed up from
* ground (40 pF on tens of nanoamps takes about 0.3 ms), and 5 us carries it through.
tran 10u 10.2m 0 5u
meas tran vo_late find v(vo) at=10.09m
meas tran bp_late find v(xdut.bp) at=10.09m
meas tran lp_late find v(xdut.lp) at=10.09m
let vo_error_mv = 1000 * abs(vo_late - $vo_settled)
let bp_error_mv = 1000 * abs(bp_late - $bp_settled)
let lp_error_mv = 1000 * abs(lp_late - $lp_settled)
print vo_error_mv bp_error_mv lp_error_mv
.endc
.end
