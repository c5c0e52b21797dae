monotone_sieve recovery from bp, lp and vo pulled 100 mV low, normal mode, code 4
.param code=4 lp_on=0 buf_on=0 inj_on=0 settle_on=0 settle_end=1m iref_bench=4n iinj_bench=0 supply_start={vdd}
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/monotone_sieve.spice
.include $ROOT/benches/fixture.spice
vsource src 0 dc {vdd/2}

* UPSET
* The transient's operating point is solved with bp, lp and vo held 100 mV low, so
* every bulk and inner node starts from that disturbed balance when they are let go.
.ic v(xdut.bp)={vdd/2 - 0.1} v(xdut.lp)={vdd/2 - 0.1} v(vo)={vdd/2 - 0.1}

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
save v(vo) v(xdut.bp) v(xdut.lp)
tran 1m 3 0 1m
let error = abs(v(vo) - $vo_op)
let error_bp = abs(v(xdut.bp) - $bp_op)
let error_lp = abs(v(xdut.lp) - $lp_op)
* the larger of two is (a + b + |a - b|) / 2
let error = (error + error_bp + abs(error - error_bp))/2
let error = (error + error_lp + abs(error - error_lp))/2
meas tran recovery_s when error=1m fall=last
meas tran end_error find error at=3
let recovery_ms = 1000*recovery_s
let end_error_mv = 1000*end_error
echo "recovery_ms = $&recovery_ms"
echo "end_error_mv = $&end_error_mv"
.endc
.end
