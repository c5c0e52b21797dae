mimo_ota slot transconductance against frequency and the DC current into bulkp by device, biased from bias_bank at code 4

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
cwellp bulkp 0 55f
cwelln bulkn 0 55f

* Start the teraohm bulks at their slot level, the balance that the settle pulse stores.
.nodeset v(bulkp)={vdd/2} v(bulkn)={vdd/2}

.control
set num_threads=1
option itl1=5000

* DC POINT
op
let vsb_mv = 1000*(v(xdut.sourcep) - v(bulkp))
let bulk_offset_mv = 1000*(v(bulkp) - v(ref))
let tail_vds_mv = 1000*(v(vdd) - v(xdut.sourcep))
let pair_vds_mv = 1000*(v(xdut.sourcep) - v(xdut.drainp))
let vb_mv = 1000*v(vb)
let idd_na = -1e9*i(vdd)

* DC CURRENT INTO BULKP
* PSP reports a pMOS current as leaving its terminal, an nMOS one as entering, and
* swaps drain and source (sdint -1) where the pMOS drain sits above its source, as in
* half of each pseudo-resistor pair. swap undoes it.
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
let pseudo_pa = r1_a_pa + r1_b_pa + r2_a_pa + r2_b_pa
let settle_pa = -1e12*@n.xdut.xmsettlep.nsg13_lv_nmos[ide]
let sum_pa = input_pa + partner_pa + pseudo_pa + settle_pa
let partner_gate_pa = 1e12*@n.xdut.xmkjp.nsg13_lv_pmos[ige]
echo "vsb_mv = $&vsb_mv"
echo "bulk_offset_mv = $&bulk_offset_mv"
echo "tail_vds_mv = $&tail_vds_mv"
echo "pair_vds_mv = $&pair_vds_mv"
echo "vb_mv = $&vb_mv"
echo "idd_na = $&idd_na"
echo "input_pa = $&input_pa"
echo "partner_pa = $&partner_pa"
echo "pseudo_pa = $&pseudo_pa"
echo "settle_pa = $&settle_pa"
echo "sum_pa = $&sum_pa"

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
