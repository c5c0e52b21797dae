mimo_ota slot transconductance and bias point, biased from bias_bank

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
vdd vdd 0 {vdd}
vref ref 0 {vdd/2}
btemp kelvin 0 v=temper+273.15
rsettle settle 0 1k

* Equal and opposite AC on one slot of each side, so the outp current is g for one slot.
vinp1 inp1 ref dc 0 ac 0.5
vinn1 inn1 ref dc 0 ac 0.5 180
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
* Newton iteration takes thousands of steps to settle the teraohm bulks.
option itl1=5000

* CODE-4 POINT
op
let ut = 8.617e-5*v(kelvin)
let iset_na = 1e9*i(viset)
* idd_na holds Iset too, which the bank draws through the iset diode.
let idd_na = -1e9*i(vdd)
let vb_mv = 1000*v(vb)
let tail_vds_mv = 1000*min(v(vdd) - v(xdut.sourcep), v(vdd) - v(xdut.sourcen))
let pair_vds_mv = 1000*min(v(xdut.sourcep) - v(xdut.drainp), v(xdut.sourcen) - v(xdut.drainn))
let tail_vds_ut = 1e-3*tail_vds_mv/ut
let pair_vds_ut = 1e-3*pair_vds_mv/ut
let bulkp_error_mv = 1000*(v(bulkp) - v(ref))
let bulkn_error_mv = 1000*(v(bulkn) - v(ref))
let vsb_mv = 1000*max(v(xdut.sourcep) - v(bulkp), v(xdut.sourcen) - v(bulkn))
set iset_na = $&iset_na
set idd_na = $&idd_na
set vb_mv = $&vb_mv
set tail_vds_mv = $&tail_vds_mv
set pair_vds_mv = $&pair_vds_mv
set tail_vds_ut = $&tail_vds_ut
set pair_vds_ut = $&pair_vds_ut
set bulkp_error_mv = $&bulkp_error_mv
set bulkn_error_mv = $&bulkn_error_mv
set vsb_mv = $&vsb_mv

* SLOT GAIN
ac lin 1 430 430
let g_ns = 1e9*real(i(vop))
let ratio_n = real(i(von))/real(i(vop))
let beta_p = 2*mag(v(bulkp))
let beta_n = 2*mag(v(bulkn))
let gmb_eff_ns = g_ns/(beta_p*2/3)
echo "g_ns = $&g_ns"
echo "ratio_n = $&ratio_n"
echo "beta_p = $&beta_p"
echo "beta_n = $&beta_n"
echo "gmb_eff_ns = $&gmb_eff_ns"
echo "iset_na = $iset_na"
echo "idd_na = $idd_na"
echo "vb_mv = $vb_mv"
echo "tail_vds_mv = $tail_vds_mv"
echo "tail_vds_ut = $tail_vds_ut"
echo "pair_vds_mv = $pair_vds_mv"
echo "pair_vds_ut = $pair_vds_ut"
echo "bulkp_error_mv = $bulkp_error_mv"
echo "bulkn_error_mv = $bulkn_error_mv"
echo "vsb_mv = $vsb_mv"

* CODE SWEEP
foreach code 0 1 4 7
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
  let iset_code = 1e9*i(viset)
  set iset_code = $&iset_code
  ac lin 1 430 430
  let g = 1e9*real(i(vop))
  echo "iset_na_code$code = $iset_code"
  echo "g_ns_code$code = $&g"
end
.endc
.end
