monotone-sieve output noise with the extracted mimo_ota, 10 Hz to 2 kHz
.param code=4 lp_on=0 buf_on=0 inj_on=0 settle_on=0 settle_end=1m iref_bench=4n iinj_bench=0 supply_start={vdd}
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/monotone_sieve.spice
.include $ROOT/benches/fixture.spice
vsource src 0 dc {vdd/2} ac 1

* STARTING POINT
* With the extracted OTA, whose fingers and junctions are drawn one by one, every
* homotopy step fails from a zero start and the transient fallback stops far from
* balance. The loop nodes start at vref and each bulk 50 mV above it, the level
* that the schematic's operating point holds; Newton iteration still finds the point.
.nodeset v(vo)={vdd/2} v(xdut.bp)={vdd/2} v(xdut.lp)={vdd/2}
.nodeset v(xdut.xcore.bulkp1)={vdd/2+0.05} v(xdut.xcore.bulkn1)={vdd/2+0.05}
.nodeset v(xdut.xcore.bulkp2)={vdd/2+0.05} v(xdut.xcore.bulkn2)={vdd/2+0.05}
.nodeset v(xdut.xcore.bulkp3)={vdd/2+0.05} v(xdut.xcore.bulkn3)={vdd/2+0.05}
.nodeset v(xdut.xcore.bulkp4)={vdd/2+0.05} v(xdut.xcore.bulkn4)={vdd/2+0.05}

.control
set num_threads=1
* The bulks sit on pseudo-resistors of about a teraohm inside high-gain DC loops, and
* Newton iteration takes thousands of steps to settle them.
option itl1=5000
noise v(vo) vsource dec 40 10 2k
setplot noise2
let vn_uv = 1e6 * onoise_total
print vn_uv
.endc
.end
