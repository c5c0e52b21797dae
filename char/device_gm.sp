mimo_ota input device (W 10 um, L 2 um, ng 2) at the pair operating point

* BIAS
vdd vdd 0 {vdd}
bsource source 0 v=v(vdd)-5*8.617e-5*(temper+273.15)
btemp kelvin 0 v=temper+273.15
vbulk bulk 0 dc {vdd/2} ac 0
vdrain drain 0 0.2
vgate gate 0 dc 0.2 ac 0

xdevice drain gate source bulk sg13_lv_pmos w=10u l=2u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u

.control
set num_threads=1

* GATE FOR THE TARGET CURRENT
* Newton steps on the weak-inversion law, n = 1.3
set gate = 0.2
foreach step 1 2 3 4 5 6 7 8
  alter @vgate[dc] = $gate
  op
  let next = $gate - 1.3*8.617e-5*v(kelvin)*ln(30n/i(vdrain))
  set gate = $&next
end
alter @vgate[dc] = $gate
op
let kelvin = v(kelvin)
let id = i(vdrain)
let vg_mv = 1000*v(gate)
let vsb_mv = 1000*(v(source) - v(bulk))
let vsd_mv = 1000*(v(source) - v(drain))
let ib_pa = 1e12*i(vbulk)
let headroom_ut = (v(vdd) - v(source))/(8.617e-5*kelvin)
set kelvin = $&kelvin
set id = $&id
set vg_mv = $&vg_mv
set vsb_mv = $&vsb_mv
set vsd_mv = $&vsd_mv
set ib_pa = $&ib_pa
set headroom_ut = $&headroom_ut

* GATE AND BULK TRANSCONDUCTANCE
alter @vgate[acmag] = 1
ac lin 1 100 100
let gm = -real(i(vdrain))
set gm = $&gm
alter @vgate[acmag] = 0
alter @vbulk[acmag] = 1
ac lin 1 100 100
let gmb = -real(i(vdrain))

* FIGURES
let id_na = 1e9*$id
let gm_ns = 1e9*$gm
let gmb_ns = 1e9*gmb
let eta = gmb/$gm
let n_slope = $id/($gm*8.617e-5*$kelvin)
let gmb_per_id = gmb/$id
echo "id_na = $&id_na"
echo "vg_mv = $vg_mv"
echo "vsb_mv = $vsb_mv"
echo "vsd_mv = $vsd_mv"
echo "headroom_ut = $headroom_ut"
echo "gm_ns = $&gm_ns"
echo "gmb_ns = $&gmb_ns"
echo "eta = $&eta"
echo "n_slope = $&n_slope"
echo "gmb_per_id_v = $&gmb_per_id"
echo "ib_pa = $ib_pa"
.endc
.end
