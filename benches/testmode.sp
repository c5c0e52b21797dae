monotone-sieve test-mode response through the injection path and the buffer
.param code=4 lp_on=0 buf_on=0 inj_on=0 settle_on=0 settle_end=1m iref_bench=4n iinj_bench=0 supply_start={vdd}
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/monotone_sieve.spice
.include $ROOT/benches/fixture.spice
vsource src 0 dc {vdd/2} ac 1

.control
set num_threads=1
* The bulks sit on pseudo-resistors of about a teraohm inside high-gain DC loops, and
* Newton iteration takes thousands of steps to settle them.
option itl1=5000
set wr_singlescale
set wr_vecnames

* normal mode, vin to vo
ac dec 40 50 5k
let hre = real(v(vo) / v(src))
let him = imag(v(vo) / v(src))
wrdata normal.dat hre him

* test mode: buffer and injection on, 32 nA into the pin, vin quiet
let logic = @vlogic_high[dc]
alter vbuf_en dc = $&logic
alter vinj_en dc = $&logic
alter iinjection dc = 32n
alter iinjection ac = 1
alter vsource ac = 0
ac dec 40 50 5k
let hre = real(v(tbus))
let him = imag(v(tbus))
wrdata test.dat hre him
.endc
.end
