mimo_ota input device at the pair operating point
* cells:
.include corner.spi
.include cells.spi

* BIAS
vdd vdd 0 {vdd}
bsource source 0 v=v(vdd)-5*8.617e-5*(temper+273.15)
vbulk bulk 0 {vdd/2}
vdrain drain 0 0.2
vgate gate 0 0.2

xdevice drain gate source bulk sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

.control
set num_threads=1

* GATE FOR THE TARGET CURRENT
set target = 28.6e-9
set gate = 0.2
foreach step 1 2 3 4 5 6 7 8
  alter @vgate[dc] = $gate
  op
  let next = $gate - 1.3*8.617e-5*(273.15 + 27)*ln($target/i(vdrain))
  set gate = $&next
end

* GATE AND BULK TRANSCONDUCTANCE
let upper = $gate + 1e-3
alter @vgate[dc] = upper
op
set high = $&i(vdrain)
let lower = $gate - 1e-3
alter @vgate[dc] = lower
op
let gm = ($high - i(vdrain))/2e-3
set gm = $&gm
alter @vgate[dc] = $gate

op
set bulk = $&v(bulk)
let upper = $bulk + 1e-3
alter @vbulk[dc] = upper
op
set high = $&i(vdrain)
let lower = $bulk - 1e-3
alter @vbulk[dc] = lower
op
let gmb = ($high - i(vdrain))/2e-3
set gmb = $&gmb
alter @vbulk[dc] = $bulk

* FIGURES
op
let id_na = 1e9*i(vdrain)
let gm_ns = -1e9*$gm
let gmb_ns = -1e9*$gmb
let eta = gmb_ns/gm_ns
let vg_mv = 1000*v(gate)
let vsb_mv = 1000*(v(source) - v(bulk))
let ib_pa = 1e12*i(vbulk)
print id_na gm_ns gmb_ns eta vg_mv vsb_mv ib_pa
.endc
.end
