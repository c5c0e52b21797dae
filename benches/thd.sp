monotone-sieve distortion, 200 mVpp at vo at f0
.param code=4 lp_on=0 buf_on=0 inj_on=0 settle_on=0 settle_end=1m iref_bench=4n iinj_bench=0 supply_start={vdd}
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/monotone_sieve.spice
.include $ROOT/benches/fixture.spice
vsource src 0 dc {vdd/2} ac 1 sin({vdd/2} 0.1 430)

.control
set num_threads=1
save v(vo) v(src)
op
ac dec 100 100 2k

* f0 where the response turns real, and the drive for 100 mV of amplitude there
meas ac f0 when vi(vo)=0
meas ac peak find vm(vo) at=f0
let amplitude = 0.1 / peak
let offset = v(src)[0]
alter @vsource[sin] = [ $&offset $&amplitude $&f0 ]

* twelve periods, the last four measured
let period = 1 / f0
let step = period / 400
let stop = 12 * period
let start = 8 * period
set window = "$&f0 $&start $&stop"
tran $&step $&stop 0 $&step
echo "$window" > thd.window
set wr_singlescale
set wr_vecnames
wrdata thd.dat v(vo)
.endc
.end
