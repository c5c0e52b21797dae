monotone-sieve test-mode response through the injection path and the buffer
.param code=4 lp_on=0 buf_on=1 inj_on=1 settle_on=1 settle_end=2.1m iref_bench=4n iinj_bench=32n supply_start={vdd}
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/monotone_sieve.spice
.include $ROOT/benches/fixture.spice
vsource src 0 dc {vdd/2}

* TESTER TONES
* Harmonics 2 to 12 of 100 Hz, 2 nA each into the pin on top of its 32 nA, from 3 ms.
* v(tones) carries them at 10 mV per nA for the fit.
vtone2 tones tone2 dc 0 sin(0 20m 200 3m 0 30)
vtone3 tone2 tone3 dc 0 sin(0 20m 300 3m 0 130)
vtone4 tone3 tone4 dc 0 sin(0 20m 400 3m 0 250)
vtone5 tone4 tone5 dc 0 sin(0 20m 500 3m 0 40)
vtone6 tone5 tone6 dc 0 sin(0 20m 600 3m 0 200)
vtone8 tone6 tone8 dc 0 sin(0 20m 800 3m 0 310)
vtone12 tone8 0 dc 0 sin(0 20m 1200 3m 0 95)
gtester 0 iinj tones 0 100n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TEST MODE AFTER THE SETTLE PULSE
* The supply is at vdd from the start, with buffer and injection enabled and 32 nA in the pin.
* settle is high until 2.1 ms, the tones start at 3 ms, and the post step fits the
* record from 10 to 30 ms at tbus, whole and as two 10 ms halves.
save v(tones) v(tbus)
tran 10u 30m 0 10u
wrdata test.dat v(tones) v(tbus)
.endc
.end
