monotone-sieve test-mode response through the injection path and the buffer, pins from the control logic
.param iref_bench=4n iinj_bench=0 supply_start=0 test_request=1
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/monotone_sieve.spice
.include $ROOT/benches/fixture_macro.spice
.include $ROOT/benches/fixture_ctrl.spice
vsource src 0 dc {vdd/2}

* TESTER
* The tester powers the macro and requests test mode at 1 ms, so msieve_ctrl raises
* buf_en and closes the injection switch 64 cycles later, near 3.1 ms. The tester's
* 32 nA start at 3.5 ms, once the switch is closed, and harmonics 2 to 12 of 100 Hz
* at 2 nA each from 4 ms. v(tones) carries them at 10 mV per nA for the fit.
itester 0 iinj dc 0 pwl(0 0 3.5m 0 3.6m 32n)
vtone2 tones tone2 dc 0 sin(0 20m 200 4m 0 30)
vtone3 tone2 tone3 dc 0 sin(0 20m 300 4m 0 130)
vtone4 tone3 tone4 dc 0 sin(0 20m 400 4m 0 250)
vtone5 tone4 tone5 dc 0 sin(0 20m 500 4m 0 40)
vtone6 tone5 tone6 dc 0 sin(0 20m 600 4m 0 200)
vtone8 tone6 tone8 dc 0 sin(0 20m 800 4m 0 310)
vtone12 tone8 0 dc 0 sin(0 20m 1200 4m 0 95)
gtester 0 iinj tones 0 100n

.control
set num_threads=1
save v(tones) v(tbus) v(inj_en) v(buf_en)

* LOGIC IMAGE
* A failed build removes the empty check file, and sourcing a missing file stops
* ngspice with an error.
shell touch msieve_ctrl.check
shell iverilog -g2012 -s msieve_ctrl_cosim -o msieve_ctrl.vvp $ROOT/tb/msieve_ctrl_cosim.sv $ROOT/rtl/msieve_ctrl.sv || rm -f msieve_ctrl.check
source msieve_ctrl.check

* TEST MODE AFTER POWER-UP
* The post step fits the record from 10 to 30 ms at tbus, whole and as two halves.
tran 10u 30m 0 10u

* TEST ENTRY FROM THE LOGIC
* buf_en must be high and inj_en must have risen before the tester's current starts.
let enable_half = 0.5 * @vctrl_high[dc]
let buf_time = 0
let inj_time = 0
meas tran buf_time when v(buf_en)=$&enable_half rise=1
meas tran inj_time when v(inj_en)=$&enable_half rise=1
if buf_time <= 0 | inj_time <= buf_time | inj_time > 3.5m
  echo "Error: test entry out of order, buf_en at $&buf_time s and inj_en at $&inj_time s"
  quit 1
end

set wr_singlescale
set wr_vecnames
wrdata test.dat v(tones) v(tbus)
.endc
.end
