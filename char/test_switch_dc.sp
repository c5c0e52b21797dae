test_switch DC balance, injection gain, pin pole and off state at bp

* BANK AT CODE 4
* Logic highs at 1.08 V, the lowest vlogic of any corner.
iref iref 0 4n
rref iref 0 10g
vcode2 code2_s 0 1.08
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 code2_s code2 1k
rbuf buf_en 0 1k
viset iset 0 {vdd-0.3}
cvb vb 0 1p
xbank vdd 0 iref code0 code1 code2 buf_en inj_en iset iset iset iset vb ibuf_load itest bias_bank
vibuf ibuf_load 0 {vdd-0.3}

* TESTER AND FILTER NODE
vdd vdd 0 {vdd}
vinj inj_en_s 0 1.08
rinj inj_en_s inj_en 1k
iinj 0 iinj dc 32n ac 1
rpin iinj 0 100meg
cpin iinj 0 5p
vbp bp 0 {vdd/2}

* Current into bp as a voltage, for the pole search.
fsense 0 sense vbp 1
rsense sense 0 1

xdut vdd 0 iinj bp inj_en itest test_switch

.control
set num_threads=1

* INJECTION ON
op
let idc = i(vbp)*1e9
set idc_na = "$&idc"
let pin = v(iinj)
set pin_v = "$&pin"
let bpdc = v(bp)
set bp_v = "$&bpdc"

ac dec 40 1 1meg
let gain = -real(i(vbp)[0])
let gain_err = (8*gain - 1)*100
let corner = vm(sense)[0]/sqrt(2)
meas ac pin_pole_hz when vm(sense)=$&corner fall=1
let pole_khz = pin_pole_hz/1e3
set gain_val = "$&gain"
set gain_err_pct = "$&gain_err"
set pole_val = "$&pole_khz"

* INJECTION OFF
alter vinj dc = 0
let low = $bp_v - 0.01
let high = $bp_v + 0.01
dc vbp $&low $&high 0.01
let ioff = i(vbp)[1]*1e9
let goff = -(i(vbp)[2] - i(vbp)[0])/0.02*1e9
let park = v(iinj)[1]

echo "idc_bp_na = $idc_na"
echo "pin_v = $pin_v"
echo "gain = $gain_val"
echo "gain_err_pct = $gain_err_pct"
echo "pin_pole_khz = $pole_val"
echo "ioff_bp_na = $&ioff"
echo "goff_bp_ns = $&goff"
echo "park_v = $&park"
.endc
.end
