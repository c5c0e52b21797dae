mimo_ota bias point from bias_bank with settle high, bulks held at their slots

* BANK
vbank vdd_bank 0 {vdd}
iref iref 0 4n
rref iref 0 10g
vcode0 code0_drive 0 0
vcode1 code1_drive 0 0
vlogic_high logic_high 0 {vlogic}
rlogic_high logic_high 0 1meg
vcode2 code2_drive 0 {vlogic}
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k
rbuf buf_en 0 1k
rinj inj_en 0 1k
viset2 iset2 0 {vdd-0.3}
viset3 iset3 0 {vdd-0.3}
viset4 iset4 0 {vdd-0.3}
vibuf ibuf 0 {vdd-0.3}
vitest itest 0 {vdd-0.3}
xbank vdd_bank 0 iref code0 code1 code2 buf_en inj_en iset_bank iset2 iset3 iset4 vb ibuf itest bias_bank
viset iset iset_bank 0

* OTA
* With settle high each bulk is tied to its first slot, so no node hangs on the
* pseudo-resistors alone, and the operating point converges at the cold corners too,
* where the settle-low point of ota_gsweep does not. The bulks sit at vref here, about
* 50 mV below their settle-low level, so vsb is larger than in normal operation.
vdd vdd 0 {vdd}
vref ref 0 {vdd/2}
btemp kelvin 0 v=temper+273.15
vsettle settle_drive 0 {vlogic}
rsettle settle_drive settle 1k
vinp1 inp1 ref 0
vinn1 inn1 ref 0
vinp2 inp2 ref 0
vinn2 inn2 ref 0
vop outp ref 0
von outn ref 0

xdut vdd 0 inp1 inp2 inn1 inn2 outp outn iset vb settle bulkp bulkn mimo_ota
cwellp bulkp 0 90f
cwelln bulkn 0 90f

.control
set num_threads=1
let high = @vlogic_high[dc]
set high = "$&high"

foreach code 4 7
  let bit2 = floor($code/4)
  let bit1 = floor(($code - 4*bit2)/2)
  let bit0 = $code - 4*bit2 - 2*bit1
  let level0 = $high*bit0
  let level1 = $high*bit1
  let level2 = $high*bit2
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  op
  let ut = 8.617e-5*v(kelvin)
  let iset_na = 1e9*i(viset)
  let vb_mv = 1000*v(vb)
  let tail = min(v(vdd) - v(xdut.sourcep), v(vdd) - v(xdut.sourcen))
  let pair = min(v(xdut.sourcep) - v(xdut.drainp), v(xdut.sourcen) - v(xdut.drainn))
  let tail_mv = 1000*tail
  let tail_ut = tail/ut
  let pair_mv = 1000*pair
  let pair_ut = pair/ut
  let vsb_mv = 1000*max(v(xdut.sourcep) - v(bulkp), v(xdut.sourcen) - v(bulkn))
  let iset_node_mv = 1000*v(iset)
  echo "iset_na_code$code = $&iset_na"
  echo "vb_mv_code$code = $&vb_mv"
  echo "tail_vds_mv_code$code = $&tail_mv"
  echo "tail_vds_ut_code$code = $&tail_ut"
  echo "pair_vds_mv_code$code = $&pair_mv"
  echo "pair_vds_ut_code$code = $&pair_ut"
  echo "vsb_mv_code$code = $&vsb_mv"
  echo "iset_pin_mv_code$code = $&iset_node_mv"
end
.endc
.end
