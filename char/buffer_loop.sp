test_buffer loop gain, closed-loop bandwidth and supply currents into 20 pF

* LOOP BREAK
* The follower's feedback from out to the inverting gate is a net inside the cell,
* so no series inductor or injection source can be placed in the loop. The loop gain
* is taken from the closed-loop response instead. With H = v(out)/v(inp) and a
* feedback factor of exactly 1, T = H/(1 - H) is the loop gain, and the pair's
* common-mode gain enters only at the level of 1/CMRR. A copy of the netlist with
* the inverting gate brought out and broken by 1 MH and 1 F gave a phase margin
* up to 0.6 degrees higher at the five corners, so this reading is slightly pessimistic.

* ENABLED AT VREF
von vdd_on 0 {vdd}
* enable high at 1.08 V, the lowest vlogic of any corner
ven enable 0 1.08
ren enable buf_en_on 1k
iib ibias_on 0 20n
rib ibias_on 0 10G
vin inp 0 dc {vdd/2} ac 1
xdut vdd_on 0 inp out buf_en_on ibias_on test_buffer
cout out 0 20p

* INPUT RANGE ENDS
vrange vdd_range 0 {vdd}
iib_low ibias_low 0 20n
rib_low ibias_low 0 10G
vin_low inp_low 0 dc {vdd/2-0.1} ac 1
xlow vdd_range 0 inp_low out_low buf_en_on ibias_low test_buffer
cout_low out_low 0 20p
iib_high ibias_high 0 20n
rib_high ibias_high 0 10G
vin_high inp_high 0 dc {vdd/2+0.1} ac 1
xhigh vdd_range 0 inp_high out_high buf_en_on ibias_high test_buffer
cout_high out_high 0 20p

* DISABLED, TBUS HELD AT VREF
voff vdd_off 0 {vdd}
ren_off buf_en_off 0 1k
rib_off ibias_off 0 10G
vin_off inp_off 0 {vdd/2}
vhold out_off 0 {vdd/2}
xoff vdd_off 0 inp_off out_off buf_en_off ibias_off test_buffer
cout_off out_off 0 20p

.control
set num_threads=1

* DC POINT
op
let offset = 1000*(v(out) - v(inp))
let idd = -1e9*i(von)
let idd_off = -1e9*i(voff)
let iout_off = -1e9*i(vhold)
echo "idd_na = $&idd"
echo "idd_off_na = $&idd_off"
echo "iout_off_na = $&iout_off"
echo "offset_mv = $&offset"

* LOOP GAIN
ac dec 50 1 10meg
let h = v(out)/v(inp)
let h_db = db(h)
let loop = h/(1 - h)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac loop_ugf when loop_db=0
meas ac loop_ugf_phase find loop_phase at=loop_ugf
meas ac loop_bw when h_db=-3
let cin = -1e15*imag(i(vin))/(2*pi*frequency)
meas ac cin_1k find cin at=1e3

* RANGE ENDS
let h_low = v(out_low)/v(inp_low)
let loop_low = h_low/(1 - h_low)
let loop_low_db = db(loop_low)
let loop_low_phase = 180/pi*cph(loop_low)
meas ac low_ugf when loop_low_db=0
meas ac low_ugf_phase find loop_low_phase at=low_ugf
let h_high = v(out_high)/v(inp_high)
let loop_high = h_high/(1 - h_high)
let loop_high_db = db(loop_high)
let loop_high_phase = 180/pi*cph(loop_high)
meas ac high_ugf when loop_high_db=0
meas ac high_ugf_phase find loop_high_phase at=high_ugf

* FIGURES
let pm = 180 + loop_ugf_phase
let pm_low = 180 + low_ugf_phase
let pm_high = 180 + high_ugf_phase
let ugf_khz = loop_ugf/1000
let cl_bw_khz = loop_bw/1000
echo "pm_deg = $&pm"
echo "ugf_khz = $&ugf_khz"
echo "cl_bw_khz = $&cl_bw_khz"
echo "pm_low_deg = $&pm_low"
echo "pm_high_deg = $&pm_high"
echo "cin_ff = $&cin_1k"
.endc
.end
