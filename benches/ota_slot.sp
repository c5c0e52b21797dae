mimo_ota alone at code 4: slot transconductance at 430 Hz and bulk offsets

* OTA, SETTLE LOW
* Slot AC is equal and opposite on one slot of each side with both outputs held at
* vref, so the outp current is the transconductance of that slot.
vdd vdd 0 {vdd}
vref ref 0 {vdd/2}
vsettle settle_drive 0 0
rsettle settle_drive settle 1k
vinp1 inp1 ref dc 0 ac 0.5
vinn1 inn1 ref dc 0 ac 0.5 180
vinp2 inp2 ref dc 0 ac 0
vinn2 inn2 ref dc 0 ac 0 180
voutp outp ref 0
voutn outn ref 0
iset iset 0 20n
rset iset 0 10g
xdut vdd 0 inp1 inp2 inn1 inn2 outp outn iset vb settle bulkp bulkn mimo_ota

* n-well capacitance that the biquad level puts on each bulk
cwellp bulkp 0 90f
cwelln bulkn 0 90f

* VB REPLICA
* bias_bank can't be placed in this deck, because a deck of kind analog that holds a
* cell with no layout is not measured. These are the bank's own devices on the vb path,
* with its names and sizes. The vb sink is the same at every code.
vbias vdd_bias 0 {vdd}
iref iref 0 4n
rref iref 0 10g

xmr1 ref_s iref vdd_bias vdd_bias sg13_lv_pmos w=3u l=12u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ reference diode, 36 um2 because its error moves every Iset
xmr2 iref iref ref_s vdd_bias sg13_lv_pmos w=6u l=3u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ self-cascode upper, W/L 8x lower
xmr3 copy_s iref vdd_bias vdd_bias sg13_lv_pmos w=3u l=12u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ copy of the reference, 4 nA
xmr4 nbias iref copy_s vdd_bias sg13_lv_pmos w=6u l=3u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ self-cascode upper

xmm1 vmid vmid vdd_bias vdd_bias sg13_lv_pmos w=0.15u l=10u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ narrow, long: sub-nA divider
xmm2 0 0 vmid vmid sg13_lv_pmos w=0.15u l=10u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ own well, equal VSG puts vmid at vdd/2

* nbias diode, four strings of four units in series
xmn1_a1 nbias_1_a1 nbias 0 0 sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower half of a unit
xmn1_a2 nbias_1_a2 nbias nbias_1_a1 0 sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower half of a unit
xmn1_a3 nbias_1_a3 nbias nbias_1_a2 0 sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower half of a unit
xmn1_a4 nbias_1_a4 nbias nbias_1_a3 0 sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower half of a unit
xmn1_a5 nbias_1_a5 nbias nbias_1_a4 0 sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower half of a unit
xmn1_a6 nbias_1_a6 nbias nbias_1_a5 0 sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower half of a unit
xmn1_a7 nbias_1_a7 nbias nbias_1_a6 0 sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower half of a unit
xmn1_a8 nbias_s1 nbias nbias_1_a7 0 sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower half of a unit
xmn1_c1 nbias_1_c1 nbias nbias_s1 0 sg13_lv_nmos w=0.6u l=20u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ self-cascode upper of a unit
xmn1_c2 nbias_1_c2 nbias nbias_1_c1 0 sg13_lv_nmos w=0.6u l=20u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ self-cascode upper of a unit
xmn1_c3 nbias_1_c3 nbias nbias_1_c2 0 sg13_lv_nmos w=0.6u l=20u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ self-cascode upper of a unit
xmn1_c4 nbias nbias nbias_1_c3 0 sg13_lv_nmos w=0.6u l=20u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ self-cascode upper of a unit

xmn2_a1 nbias_2_a1 nbias 0 0 sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower half of a unit
xmn2_a2 nbias_2_a2 nbias nbias_2_a1 0 sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower half of a unit
xmn2_a3 nbias_2_a3 nbias nbias_2_a2 0 sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower half of a unit
xmn2_a4 nbias_2_a4 nbias nbias_2_a3 0 sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower half of a unit
xmn2_a5 nbias_2_a5 nbias nbias_2_a4 0 sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower half of a unit
xmn2_a6 nbias_2_a6 nbias nbias_2_a5 0 sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower half of a unit
xmn2_a7 nbias_2_a7 nbias nbias_2_a6 0 sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower half of a unit
xmn2_a8 nbias_s2 nbias nbias_2_a7 0 sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower half of a unit
xmn2_c1 nbias_2_c1 nbias nbias_s2 0 sg13_lv_nmos w=0.6u l=20u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ self-cascode upper of a unit
xmn2_c2 nbias_2_c2 nbias nbias_2_c1 0 sg13_lv_nmos w=0.6u l=20u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ self-cascode upper of a unit
xmn2_c3 nbias_2_c3 nbias nbias_2_c2 0 sg13_lv_nmos w=0.6u l=20u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ self-cascode upper of a unit
xmn2_c4 nbias nbias nbias_2_c3 0 sg13_lv_nmos w=0.6u l=20u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ self-cascode upper of a unit

xmn3_a1 nbias_3_a1 nbias 0 0 sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower half of a unit
xmn3_a2 nbias_3_a2 nbias nbias_3_a1 0 sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower half of a unit
xmn3_a3 nbias_3_a3 nbias nbias_3_a2 0 sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower half of a unit
xmn3_a4 nbias_3_a4 nbias nbias_3_a3 0 sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower half of a unit
xmn3_a5 nbias_3_a5 nbias nbias_3_a4 0 sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower half of a unit
xmn3_a6 nbias_3_a6 nbias nbias_3_a5 0 sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower half of a unit
xmn3_a7 nbias_3_a7 nbias nbias_3_a6 0 sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower half of a unit
xmn3_a8 nbias_s3 nbias nbias_3_a7 0 sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower half of a unit
xmn3_c1 nbias_3_c1 nbias nbias_s3 0 sg13_lv_nmos w=0.6u l=20u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ self-cascode upper of a unit
xmn3_c2 nbias_3_c2 nbias nbias_3_c1 0 sg13_lv_nmos w=0.6u l=20u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ self-cascode upper of a unit
xmn3_c3 nbias_3_c3 nbias nbias_3_c2 0 sg13_lv_nmos w=0.6u l=20u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ self-cascode upper of a unit
xmn3_c4 nbias nbias nbias_3_c3 0 sg13_lv_nmos w=0.6u l=20u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ self-cascode upper of a unit

xmn4_a1 nbias_4_a1 nbias 0 0 sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower half of a unit
xmn4_a2 nbias_4_a2 nbias nbias_4_a1 0 sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower half of a unit
xmn4_a3 nbias_4_a3 nbias nbias_4_a2 0 sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower half of a unit
xmn4_a4 nbias_4_a4 nbias nbias_4_a3 0 sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower half of a unit
xmn4_a5 nbias_4_a5 nbias nbias_4_a4 0 sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower half of a unit
xmn4_a6 nbias_4_a6 nbias nbias_4_a5 0 sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower half of a unit
xmn4_a7 nbias_4_a7 nbias nbias_4_a6 0 sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower half of a unit
xmn4_a8 nbias_s4 nbias nbias_4_a7 0 sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lower half of a unit
xmn4_c1 nbias_4_c1 nbias nbias_s4 0 sg13_lv_nmos w=0.6u l=20u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ self-cascode upper of a unit
xmn4_c2 nbias_4_c2 nbias nbias_4_c1 0 sg13_lv_nmos w=0.6u l=20u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ self-cascode upper of a unit
xmn4_c3 nbias_4_c3 nbias nbias_4_c2 0 sg13_lv_nmos w=0.6u l=20u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ self-cascode upper of a unit
xmn4_c4 nbias nbias nbias_4_c3 0 sg13_lv_nmos w=0.6u l=20u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ self-cascode upper of a unit

xma1 rep_a iref vdd_bias vdd_bias sg13_lv_pmos w=36u l=12u ng=12 m=1 as=7.74p ad=6.84p ps=47.16u pd=40.56u $ 12 copies of the reference, above the code-7 Iset
xma2 rep_src iref rep_a vdd_bias sg13_lv_pmos w=72u l=3u ng=12 m=1 as=15.48p ad=13.68p ps=89.16u pd=76.56u $ self-cascode upper
xmf1 0 vmid rep_src rep_src sg13_lv_pmos w=40u l=2u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ wide follower, rep_src one small VSG above vmid
xmb1 rep_1 vb rep_src rep_src sg13_lv_pmos w=0.3u l=6u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow diode stack, W/L ratio to the follower sets the step
xmb2 vb vb rep_1 rep_src sg13_lv_pmos w=0.3u l=6u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow diode stack, W/L ratio to the follower sets the step

* vb sink, 5 units
xmvb_u0_a vb_u0_a nbias 0 0 sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 1 unit, narrow and long so the diode top keeps 2 UT at fast_hot
xmvb_u0_b vb_u0_s nbias vb_u0_a 0 sg13_lv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ second lower half, L 20u in all
xmvb_u0_c vb nbias vb_u0_s 0 sg13_lv_nmos w=0.6u l=20u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ self-cascode upper, W/L 2x lower, L 20u against the drain pocket
xmvb_u4_a vb_u4_a nbias 0 0 sg13_lv_nmos w=1.2u l=10u ng=4 m=1 as=0.318p ad=0.228p ps=3.92u pd=2.72u $ 4 units, narrow and long so the diode top keeps 2 UT at fast_hot
xmvb_u4_b vb_u4_s nbias vb_u4_a 0 sg13_lv_nmos w=1.2u l=10u ng=4 m=1 as=0.318p ad=0.228p ps=3.92u pd=2.72u $ second lower half, L 20u in all
xmvb_u4_c vb nbias vb_u4_s 0 sg13_lv_nmos w=2.4u l=20u ng=4 m=1 as=0.636p ad=0.456p ps=5.72u pd=3.92u $ self-cascode upper, W/L 2x lower, L 20u against the drain pocket

.control
set num_threads=1
* The bulks sit on pseudo-resistors of about a teraohm, and Newton iteration takes
* thousands of steps to settle them.
option itl1=5000

* DC POINT
op
let bulkp_offset_mv = 1000*(v(bulkp) - v(inp1))
let bulkn_offset_mv = 1000*(v(bulkn) - v(inn1))
let vb_mv = 1000*v(vb)
let iset_pin_mv = 1000*v(iset)
let idd_na = -1e9*i(vdd)
echo "bulkp_offset_mv = $&bulkp_offset_mv"
echo "bulkn_offset_mv = $&bulkn_offset_mv"
echo "vb_mv = $&vb_mv"
echo "iset_pin_mv = $&iset_pin_mv"
echo "idd_na = $&idd_na"

* SLOT TRANSCONDUCTANCE
* The in-phase part keeps its sign, so a slot wired to the wrong side reads negative.
foreach slot 1 2
  if $slot = 2
    alter @vinp1[acmag] = 0
    alter @vinn1[acmag] = 0
    alter @vinp2[acmag] = 0.5
    alter @vinn2[acmag] = 0.5
  end
  ac lin 1 430 430
  let g = 1e9*real(i(voutp))
  let phase = 180/pi*ph(i(voutp))
  echo "g_ns = $&g"
  echo "slot{$slot}_phase_deg = $&phase"
end
.endc
.end
