monotone-sieve distortion, 200 mVpp at vo at f0
.param code=4 lp_on=0 buf_on=0 inj_on=0 settle_on=1 settle_end=2.1m iref_bench=4n iinj_bench=0 supply_start={vdd}
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/monotone_sieve.spice
.include $ROOT/benches/fixture.spice
vsource src 0 dc {vdd/2} ac 1 sin({vdd/2} 0.1 430)

.control
set num_threads=1
save v(vo) v(src)

* The teraohm bulks take thousands of Newton steps even with settle high.
option itl1=5000

* FIRST GUESS
* The design's f0, Q and unity peak gain. The settled operating point is not used,
* because at 0 C Newton iteration finds none on the teraohm bulks, and the transients
* run in the pulse state anyway.
let dc_level = @vsource[dc]
set offset = "$&dc_level"
set frequency = 430
set amplitude = 0.1
set quality = 2

* FOUR TRANSIENTS
* Each is a power-up with the settle pulse, then twelve periods of the tone from 3 ms,
* the last four measured. The tone waits for the end of settle, because the divider
* would store its instantaneous value. The transient's operating point is taken with
* settle high, from the fixture's dc values. The bulks sit in their pulse state here, not in the
* settled one, so each run corrects the tone to the transient's own f0 from the phase
* of vo, and the drive to 200 mVpp at vo from its swing. The fourth run is measured.
foreach pass 1 2 3 4
    alter @vsource[sin] = [ $offset $amplitude $frequency 3m ]
    let period = 1 / $frequency
    let step = period / 400
    let stop = 3m + 12 * period
    let start = 3m + 8 * period
    set start = "$&start"
    set stop = "$&stop"
    tran $&step $&stop 0 $&step
    let omega = 2 * pi * $frequency
    let vo_cos = v(vo) * cos(omega * time)
    let vo_sin = v(vo) * sin(omega * time)
    let src_cos = v(src) * cos(omega * time)
    let src_sin = v(src) * sin(omega * time)
    meas tran vo_re integ vo_cos from=$start to=$stop
    meas tran vo_im integ vo_sin from=$start to=$stop
    meas tran src_re integ src_cos from=$start to=$stop
    meas tran src_im integ src_sin from=$start to=$stop
    meas tran vo_pp pp v(vo) from=$start to=$stop
    let response = -(vo_re - j(vo_im)) / (src_re - j(src_im))
    let lag = ph(response)
    echo "pass $pass at $frequency Hz: vo $&vo_pp Vpp, phase off f0 $&lag rad"
    if $pass < 4
        * band-pass phase -atan(Q (x - 1/x)) at x = f / f0, gain cos(phase) of the peak
        let u = -tan(lag) / $quality
        let x = (u + sqrt(u^2 + 4)) / 2
        let next_amplitude = $amplitude * 0.2 / vo_pp * cos(lag)
        let next_frequency = $frequency / x
        set amplitude = "$&next_amplitude"
        set frequency = "$&next_frequency"
    end
end

set window = "$frequency $start $stop"
echo "$window" > thd.window
set wr_singlescale
set wr_vecnames
wrdata thd.dat v(vo)
.endc
.end
