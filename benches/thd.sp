monotone-sieve distortion, 200 mVpp at vo at f0
.param code=4 lp_on=0 buf_on=0 inj_on=0 settle_on=1 settle_end=2.1m iref_bench=4n iinj_bench=0 supply_start=0
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/monotone_sieve.spice
.include $ROOT/benches/fixture.spice
vsource src 0 dc {vdd/2} ac 1 sin({vdd/2} 0.1 430)

.control
set num_threads=1
save v(vo) v(src)

* operating point and f0; the teraohm bulks take thousands of Newton steps
option itl1=5000
op
set offset = $&v(src)
ac dec 100 100 2k

* f0 where the response turns real, and the drive for 100 mV of amplitude there
meas ac f0 when vi(vo)=0
meas ac peak find vm(vo) at=f0
let amplitude = 0.1 / peak
alter @vsource[sin] = [ $offset $&amplitude $&f0 3m ]

* Power-up with the settle pulse, then twelve periods of the tone from 3 ms, the last
* four measured. The tone waits for the end of settle, because the divider would
* store its instantaneous value. The transient starts from a zero supply, so its
* operating point is trivial.
let period = 1 / f0
let step = period / 400
let stop = 3m + 12 * period
let start = 3m + 8 * period
set window = "$&f0 $&start $&stop"
tran $&step $&stop 0 $&step
echo "$window" > thd.window
set wr_singlescale
set wr_vecnames
wrdata thd.dat v(vo)
.endc
.end
