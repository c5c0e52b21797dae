mimo_ota transconductance per slot against iset
* cells: mimo_ota
.include corner.spi
.include cells.spi

.param gain=1.43
.param iset=20n

* SUPPLIES
vdd vdd 0 {vdd}
vref ref 0 {vdd/2}

* SLOTS
* Equal and opposite AC on one slot of each side, so the output current is g for one slot.
vinp1 inp1 ref dc 0 ac 0.5
vinn1 inn1 ref dc 0 ac 0.5 180
vinp2 inp2 ref 0
vinn2 inn2 ref 0

* OUTPUTS HELD AT VREF
vop outp ref dc 0 ac 0
von outn ref dc 0 ac 0

* BANK STAND-IN
iset iset 0 {iset}
vsettle settle_drive 0 0
rsettle settle_drive settle 1k

* vb replica, input device at the tail current with its source 5 UT below vdd. vb is found by
* iterating in the control block, because a diode-connected replica on an ideal current sink
* made the operating point fail to converge.
bsource replica_source 0 v=v(vdd)-5*8.617e-5*(temper+273.15)
vreplica replica_drain 0 0.2
vvb vb 0 0.25
xreplica replica_drain vb replica_source ref sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

xdut vdd 0 inp1 inp2 inn1 inn2 outp outn iset vb settle mimo_ota

* The bulks sit on pseudo-resistors near 1 TOhm, so gmin is lowered to keep it out of their DC
* level, and the operating point needs the extra iterations and the nodeset.
.options gmin=1e-15 itl1=1000
.nodeset v(xdut.bulkp)={vdd/2} v(xdut.bulkn)={vdd/2}

.control
set num_threads=1
let gain = 1.43

* CODE-4 POINT
let iset = 20n
set vb = 0.25
foreach step 1 2 3 4 5 6
  alter @vvb[dc] = $vb
  op
  let next = $vb + 1.3*8.617e-5*(273.15 + 27)*ln(i(vreplica)/(gain*iset))
  set vb = $&next
end
alter @vvb[dc] = $vb
op
let vb_mv = 1000*v(vb)
let tail_vds_mv = 1000*(v(vdd) - v(xdut.sourcep))
let pair_vds_mv = 1000*(v(xdut.sourcep) - v(xdut.drainp))
let bulkp_error_mv = 1000*(v(xdut.bulkp) - v(ref))
let bulkn_error_mv = 1000*(v(xdut.bulkn) - v(ref))
let idd_na = -1e9*i(vdd)
print vb_mv tail_vds_mv pair_vds_mv bulkp_error_mv bulkn_error_mv idd_na
ac lin 1 430 430
let g_ns = 1e9*real(i(vop))
let ratio_n = real(i(von))/real(i(vop))
let beta = 2*mag(v(xdut.bulkp))
print g_ns ratio_n beta

* OUTPUT CONDUCTANCE
alter @vinp1[acmag] = 0
alter @vinn1[acmag] = 0
alter @vop[acmag] = 1
alter @von[acmag] = 1
ac lin 1 430 430
let gout_p_ns = -1e9*real(i(vop))
let gout_n_ns = -1e9*real(i(von))
print gout_p_ns gout_n_ns
alter @vinp1[acmag] = 0.5
alter @vinn1[acmag] = 0.5
alter @vop[acmag] = 0
alter @von[acmag] = 0

* OFF AT ISET = 0
alter @iset[dc] = 0
op
let idd_off_na = -1e9*i(vdd)
let outp_off_na = 1e9*i(vop)
print idd_off_na outp_off_na

* SWEEP OVER ISET
foreach current 4n 8n 20n 32n
  alter @iset[dc] = $current
  let iset = $current
  set vb = 0.25
  foreach step 1 2 3 4 5 6
    alter @vvb[dc] = $vb
    op
    let next = $vb + 1.3*8.617e-5*(273.15 + 27)*ln(i(vreplica)/(gain*iset))
    set vb = $&next
  end
  alter @vvb[dc] = $vb
  ac lin 1 430 430
  let g = 1e9*real(i(vop))
  echo "g_ns_iset_$current = $&g"
end
.endc
.end
