monotone-sieve multitone response of the whole macro, normal mode, pins from the control logic
.param iref_bench=4n iinj_bench=0 supply_start=0
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/monotone_sieve.spice
.include $ROOT/benches/fixture_macro.spice
.include $ROOT/benches/fixture_ctrl.spice

* TONES
* Harmonics 3 to 24 of 50 Hz at 10 mV each, with spread phases to keep the crest
* factor low. They start at 3 ms, after settle falls at about 2.1 ms, and the post
* step takes the last 20 ms, one period of 50 Hz.
vtone3 src tone3 dc 0 sin(0 10m 150 3m 0 30)
vtone5 tone3 tone5 dc 0 sin(0 10m 250 3m 0 130)
vtone7 tone5 tone7 dc 0 sin(0 10m 350 3m 0 250)
vtone9 tone7 tone9 dc 0 sin(0 10m 450 3m 0 40)
vtone12 tone9 tone12 dc 0 sin(0 10m 600 3m 0 200)
vtone16 tone12 tone16 dc 0 sin(0 10m 800 3m 0 310)
vtone24 tone16 tone24 dc 0 sin(0 10m 1200 3m 0 95)
vsource tone24 0 dc {vdd/2}

.control
set num_threads=1
save v(vo) v(src) v(vdd) v(rail_valid) v(settle)

* LOGIC IMAGE
* A failed build removes the empty check file, and sourcing a missing file stops
* ngspice with an error.
shell touch msieve_ctrl.check
shell iverilog -g2012 -s msieve_ctrl_cosim -o msieve_ctrl.vvp $ROOT/tb/msieve_ctrl_cosim.sv $ROOT/rtl/msieve_ctrl.sv || rm -f msieve_ctrl.check
source msieve_ctrl.check

* POWER-UP
* From every node at 0 V (uic), the unpowered macro, as in the startup bench.
tran 1u 40m 0 10u uic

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

set wr_singlescale
set wr_vecnames
wrdata job.dat v(src) v(vo)
.endc
.end
