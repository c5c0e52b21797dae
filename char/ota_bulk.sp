mimo_ota bulk network at code 4, biased from bias_bank: DC current into bulkp by device, the bulk's DC conductance and its window, slot transconductance against frequency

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

* OTA, SETTLE LOW
vdd vdd 0 {vdd}
vref ref 0 {vdd/2}
rsettle settle 0 1k
vinp1 inp1 ref dc 0 ac 0.5
vinn1 inn1 ref dc 0 ac 0.5 180
vinp2 inp2 ref dc 0 ac 0
vinn2 inn2 ref dc 0 ac 0 180
vop outp ref 0
von outn ref 0
xdut vdd 0 inp1 inp2 inn1 inn2 outp outn iset vb settle bulkp bulkn mimo_ota

* N-WELL JUNCTIONS
* As on each bulk of the biquad
xwellp bulkp 0 ddnwpsub w=3.42u l=36.58u
xwelln bulkn 0 ddnwpsub w=3.42u l=36.58u

* PROBE CURRENT
* 0.1 pA pushed into bulkp gives the bulk's DC conductance, and 1 A of AC its admittance.
ipush 0 bulkp dc 0 ac 0

.control
set num_threads=1
option itl1=5000

* DC POINT
op
let vsb_mv = 1000*(v(xdut.sourcep) - v(bulkp))
let bulk_offset_mv = 1000*(v(bulkp) - v(ref))
let bulkn_offset_mv = 1000*(v(bulkn) - v(ref))
let tail_vds_mv = 1000*(v(vdd) - v(xdut.sourcep))
let pair_vds_mv = 1000*(v(xdut.sourcep) - v(xdut.drainp))
let vb_mv = 1000*v(vb)
let floor_gate_mv = 1000*v(xdut.floor_gate)
let idd_na = -1e9*i(vdd)

* DC CURRENT INTO BULKP
* PSP reports a pMOS current as leaving its terminal, an nMOS one as entering, and
* swaps drain and source (sdint -1) where the pMOS drain sits above its source, as in
* half of each pseudo-resistor pair. swap undoes it. The well diode's current runs from
* the substrate into the well.
let input_pa = 1e12*@n.xdut.xminp.nsg13_lv_pmos[ibe]
let partner_pa = 1e12*@n.xdut.xmkjp.nsg13_lv_pmos[ibe]
let swap = (1 - @n.xdut.xmr1_a.nsg13_hv_pmos[sdint])/2
let r1_a_pa = -1e12*((1 - swap)*@n.xdut.xmr1_a.nsg13_hv_pmos[ide] + swap*@n.xdut.xmr1_a.nsg13_hv_pmos[ise])
let swap = (1 - @n.xdut.xmr1_b.nsg13_hv_pmos[sdint])/2
let r1_b_pa = 1e12*((1 - swap)*@n.xdut.xmr1_b.nsg13_hv_pmos[ide] + swap*@n.xdut.xmr1_b.nsg13_hv_pmos[ise])
let swap = (1 - @n.xdut.xmr2_a.nsg13_hv_pmos[sdint])/2
let r2_a_pa = -1e12*((1 - swap)*@n.xdut.xmr2_a.nsg13_hv_pmos[ide] + swap*@n.xdut.xmr2_a.nsg13_hv_pmos[ise])
let swap = (1 - @n.xdut.xmr2_b.nsg13_hv_pmos[sdint])/2
let r2_b_pa = 1e12*((1 - swap)*@n.xdut.xmr2_b.nsg13_hv_pmos[ide] + swap*@n.xdut.xmr2_b.nsg13_hv_pmos[ise])
let swap = (1 - @n.xdut.xmfp1.nsg13_hv_pmos[sdint])/2
let floor1_pa = 1e12*((1 - swap)*@n.xdut.xmfp1.nsg13_hv_pmos[ide] + swap*@n.xdut.xmfp1.nsg13_hv_pmos[ise])
let swap = (1 - @n.xdut.xmfp2.nsg13_hv_pmos[sdint])/2
let floor2_pa = 1e12*((1 - swap)*@n.xdut.xmfp2.nsg13_hv_pmos[ide] + swap*@n.xdut.xmfp2.nsg13_hv_pmos[ise])
let pseudo_pa = r1_a_pa + r1_b_pa + r2_a_pa + r2_b_pa
let floor_pa = floor1_pa + floor2_pa
let settle_pa = -1e12*@n.xdut.xmsettlep.nsg13_lv_nmos[ide]
let well_pa = 1e12*(@d.xwellp.douter[id] + @d.xwellp.douteredge0[id])
let leakage_pa = input_pa + partner_pa + settle_pa + well_pa
let sum_pa = leakage_pa + pseudo_pa + floor_pa
echo "vsb_mv = $&vsb_mv"
echo "bulk_offset_mv = $&bulk_offset_mv"
echo "bulkn_offset_mv = $&bulkn_offset_mv"
echo "tail_vds_mv = $&tail_vds_mv"
echo "pair_vds_mv = $&pair_vds_mv"
echo "vb_mv = $&vb_mv"
echo "floor_gate_mv = $&floor_gate_mv"
echo "idd_na = $&idd_na"
echo "input_pa = $&input_pa"
echo "partner_pa = $&partner_pa"
echo "settle_pa = $&settle_pa"
echo "well_pa = $&well_pa"
echo "pseudo_pa = $&pseudo_pa"
echo "floor_pa = $&floor_pa"
echo "sum_pa = $&sum_pa"
set leakage_pa = "$&leakage_pa"
set offset_mv = "$&bulk_offset_mv"

* DC CONDUCTANCE
* The bulk's own conductance comes from the 0.1 pA probe. The window's least
* conductance holds the leakage's offset to 22 mV, which moves f0 by about 1%.
alter ipush dc = 1e-13
op
let pushed_mv = 1000*(v(bulkp) - v(ref))
let g_bulk_ps = 100/(pushed_mv - $offset_mv)
let g_least_ps = abs($leakage_pa)/0.022
echo "g_bulk_ps = $&g_bulk_ps"
echo "g_least_ps = $&g_least_ps"
alter ipush dc = 0

* BULK CAPACITANCE
* The window's greatest conductance for the phase keeps G/(omega C) within tan(1 deg) at 430 Hz.
alter @vinp1[acmag] = 0
alter @vinn1[acmag] = 0
alter @ipush[acmag] = 1
ac lin 1 430 430
let c_bulk_ff = 1e15*imag(1/v(bulkp))/(2*pi*430)
let g_most_phase_ps = 1e12*tan(pi/180)*2*pi*430*c_bulk_ff*1e-15
echo "c_bulk_ff = $&c_bulk_ff"
echo "g_most_phase_ps = $&g_most_phase_ps"
alter @ipush[acmag] = 0
alter @vinp1[acmag] = 0.5
alter @vinn1[acmag] = 0.5

* SLOT TRANSCONDUCTANCE
* Equal and opposite AC on one slot of each side with the outputs held, so the outp
* current is g of that slot.
foreach slot 1 2
  if $slot = 2
    alter @vinp1[acmag] = 0
    alter @vinn1[acmag] = 0
    alter @vinp2[acmag] = 0.5
    alter @vinn2[acmag] = 0.5
  end
  foreach frequency 10 430 2000
    ac lin 1 $frequency $frequency
    let g = 1e9*mag(i(vop))
    echo "slot{$slot}_g{$frequency}_ns = $&g"
    if $frequency = 430
      let phase = 180/pi*ph(i(vop))
      let beta = 2*mag(v(bulkp))
      echo "slot{$slot}_phase430_deg = $&phase"
      echo "slot{$slot}_beta430 = $&beta"
    end
    if $frequency = 10
      let beta = 2*mag(v(bulkp))
      echo "slot{$slot}_beta10 = $&beta"
    end
  end
end
.endc
.end
