mimo_ota outp current against output voltage
* cells: mimo_ota
.include corner.spi
.include cells.spi

.param gain=1.43
.param iset=20n
.param drive=40m

* SUPPLIES
vdd vdd 0 {vdd}
vref ref 0 {vdd/2}

* SLOTS
* Settle is held high so that the bulks follow inp1 and inn1 at DC through the switches rather than
* through the pseudo-resistors, which keeps the sweep convergent. 40 mV a side gives about 10 nA
* at outp, the peak current of the THD test.
vinp1 inp1 ref {drive}
vinp2 inp2 ref {drive}
vinn1 inn1 ref {-drive}
vinn2 inn2 ref {-drive}

* OUTPUTS
vop outp 0 {vdd/2}
von outn ref 0

* BANK STAND-IN
iset iset 0 {iset}
vsettle settle_drive 0 1.2
rsettle settle_drive settle 1k
bsource replica_source 0 v=v(vdd)-5*8.617e-5*(temper+273.15)
ireplica vb 0 {gain*iset}
xreplica vb vb replica_source ref sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

xdut vdd 0 inp1 inp2 inn1 inn2 outp outn iset vb settle mimo_ota

.options itl1=1000 itl2=1000

.control
set num_threads=1

* POSITIVE DRIVE
dc vop 0.15 0.4 0.005
let vh = v(ref)[0]
set vhalf = $&vh
meas dc ip150 find i(vop) at=0.15
set ip150 = $&ip150
meas dc ip200 find i(vop) at=0.2
set ip200 = $&ip200
meas dc iphalf find i(vop) at=$vhalf
set iphalf = $&iphalf
meas dc ip400 find i(vop) at=0.4
set ip400 = $&ip400

* NEGATIVE DRIVE
alter @vinp1[dc] = -40m
alter @vinp2[dc] = -40m
alter @vinn1[dc] = 40m
alter @vinn2[dc] = 40m
dc vop 0.15 0.4 0.005
meas dc in150 find i(vop) at=0.15
set in150 = $&in150
meas dc in200 find i(vop) at=0.2
set in200 = $&in200
meas dc inhalf find i(vop) at=$vhalf
set inhalf = $&inhalf
meas dc in400 find i(vop) at=0.4
set in400 = $&in400

* FIGURES
* The loss is the drop of the signal current (half the difference of the two drives)
* against its value at vref, so the quiescent slope from the output conductance cancels.
let iout_150_na = 1e9*$ip150
let iout_200_na = 1e9*$ip200
let iout_vref_na = 1e9*$iphalf
let iout_400_na = 1e9*$ip400
let loss_150_pct = 100*(1 - ($ip150 - $in150)/($iphalf - $inhalf))
let loss_200_pct = 100*(1 - ($ip200 - $in200)/($iphalf - $inhalf))
let loss_400_pct = 100*(1 - ($ip400 - $in400)/($iphalf - $inhalf))
print iout_150_na iout_200_na iout_vref_na iout_400_na
print loss_150_pct loss_200_pct loss_400_pct
.endc
.end
