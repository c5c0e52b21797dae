mimo_ota output conductances and outp current against output voltage, biased from bias_bank

* BANK AT CODE 4
vbank vdd_bank 0 {vdd}
iref iref 0 4n
rref iref 0 10g
rcode0 code0 0 1k
rcode1 code1 0 1k
vlogic_high logic_high 0 {vlogic}
rlogic_high logic_high 0 1meg
vcode2 code2_drive 0 {vlogic}
rcode2 code2_drive code2 1k
rbuf buf_en 0 1k
rinj inj_en 0 1k
viset2 iset2 0 {vdd-0.3}
viset3 iset3 0 {vdd-0.3}
viset4 iset4 0 {vdd-0.3}
vibuf ibuf 0 {vdd-0.3}
vitest itest 0 {vdd-0.3}
xbank vdd_bank 0 iref code0 code1 code2 buf_en inj_en iset iset2 iset3 iset4 vb ibuf itest bias_bank

* OTA
vdd vdd 0 {vdd}
vref ref 0 {vdd/2}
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

.control
set num_threads=1
* Newton iteration takes thousands of steps to settle the teraohm bulks.
option itl1=5000

* CONDUCTANCES AT VREF, SETTLE LOW
op
ac lin 1 430 430
let g = real(i(vop))
set g = $&g
alter @vinp1[acmag] = 0
alter @vinn1[acmag] = 0
alter @vop[acmag] = 1
ac lin 1 430 430
let gout_p = -real(i(vop))
set gout_p = $&gout_p
alter @vop[acmag] = 0
alter @von[acmag] = 1
ac lin 1 430 430
let gout_n = -real(i(von))
set gout_n = $&gout_n

* OUTPUT SWEEP
* Settle is held high, so each bulk sits at its driven slot and the drive reaches the
* pair as a DC bulk difference. 40 mV a side gives about 10 nA at outp, the peak of the
* THD test. The loss is the drop of the signal current (half the difference of the two
* drives) against its value at vref, so the quiescent slope from gout_p cancels.
set drive = 0.04
let high = @vlogic_high[dc]
alter vsettle dc = $&high
alter @vinp1[dc] = $drive
alter @vinp2[dc] = $drive
alter @vinn1[dc] = -$drive
alter @vinn2[dc] = -$drive
dc vop 0.15 0.45 0.005
let vh = v(ref)[0]
let k = floor((vh - 0.15)/0.005 + 0.5)
set khalf = $&k
let k = floor((vh - 0.25)/0.005 + 0.5)
set klow = $&k
let k = floor((vh - 0.05)/0.005 + 0.5)
set khigh = $&k
let ip = i(vop)
let ip150 = ip[0]
let iplow = ip[$klow]
let iphalf = ip[$khalf]
let iphigh = ip[$khigh]
let ip400 = ip[50]
set ip150 = $&ip150
set iplow = $&iplow
set iphalf = $&iphalf
set iphigh = $&iphigh
set ip400 = $&ip400

alter @vinp1[dc] = -$drive
alter @vinp2[dc] = -$drive
alter @vinn1[dc] = $drive
alter @vinn2[dc] = $drive
dc vop 0.15 0.45 0.005
let in = i(vop)

* FIGURES
let g_ns = 1e9*$g
let gout_p_ns = 1e9*$gout_p
let gout_n_ns = 1e9*$gout_n
let gout_p_pct_g = 100*$gout_p/$g
let gout_n_pct_g = 100*$gout_n/$g
let isig_vref_na = 1e9*($iphalf - in[$khalf])/2
let loss_150_pct = 100*(1 - ($ip150 - in[0])/($iphalf - in[$khalf]))
let loss_low_pct = 100*(1 - ($iplow - in[$klow])/($iphalf - in[$khalf]))
let loss_high_pct = 100*(1 - ($iphigh - in[$khigh])/($iphalf - in[$khalf]))
let loss_400_pct = 100*(1 - ($ip400 - in[50])/($iphalf - in[$khalf]))
echo "g_ns = $&g_ns"
echo "gout_p_ns = $&gout_p_ns"
echo "gout_n_ns = $&gout_n_ns"
echo "gout_p_pct_g = $&gout_p_pct_g"
echo "gout_n_pct_g = $&gout_n_pct_g"
echo "isig_vref_na = $&isig_vref_na"
echo "loss_150_pct = $&loss_150_pct"
echo "loss_low_pct = $&loss_low_pct"
echo "loss_high_pct = $&loss_high_pct"
echo "loss_400_pct = $&loss_400_pct"
.endc
.end
