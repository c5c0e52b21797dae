monotone_sieve f0 in the settle-pulse bulk state and in the settled bulk state, code 4
.param code=4 lp_on=0 buf_on=0 inj_on=0 settle_on=0 settle_end=1m iref_bench=4n iinj_bench=0 supply_start={vdd}
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/monotone_sieve.spice
.include $ROOT/benches/fixture.spice
vsource src 0 dc {vdd/2} ac 1

* BULK HOLD
* Each bulk can be held at a stored level through a 1e12 H choke, a short at DC and
* an open at f0 (its admittance is under 1e-4 of the bulk's own at 430 Hz). With
* rhold at 1e30 Ohm the hold is out of the circuit.
.subckt hold bulk level
rhold bulk choke 1e30
lhold choke level 1e12
.ends
xholdp1 xdut.xcore.bulkp1 levelp1 hold
xholdn1 xdut.xcore.bulkn1 leveln1 hold
xholdp2 xdut.xcore.bulkp2 levelp2 hold
xholdn2 xdut.xcore.bulkn2 leveln2 hold
xholdp3 xdut.xcore.bulkp3 levelp3 hold
xholdn3 xdut.xcore.bulkn3 leveln3 hold
xholdp4 xdut.xcore.bulkp4 levelp4 hold
xholdn4 xdut.xcore.bulkn4 leveln4 hold
vlevelp1 levelp1 0 0
vleveln1 leveln1 0 0
vlevelp2 levelp2 0 0
vleveln2 leveln2 0 0
vlevelp3 levelp3 0 0
vleveln3 leveln3 0 0
vlevelp4 levelp4 0 0
vleveln4 leveln4 0 0

.control
set num_threads=1
option itl1=5000

* PULSE STATE
let high = @vlogic_high[dc]
alter @vsettle[dc] = high
op
let offset = 1000*(v(xdut.xcore.bulkp1) - v(xdut.bp))
set offset_pulse = $&offset
foreach side p n
  foreach ota 1 2 3 4
    let level = v(xdut.xcore.bulk{$side}{$ota})
    alter vlevel{$side}{$ota} dc = $&level
    alter r.xhold{$side}{$ota}.rhold = 1
  end
end
alter @vsettle[dc] = 0
op
ac dec 200 300 600
let him = imag(v(vo)/v(src))
meas ac f0_pulse when him=0
set f0_pulse = $&f0_pulse

* SETTLED STATE
foreach side p n
  foreach ota 1 2 3 4
    alter r.xhold{$side}{$ota}.rhold = 1e30
  end
end
op
let offset = 1000*(v(xdut.xcore.bulkp1) - v(xdut.bp))
set offset_settled = $&offset
ac dec 200 300 600
let him = imag(v(vo)/v(src))
meas ac f0_settled when him=0
let drift_pct = 100*($f0_pulse - f0_settled)/f0_settled
echo "f0_pulse_hz = $f0_pulse"
echo "f0_settled_hz = $&f0_settled"
echo "drift_pct = $&drift_pct"
echo "ota1_bulkp_pulse_mv = $offset_pulse"
echo "ota1_bulkp_settled_mv = $offset_settled"
.endc
.end
