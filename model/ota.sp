mimo_ota slot, output and large-signal figures for the model, biased from bias_bank at code 4
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* BANK AT CODE 4
vbank vdd_bank 0 {vdd}
iref iref 0 4n
rref iref 0 10g
rcode0 code0 0 1k
rcode1 code1 0 1k
vcode2 code2_drive 0 {vlogic}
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
vlogic_high logic_high 0 {vlogic}
vsettle settle_drive 0 0
rsettle settle_drive settle 1k
vinp1 inp1 ref dc 0 ac 0.5
vinn1 inn1 ref dc 0 ac 0.5 180
vinp2 inp2 ref 0
vinn2 inn2 ref 0
vop outp 0 dc {vdd/2} ac 0
von outn ref dc 0 ac 0
xdut vdd 0 inp1 inp2 inn1 inn2 outp outn iset vb settle bulkp bulkn mimo_ota
cwellp bulkp 0 90f
cwelln bulkn 0 90f

* ONE CAPACITOR UNIT
vunit unit 0 dc 0 ac 0
xunit unit 0 cap_cmim w=40.77u l=40.77u m=1

.control
set num_threads=1
* At 0 C Newton iteration needs more than the default 100 steps to settle the bulks
* on their floor conductance.
option itl1=5000

* CODE-4 POINT, SETTLE LOW
op
let iset_na = 1e9*i(viset)
let bulkp_offset_mv = 1000*(v(bulkp) - v(inp1))
let bulkn_offset_mv = 1000*(v(bulkn) - v(inn1))
echo "iset_na = $&iset_na"
echo "bulkp_offset_mv = $&bulkp_offset_mv"
echo "bulkn_offset_mv = $&bulkn_offset_mv"

* SLOT GAIN AND INPUT LOAD
ac lin 1 430 430
let g_ns = 1e9*real(i(vop))
let beta = 2*mag(v(bulkp))
let cslot_ff = 1e15*abs(imag(i(vinp1)))/(2*pi*430*0.5)
echo "g_ns = $&g_ns"
echo "beta = $&beta"
echo "cslot_ff = $&cslot_ff"

* OUTPUT CONDUCTANCES
alter @vinp1[acmag] = 0
alter @vinn1[acmag] = 0
alter @vop[acmag] = 1
ac lin 1 430 430
let gout_p_ns = -1e9*real(i(vop))
echo "gout_p_ns = $&gout_p_ns"
alter @vop[acmag] = 0
alter @von[acmag] = 1
ac lin 1 430 430
let gout_n_ns = -1e9*real(i(von))
echo "gout_n_ns = $&gout_n_ns"
alter @von[acmag] = 0
alter @vunit[acmag] = 1
ac lin 1 430 430
let cunit_pf = 1e12*abs(imag(i(vunit)))/(2*pi*430)
echo "cunit_pf = $&cunit_pf"

* LARGE-SIGNAL CURVES
* Settle is held high, so each bulk sits at its slot-1 input and the sweep is the
* bulk itself, first on the + side and then on the - side. outp is held at vref.
let high = @vlogic_high[dc]
alter vsettle dc = $&high
set wr_singlescale
set wr_vecnames
dc vinp1 -0.25 0.25 0.01
let bulk_v = v(inp1) - v(ref)
let outp_a = i(vop)
wrdata curve_p.dat bulk_v outp_a
alter vinp1 dc = 0
dc vinn1 -0.25 0.25 0.01
let bulk_v = v(inn1) - v(ref)
let outp_a = i(vop)
wrdata curve_n.dat bulk_v outp_a
alter vinn1 dc = 0

* OUTPUT STAGES
* Each output is swept from vss to vdd with no drive and with the + bulk at either
* end of the curves above.
let supply = @vdd[dc]
let bottom = -supply / 2
let top = supply / 2
set supply = "$&supply"
set bottom = "$&bottom"
set top = "$&top"
alter vinp1 dc = 0
dc vop 0 $supply 0.005
let out_v = v(outp)
let out_a = i(vop)
wrdata outp_zero.dat out_v out_a
dc von $bottom $top 0.005
let out_v = v(outn)
let out_a = i(von)
wrdata outn_zero.dat out_v out_a

alter vinp1 dc = 0.25
dc vop 0 $supply 0.005
let out_v = v(outp)
let out_a = i(vop)
wrdata outp_plus.dat out_v out_a
dc von $bottom $top 0.005
let out_v = v(outn)
let out_a = i(von)
wrdata outn_plus.dat out_v out_a

alter vinp1 dc = -0.25
dc vop 0 $supply 0.005
let out_v = v(outp)
let out_a = i(vop)
wrdata outp_minus.dat out_v out_a
dc von $bottom $top 0.005
let out_v = v(outn)
let out_a = i(von)
wrdata outn_minus.dat out_v out_a
.endc
.end
