monotone-sieve power-up with the settle pulse from the control logic
.param iref_bench=4n iinj_bench=0 supply_start=0
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/monotone_sieve.spice
.include $ROOT/benches/fixture_macro.spice
.include $ROOT/benches/fixture_ctrl.spice
vsource src 0 dc {vdd/2}

.control
set num_threads=1
save v(vdd) v(rail_valid) v(settle)

* LOGIC IMAGE
* A failed build removes the empty check file, and sourcing a missing file stops
* ngspice with an error.
shell touch msieve_ctrl.check
shell iverilog -g2012 -s msieve_ctrl_cosim -o msieve_ctrl.vvp $ROOT/tb/msieve_ctrl_cosim.sv $ROOT/rtl/msieve_ctrl.sv || rm -f msieve_ctrl.check
source msieve_ctrl.check

* POWER-UP
* The supply ramps from 0 to vdd in 100 us, so it reaches 90% at 90 us and the run
* ends 10 ms later. At slow_cold a 20 us step limit stopped the run on a step too
* small while bp and lp slewed up from ground (40 pF on tens of nanoamps takes about
* 0.3 ms), and 5 us carries it through. The run starts from every node at 0 V (uic),
* the unpowered macro, because with the rail at zero its inner nodes have no DC level
* to solve for; an operating point at full supply would not be the state at t = 0.
* From that start a 10 us first step failed at the initial time point in 5 of 8
* mismatch samples at typical, and 1 us does not.
tran 1u 10.09m 0 5u uic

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

* LEVELS AT 10 MS
* Every node at the end of the run, in the form that the settling run writes, for
* the post step to set against settled.ic.
wrnodev powerup.ic
.endc
.end
