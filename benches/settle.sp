monotone-sieve bulks settling after the settle pulse, normal mode
.param code=4 lp_on=0 buf_on=0 inj_on=0 settle_on=1 settle_end=1m iref_bench=4n iinj_bench=0 supply_start={vdd}
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/monotone_sieve.spice
.include $ROOT/benches/fixture.spice
vsource src 0 dc {vdd/2}

.control
set num_threads=1
option itl1=5000

* SETTLED STATE
* At 0 C each bulk sees about 1e-14 S, and Newton iteration finds no DC point with
* settle low, so the settled state is taken from time instead. The bulks drift for
* a few seconds after the pulse at slow_cold, and 20 s holds several of their time
* constants at every corner. Steps of up to 0.1 s follow that drift, and the
* record decks start from the state written here with their own fine steps.
tran 10m 20 0 0.1
wrnodev settled.ic
.endc
.end
