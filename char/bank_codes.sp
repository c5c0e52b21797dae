bias_bank code steps, off states, vb and supply current

* REFERENCE AND LOGIC
* Logic highs at 1.08 V, the lowest vlogic of any corner, so every switch is seen
* at its weakest drive.
iref iref 0 4n
rref iref 0 10g
vcode0 code0_s 0 0
vcode1 code1_s 0 0
vcode2 code2_s 0 0
vbuf buf_en_s 0 0
vinj inj_en_s 0 0
rcode0 code0_s code0 1k
rcode1 code1_s code1 1k
rcode2 code2_s code2 1k
rbuf buf_en_s buf_en 1k
rinj inj_en_s inj_en 1k

* LOADS
* Each iset output sinks from a copy of the OTA's iset diode (MSET_A and MSET_B of
* mimo_ota), read by viset1 to viset4.
vdd vdd 0 {vdd}
viset1 diode1 iset1 0
viset2 diode2 iset2 0
viset3 diode3 iset3 0
viset4 diode4 iset4 0
xset1_a set1_s diode1 vdd vdd sg13_lv_pmos w=18u l=10u ng=9 m=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
xset1_b diode1 diode1 set1_s vdd sg13_lv_pmos w=18u l=10u ng=9 m=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
xset2_a set2_s diode2 vdd vdd sg13_lv_pmos w=18u l=10u ng=9 m=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
xset2_b diode2 diode2 set2_s vdd sg13_lv_pmos w=18u l=10u ng=9 m=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
xset3_a set3_s diode3 vdd vdd sg13_lv_pmos w=18u l=10u ng=9 m=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
xset3_b diode3 diode3 set3_s vdd sg13_lv_pmos w=18u l=10u ng=9 m=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
xset4_a set4_s diode4 vdd vdd sg13_lv_pmos w=18u l=10u ng=9 m=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
xset4_b diode4 diode4 set4_s vdd sg13_lv_pmos w=18u l=10u ng=9 m=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
vibuf ibuf 0 {vdd-0.3}
vitest itest 0 {vdd-0.3}
cvb vb 0 1p

* Assumed OTA input device on vb, fed by an ideal tail of 1.5 Iset at code 4.
vpair pair_vdd 0 {vdd}
vhalf half 0 {vdd/2}
vdrain pair_d 0 {vdd/3}
itail pair_vdd pair_s 30n
xpair pair_d vb pair_s half sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
btemp kelvin 0 v=temper+273.15

xdut vdd 0 iref code0 code1 code2 buf_en inj_en iset1 iset2 iset3 iset4 vb ibuf itest bias_bank

.control
set num_threads=1
set err_max = 0
set err_code = -1

* CODE STEPS
let code = 0
while code < 8
  let bit2 = floor(code/4)
  let bit1 = floor((code - 4*bit2)/2)
  let bit0 = code - 4*bit2 - 2*bit1
  let level0 = 1.08*bit0
  let level1 = 1.08*bit1
  let level2 = 1.08*bit2
  let codenow = code
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  op
  let expect = 4e-9*(codenow + 1)
  let err1 = abs(i(viset1)/expect - 1)*100
  let err2 = abs(i(viset2)/expect - 1)*100
  let err3 = abs(i(viset3)/expect - 1)*100
  let err4 = abs(i(viset4)/expect - 1)*100
  let worst = max(max(err1, err2), max(err3, err4))
  let na1 = i(viset1)*1e9
  let na2 = i(viset2)*1e9
  let na3 = i(viset3)*1e9
  let na4 = i(viset4)*1e9
  echo "code $&codenow iset_na $&na1 $&na2 $&na3 $&na4 pin $&v(iset1) vb $&v(vb)"
  let previous = $err_max
  if worst > previous
    set err_max = "$&worst"
    set err_code = "$&codenow"
  end
  destroy all
  let code = codenow + 1
end

* CODE 4, EVERY ENABLE HIGH
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 1.08
alter vbuf dc = 1.08
alter vinj dc = 1.08
op
let ibuf_on = -i(vibuf)*1e9
let itest_on = -i(vitest)*1e9
set ibuf_na = "$&ibuf_on"
set itest_na = "$&itest_on"

* CODE 4, NORMAL MODE
alter vbuf dc = 0
alter vinj dc = 0
op
let ibuf_off = abs(i(vibuf))*1e9
let itest_off = abs(i(vitest))*1e9
let idd = -i(vdd)*1e9
let headroom = (v(pair_vdd) - v(pair_s))/(8.617e-5*v(kelvin))

echo "iset_err_max_pct = $err_max"
echo "iset_err_code = $err_code"
echo "vb_v = $&v(vb)"
echo "pair_headroom_ut = $&headroom"
echo "idd_na = $&idd"
echo "ibuf_na = $ibuf_na"
echo "ibuf_off_na = $&ibuf_off"
echo "itest_na = $itest_na"
echo "itest_off_na = $&itest_off"
.endc
.end
