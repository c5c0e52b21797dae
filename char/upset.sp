monotone_sieve recovery from bp, lp and vo pulled more than 100 mV low, normal mode, code 4
.param code=4 lp_on=0 buf_on=0 inj_on=0 settle_on=0 settle_end=1m iref_bench=4n iinj_bench=0 supply_start={vdd}
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/monotone_sieve.spice
.include $ROOT/benches/fixture.spice
vsource src 0 dc {vdd/2}

* UPSET
* 7 nA drawn out of bp, lp and vo for 2 ms pulls each 130 to 240 mV low at slow_cold,
* and the bulks follow their slots through the floor. Holding the three nodes low
* through .ic instead stopped the transient at 0 C on a time step too small at vref
* 0.3 ms after they were let go.
iupsetbp xdut.bp 0 pwl(0 0 10u 7n 2m 7n 2.01m 0)
iupsetlp xdut.lp 0 pwl(0 0 10u 7n 2m 7n 2.01m 0)
iupsetvo vo 0 pwl(0 0 10u 7n 2m 7n 2.01m 0)

.control
set num_threads=1
option itl1=5000

* INTENDED STATE
op
let vo_op = v(vo)
let bp_op = v(xdut.bp)
let lp_op = v(xdut.lp)
set vo_op = "$&vo_op"
set bp_op = "$&bp_op"
set lp_op = "$&lp_op"

* RECOVERY
* Steps of up to 1 ms follow the bulks, whose time constant is tens of ms at 0 C.
* The recovery time counts from the end of the pull at 2 ms.
save v(vo) v(xdut.bp) v(xdut.lp)
tran 10u 3 0 1m
let error = abs(v(vo) - $vo_op)
let error_bp = abs(v(xdut.bp) - $bp_op)
let error_lp = abs(v(xdut.lp) - $lp_op)
* the larger of two is (a + b + |a - b|) / 2
let error = (error + error_bp + abs(error - error_bp))/2
let error = (error + error_lp + abs(error - error_lp))/2
meas tran recovery_s when error=1m fall=last
meas tran end_error find error at=3
meas tran vo_pulled find v(vo) at=2m
meas tran bp_pulled find v(xdut.bp) at=2m
meas tran lp_pulled find v(xdut.lp) at=2m
let vo_pull_mv = 1000*(vo_pulled - $vo_op)
let bp_pull_mv = 1000*(bp_pulled - $bp_op)
let lp_pull_mv = 1000*(lp_pulled - $lp_op)
echo "vo_pull_mv = $&vo_pull_mv"
echo "bp_pull_mv = $&bp_pull_mv"
echo "lp_pull_mv = $&lp_pull_mv"
let recovery_ms = 1000*recovery_s - 2.01
let end_error_mv = 1000*end_error
echo "recovery_ms = $&recovery_ms"
echo "end_error_mv = $&end_error_mv"
.endc
.end
