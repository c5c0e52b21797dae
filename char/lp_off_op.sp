monotone_sieve operating point with lp_en low: offsets, T-switch leakage and the bias of every OTA
.param code=4 lp_on=0 buf_on=0 inj_on=0 settle_on=0 settle_end=1m iref_bench=4n iinj_bench=0 supply_start={vdd}
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/monotone_sieve.spice
.include $ROOT/benches/fixture.spice
vsource src 0 {vdd/2}

* SWITCH CURRENTS
* Each T-switch device is a PSP instance inside the kit's subcircuit, so no source can
* be put in series with it. The currents are read from the instance's terminal currents.
* PSP swaps drain and source when the drain is the lower terminal of the nMOS, so ide
* is the current into the higher terminal and ise the current into the lower one, and
* the terminal on each side is picked by the sign of the voltage across the device.
* switch_lp_pa flows out of xtseries2 into lp, ota3_out_pa from lp3 into xtseries1.

.control
set num_threads=1
* Newton iteration takes thousands of steps to settle the teraohm bulks.
option itl1=5000
op

let vref_v = v(vref)
let vo_mv = 1000*(v(vo) - vref_v)
let lp_mv = 1000*(v(xdut.lp) - vref_v)
let bp_mv = 1000*(v(xdut.bp) - vref_v)
let lp3_mv = 1000*(v(xdut.xcore.lp3) - vref_v)
let tmid_mv = 1000*(v(xdut.xcore.tmid) - vref_v)

if v(xdut.xcore.tmid) >= v(xdut.lp)
  let into_lp = -@n.xdut.xcore.xtseries2.nsg13_lv_nmos[ise]
else
  let into_lp = -@n.xdut.xcore.xtseries2.nsg13_lv_nmos[ide]
end
if v(xdut.xcore.lp3) >= v(xdut.xcore.tmid)
  let out3 = @n.xdut.xcore.xtseries1.nsg13_lv_nmos[ide]
else
  let out3 = @n.xdut.xcore.xtseries1.nsg13_lv_nmos[ise]
end
let switch_lp_pa = 1e12*into_lp
let ota3_out_pa = 1e12*out3
let switch_gds_ns = 1e9*@n.xdut.xcore.xtseries2.nsg13_lv_nmos[gds]

echo "vo_mv = $&vo_mv"
echo "lp_mv = $&lp_mv"
echo "bp_mv = $&bp_mv"
echo "lp3_mv = $&lp3_mv"
echo "tmid_mv = $&tmid_mv"
echo "ota3_out_pa = $&ota3_out_pa"
echo "switch_lp_pa = $&switch_lp_pa"
echo "switch_gds_ns = $&switch_gds_ns"

* EVERY OTA
* Worse side of each OTA: the smaller drain-source voltage, the larger source-bulk forward
* bias and the bulk further from vref.
foreach ota 1 2 3 4
  set path = xdut.xcore.xota{$ota}
  let tail = 1000*min(v(vdd) - v({$path}.sourcep), v(vdd) - v({$path}.sourcen))
  let pair = 1000*min(v({$path}.sourcep) - v({$path}.drainp), v({$path}.sourcen) - v({$path}.drainn))
  let vsb = 1000*max(v({$path}.sourcep) - v(xdut.xcore.bulkp{$ota}), v({$path}.sourcen) - v(xdut.xcore.bulkn{$ota}))
  let bulkp = 1000*(v(xdut.xcore.bulkp{$ota}) - vref_v)
  let bulkn = 1000*(v(xdut.xcore.bulkn{$ota}) - vref_v)
  let bulk = bulkp
  if abs(bulkn) > abs(bulkp)
    let bulk = bulkn
  end
  echo "ota{$ota}_tail_vds_mv = $&tail"
  echo "ota{$ota}_pair_vds_mv = $&pair"
  echo "ota{$ota}_vsb_mv = $&vsb"
  echo "ota{$ota}_bulk_mv = $&bulk"
end
.endc
.end
