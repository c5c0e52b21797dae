monotone-sieve band-pass response, vin to vo, in the settled state
.param code=4 lp_on=0 buf_on=0 inj_on=0 settle_on=0 settle_end=1m iref_bench=4n iinj_bench=0 supply_start={vdd}
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/monotone_sieve.spice
.include $ROOT/benches/fixture.spice

* SETTLED STATE
* Every node starts from the end of the settling run, which holds the operating
* point of the transient at that state.
.include settled.ic

* TONES
* Harmonics 3 to 24 of 50 Hz at 10 mV each, with spread phases to keep the crest
* factor low. The post step fits the last 20 ms, one period of 50 Hz, after 10 ms
* in which the response to the tones' start has died away.
vtone3 src tone3 dc 0 sin(0 10m 150 0 0 30)
vtone5 tone3 tone5 dc 0 sin(0 10m 250 0 0 130)
vtone7 tone5 tone7 dc 0 sin(0 10m 350 0 0 250)
vtone9 tone7 tone9 dc 0 sin(0 10m 450 0 0 40)
vtone12 tone9 tone12 dc 0 sin(0 10m 600 0 0 200)
vtone16 tone12 tone16 dc 0 sin(0 10m 800 0 0 310)
vtone24 tone16 tone24 dc 0 sin(0 10m 1200 0 0 95)
vsource tone24 0 dc {vdd/2}

.control
set num_threads=1
save v(vo) v(src)
tran 10u 30m 0 10u
set wr_singlescale
set wr_vecnames
wrdata ac.dat v(src) v(vo)
.endc
.end
