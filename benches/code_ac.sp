monotone-sieve band-pass response at each of the eight codes, on the DC solution
.param code=4 lp_on=0 buf_on=0 inj_on=0 settle_on=0 settle_end=1m iref_bench=4n iinj_bench=0 supply_start={vdd}
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/monotone_sieve.spice
.include $ROOT/benches/fixture.spice
vsource src 0 dc {vdd/2} ac 1

.control
set num_threads=1
option itl1=5000
set wr_singlescale
set wr_vecnames
let logic = @vlogic_high[dc]

* EACH CODE
* The code pins step through their drive sources, and every code gets its own DC
* solution, whose levels the post step holds to vref as in the noise bench.
foreach bit2 0 1
  foreach bit1 0 1
    foreach bit0 0 1
      let level2 = $bit2 * logic
      let level1 = $bit1 * logic
      let level0 = $bit0 * logic
      alter vcode2 dc = $&level2
      alter vcode1 dc = $&level1
      alter vcode0 dc = $&level0
      op
      echo "code = $bit2$bit1$bit0"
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
      ac dec 100 5 20k
      let hre = real(v(vo))
      let him = imag(v(vo))
      wrdata code_ac_{$bit2}{$bit1}{$bit0}.dat hre him
      destroy all
    end
  end
end
.endc
.end
