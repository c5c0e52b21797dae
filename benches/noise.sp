monotone-sieve output noise, 10 Hz to 2 kHz
.param code=4 lp_on=0 buf_on=0 inj_on=0 settle_on=0 settle_end=1m iref_bench=4n iinj_bench=0 supply_start={vdd}
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/monotone_sieve.spice
.include $ROOT/benches/fixture.spice
vsource src 0 dc {vdd/2} ac 1

.control
set num_threads=1
* At slow_cold_high Newton iteration needs more than the default 100 steps to settle
* the bulks on their floor conductance (about 20 pS) inside the filter's DC loops.
option itl1=5000

* DC STATE
* The post step holds bp, lp and vo near vref and prints each bulk against its slot-1
* input, so a row is never judged on another DC solution unseen.
op
echo "dc_vref_v = $&v(vref)"
echo "dc_bp_v = $&v(xdut.bp)"
echo "dc_lp_v = $&v(xdut.lp)"
echo "dc_vo_v = $&v(vo)"
foreach bulk p1 n1 p2 n2 p3 n3 p4 n4
  let level = v(xdut.xcore.bulk{$bulk})
  echo "dc_bulk{$bulk}_v = $&level"
end
echo "dc_slotp1_v = $&v(xdut.bp)"
echo "dc_slotn1_v = $&v(vref)"
echo "dc_slotp2_v = $&v(xdut.lp)"
echo "dc_slotn2_v = $&v(xdut.bp)"
echo "dc_slotp3_v = $&v(vin_lp)"
echo "dc_slotn3_v = $&v(vref)"
echo "dc_slotp4_v = $&v(vref)"
echo "dc_slotn4_v = $&v(vo)"

* NOISE
noise v(vo) vsource dec 40 10 2k
setplot noise2
let vn_uv = 1e6 * onoise_total
print vn_uv
.endc
.end
