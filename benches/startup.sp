monotone-sieve power-up with the settle pulse from the control logic
.param iref_bench=4n iinj_bench=0 supply_start=0 ctrl_pins=1
.param code=4 lp_on=0 buf_on=0 inj_on=0 settle_on=1 settle_end=2.1m
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/monotone_sieve.spice
.include $ROOT/benches/fixture_macro.spice

* LOGIC PINS
* The transient takes them from msieve_ctrl. The ideal pins, with settle held high,
* serve the reference operating point only.
.if (ctrl_pins == 1)
.include $ROOT/benches/fixture_ctrl.spice
.else
.include $ROOT/benches/fixture_pins.spice
.endif
vsource src 0 dc {vdd/2}

.control
set num_threads=1
save v(vo) v(xdut.bp) v(xdut.lp) v(vdd) v(rail_valid) v(settle)

* LOGIC IMAGE
* A failed build removes the empty check file, and sourcing a missing file stops
* ngspice with an error.
shell touch msieve_ctrl.check
shell iverilog -g2012 -s msieve_ctrl_cosim -o msieve_ctrl.vvp $ROOT/tb/msieve_ctrl_cosim.sv $ROOT/rtl/msieve_ctrl.sv || rm -f msieve_ctrl.check
source msieve_ctrl.check

* POWER-UP
* The supply ramps from 0 to vdd in 100 us, so it reaches 90% at 90 us. At slow_cold
* a 20 us step limit stopped the run on a step too small while bp and lp slewed up from
* ground (40 pF on tens of nanoamps takes about 0.3 ms), and 5 us carries it through.
option itl1=5000
tran 10u 10.2m 0 5u

* SETTLE FROM THE LOGIC
* settle must fall 66 to 68 clock periods after the rail becomes valid (two
* synchroniser stages, the 64-cycle count and the output register). A logic that
* never ran leaves settle high and stops the run here.
let settle_half = 0.5 * @vctrl_high[dc]
let rail_time = 0
let settle_time = 0
meas tran rail_time when v(vdd)=v(rail_valid) rise=1
meas tran settle_time when v(settle)=$&settle_half fall=1
let settle_cycles = (settle_time - rail_time) * 32768
if settle_time <= 0 | settle_cycles < 66 | settle_cycles > 68
  echo "Error: settle fell $&settle_cycles clock periods after the rail became valid, not 66 to 68"
  quit 1
end

* LATE LEVELS
meas tran vo_late find v(vo) at=10.09m
meas tran bp_late find v(xdut.bp) at=10.09m
meas tran lp_late find v(xdut.lp) at=10.09m
set vo_late = "$&vo_late"
set bp_late = "$&bp_late"
set lp_late = "$&lp_late"

* SETTLED LEVELS
* The operating point at full supply with settle held high is the balance that the
* settle pulse stores on the dividers. With settle low the bulks' level would rest on
* femtoamps of leakage, which no run of milliseconds can reach. libvvp starts only one
* simulation per process, so the deck is read again without the logic, on the ideal
* pins, and the run keeps its mismatch draw.
alterparam ctrl_pins=0
reset
option itl1=5000
op
let vo_error_mv = 1000 * abs($vo_late - v(vo))
let bp_error_mv = 1000 * abs($bp_late - v(xdut.bp))
let lp_error_mv = 1000 * abs($lp_late - v(xdut.lp))
print vo_error_mv bp_error_mv lp_error_mv
.endc
.end
