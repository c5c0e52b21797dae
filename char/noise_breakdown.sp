monotone_sieve output noise at vo, 10 Hz to 2 kHz, by device group
.param code=4 lp_on=0 buf_on=0 inj_on=0 settle_on=0 settle_end=1m iref_bench=4n iinj_bench=0 supply_start={vdd}
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/monotone_sieve.spice
.include $ROOT/benches/fixture.spice
vsource src 0 dc {vdd/2} ac 1

* GROUPS
* With a summary interval, ngspice puts the band-integrated noise (V rms) of every source
* of every device in the noise2 plot as onoise_total_<instance>_<source>. Its figure for
* a whole PSP instance does not add up to the total, so each device is summed here from
* its sources, which add up to onoise_total exactly. PSP names two sources "flicker",
* and the name reaches the intrinsic one (the kit's edge transistor is off).
* pseudo holds the bulk network: the pseudo-resistors, the slot junctions, the floor
* devices and the floor's bias. OTA1's input stage feeds both its outputs, so ota1_input holds both paths and
* ota1_outp and ota1_outn hold only their own mirrors. others is the rest of the total:
* the slot diodes, T-switch, test switch, buffer and bench resistors. flicker covers the
* listed devices.

.control
set num_threads=1
option itl1=5000
noise v(vo) vsource dec 40 10 2k 1
setplot noise2

* MIMO_OTA
set ota_input = ( xmset_a.nsg13_lv_pmos xmset_b.nsg13_lv_pmos xmtailp_a.nsg13_lv_pmos xmtailp_b.nsg13_lv_pmos xmtailn_a.nsg13_lv_pmos xmtailn_b.nsg13_lv_pmos xminp.nsg13_lv_pmos xmkjp.nsg13_lv_pmos xminn.nsg13_lv_pmos xmkjn.nsg13_lv_pmos xmdiodep_a.nsg13_lv_nmos xmdiodep_b.nsg13_lv_nmos xmdioden_a.nsg13_lv_nmos xmdioden_b.nsg13_lv_nmos )
set ota_outp = ( xmfullp_a.nsg13_lv_nmos xmfullp_b.nsg13_lv_nmos xmfulln_a.nsg13_lv_nmos xmfulln_b.nsg13_lv_nmos xmpmirn_a.nsg13_lv_pmos xmpmirn_b.nsg13_lv_pmos xmpoutp_a.nsg13_lv_pmos xmpoutp_b.nsg13_lv_pmos )
set ota_outn = ( xmquartp_a.nsg13_lv_nmos xmquartp_b.nsg13_lv_nmos xmquartn_a.nsg13_lv_nmos xmquartn_b.nsg13_lv_nmos xmpmirp_a.nsg13_lv_pmos xmpmirp_b.nsg13_lv_pmos xmpoutn_a.nsg13_lv_pmos xmpoutn_b.nsg13_lv_pmos )
set ota_pseudo = ( xmr1_a.nsg13_hv_pmos xmr1_b.nsg13_hv_pmos xmr2_a.nsg13_hv_pmos xmr2_b.nsg13_hv_pmos xmr3_a.nsg13_hv_pmos xmr3_b.nsg13_hv_pmos xmr4_a.nsg13_hv_pmos xmr4_b.nsg13_hv_pmos xmfp1.nsg13_hv_pmos xmfp2.nsg13_hv_pmos xmfn1.nsg13_hv_pmos xmfn2.nsg13_hv_pmos xmfsrc.nsg13_lv_pmos xmfdiode.nsg13_lv_nmos xmfsink.nsg13_lv_nmos xmfrepl.nsg13_lv_pmos xmfreph.nsg13_hv_pmos xmjp1.nsg13_lv_pmos xmjp2.nsg13_lv_pmos xmjn1.nsg13_lv_pmos xmjn2.nsg13_lv_pmos )
set ota_settle = ( xmsettlep.nsg13_lv_nmos xmsettlen.nsg13_lv_nmos )

* BIAS_BANK
set bank_fixed = ( xmvb_u0_a.nsg13_lv_nmos xmvb_u0_b.nsg13_lv_nmos xmvb_u0_c.nsg13_lv_nmos xmvb_u4_a.nsg13_lv_nmos xmvb_u4_b.nsg13_lv_nmos xmvb_u4_c.nsg13_lv_nmos xmr1.nsg13_lv_pmos xmr2.nsg13_lv_pmos xmr3.nsg13_lv_pmos xmr4.nsg13_lv_pmos xmm1.nsg13_lv_pmos xmm2.nsg13_lv_pmos xma1.nsg13_lv_pmos xma2.nsg13_lv_pmos xmf1.nsg13_lv_pmos xmb1.nsg13_lv_pmos xmb2.nsg13_lv_pmos xmbuf_u_a.nsg13_lv_nmos xmbuf_u_b.nsg13_lv_nmos xmbuf_u_c.nsg13_lv_nmos xmbuf_en_a.nsg13_lv_nmos xmbuf_en_b.nsg13_lv_nmos xmbuf_en_c.nsg13_lv_pmos xmtest_u_a.nsg13_lv_nmos xmtest_u_b.nsg13_lv_nmos xmtest_u_c.nsg13_lv_nmos xmtest_en_a.nsg13_lv_nmos xmtest_en_b.nsg13_lv_nmos xmtest_en_c.nsg13_lv_pmos )
set bank_stacks = ( xmn1 xmn2 xmn3 xmn4 )
set bank_stack = ( a1 a2 a3 a4 a5 a6 a7 a8 c1 c2 c3 c4 )
set bank_legs = ( iset1 iset2 iset3 iset4 )
set bank_leg = ( u0_a.nsg13_lv_nmos u0_b.nsg13_lv_nmos u0_c.nsg13_lv_nmos u1_a.nsg13_lv_nmos u1_b.nsg13_lv_nmos u1_c.nsg13_lv_nmos s1_a.nsg13_lv_nmos s1_b.nsg13_lv_nmos s1_c.nsg13_lv_pmos u2_a.nsg13_lv_nmos u2_b.nsg13_lv_nmos u2_c.nsg13_lv_nmos s2_a.nsg13_lv_nmos s2_b.nsg13_lv_nmos s2_c.nsg13_lv_pmos u4_a.nsg13_lv_nmos u4_b.nsg13_lv_nmos u4_c.nsg13_lv_nmos s4_a.nsg13_lv_nmos s4_b.nsg13_lv_nmos s4_c.nsg13_lv_pmos )
set psp_sources = ( flicker ibd ibs idid ididedge igd igig igs rbulk rdrain rgate rjund rjuns rsource rwell )

* OTAS
* Every MOS of the lists goes on one list, with its power in the vector of the same order,
* for the ranking below.
set devices = ( )
let power = vector(1000)*0
let count = 0
let ota_input = vector(4)*0
let ota_outp = vector(4)*0
let ota_outn = vector(4)*0
let pseudo = 0
let settle = 0
let flicker = 0
let index = 0
foreach ota xota1 xota2 xota3 xota4
  foreach device $ota_input
    let device_power = 0
    foreach source $psp_sources
      let device_power = device_power + onoise_total_n.xdut.xcore.{$ota}.{$device}_{$source}^2
    end
    let flicker = flicker + onoise_total_n.xdut.xcore.{$ota}.{$device}_flicker^2
    let power[count] = device_power
    let count = count + 1
    set devices = ( $devices {$ota}.{$device} )
    let ota_input[index] = ota_input[index] + device_power
  end
  foreach device $ota_outp
    let device_power = 0
    foreach source $psp_sources
      let device_power = device_power + onoise_total_n.xdut.xcore.{$ota}.{$device}_{$source}^2
    end
    let flicker = flicker + onoise_total_n.xdut.xcore.{$ota}.{$device}_flicker^2
    let power[count] = device_power
    let count = count + 1
    set devices = ( $devices {$ota}.{$device} )
    let ota_outp[index] = ota_outp[index] + device_power
  end
  foreach device $ota_outn
    let device_power = 0
    foreach source $psp_sources
      let device_power = device_power + onoise_total_n.xdut.xcore.{$ota}.{$device}_{$source}^2
    end
    let flicker = flicker + onoise_total_n.xdut.xcore.{$ota}.{$device}_flicker^2
    let power[count] = device_power
    let count = count + 1
    set devices = ( $devices {$ota}.{$device} )
    let ota_outn[index] = ota_outn[index] + device_power
  end
  foreach device $ota_pseudo
    let device_power = 0
    foreach source $psp_sources
      let device_power = device_power + onoise_total_n.xdut.xcore.{$ota}.{$device}_{$source}^2
    end
    let flicker = flicker + onoise_total_n.xdut.xcore.{$ota}.{$device}_flicker^2
    let power[count] = device_power
    let count = count + 1
    set devices = ( $devices {$ota}.{$device} )
    let pseudo = pseudo + device_power
  end
  foreach device $ota_settle
    let device_power = 0
    foreach source $psp_sources
      let device_power = device_power + onoise_total_n.xdut.xcore.{$ota}.{$device}_{$source}^2
    end
    let flicker = flicker + onoise_total_n.xdut.xcore.{$ota}.{$device}_flicker^2
    let power[count] = device_power
    let count = count + 1
    set devices = ( $devices {$ota}.{$device} )
    let settle = settle + device_power
  end
  let index = index + 1
end

* BANK
set members = ( $bank_fixed )
foreach stack $bank_stacks
  foreach part $bank_stack
    set members = ( $members {$stack}_{$part}.nsg13_lv_nmos )
  end
end
foreach leg $bank_legs
  foreach part $bank_leg
    set members = ( $members xm{$leg}_{$part} )
  end
end
let bank = 0
foreach device $members
  let device_power = 0
  foreach source $psp_sources
    let device_power = device_power + onoise_total_n.xdut.xbank.{$device}_{$source}^2
  end
  let flicker = flicker + onoise_total_n.xdut.xbank.{$device}_flicker^2
  let power[count] = device_power
  let count = count + 1
  set devices = ( $devices xbank.{$device} )
  let bank = bank + device_power
end

* FIGURES
let total = onoise_total^2
let ota = ota_input + ota_outp + ota_outn
let others = total - ota[0] - ota[1] - ota[2] - ota[3] - pseudo - settle - bank
let total_uv = 1e6*onoise_total
let ota1_uv = 1e6*sqrt(ota[0])
let ota1_input_uv = 1e6*sqrt(ota_input[0])
let ota1_outp_uv = 1e6*sqrt(ota_outp[0])
let ota1_outn_uv = 1e6*sqrt(ota_outn[0])
let ota2_uv = 1e6*sqrt(ota[1])
let ota3_uv = 1e6*sqrt(ota[2])
let ota4_uv = 1e6*sqrt(ota[3])
let pseudo_uv = 1e6*sqrt(pseudo)
let settle_uv = 1e6*sqrt(settle)
let bank_uv = 1e6*sqrt(bank)
let others_uv = 1e6*sqrt(others)
let flicker_uv = 1e6*sqrt(flicker)
let flicker_pct = 100*flicker/total
echo "total_uv = $&total_uv"
echo "ota1_uv = $&ota1_uv"
echo "ota1_input_uv = $&ota1_input_uv"
echo "ota1_outp_uv = $&ota1_outp_uv"
echo "ota1_outn_uv = $&ota1_outn_uv"
echo "ota2_uv = $&ota2_uv"
echo "ota3_uv = $&ota3_uv"
echo "ota4_uv = $&ota4_uv"
echo "pseudo_uv = $&pseudo_uv"
echo "settle_uv = $&settle_uv"
echo "bank_uv = $&bank_uv"
echo "others_uv = $&others_uv"
echo "flicker_uv = $&flicker_uv"
echo "flicker_pct = $&flicker_pct"

* LARGEST DEVICES
foreach rank 1 2 3 4 5
  let best = 0
  let best_index = -1
  let index = 0
  while index < count
    if power[index] > best
      let best = power[index]
      let best_index = index
    end
    let index = index + 1
  end
  let position = best_index + 1
  set position = "$&position"
  let power[best_index] = 0
  let best_uv = 1e6*sqrt(best)
  echo "top{$rank}_device = $devices[$position]"
  echo "top{$rank}_uv = $&best_uv"
end
.endc
.end
