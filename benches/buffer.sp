monotone-sieve test-bus buffer loop gain into 20 pF
vsupply vdd 0 {vdd}

* The follower's feedback is a net inside the cell, so the loop gain is taken from
* the closed-loop response: with a feedback factor of exactly 1, T = H/(1 - H)
* where H = v(out)/v(inp). Three copies sit at vref and at vref -+100 mV, each fed
* by its own bias bank as in the macro.
vbuf_en buf_en_drive 0 {vlogic}
rbuf_en buf_en_drive buf_en 1k
vlow code_low 0 0
vhigh code_high 0 {vlogic}

xbank_mid vdd 0 iref_mid code_low code_low code_high buf_en code_low iset1_mid iset2_mid iset3_mid iset4_mid vb_mid ibias_mid itest_mid bias_bank
xbank_low vdd 0 iref_low code_low code_low code_high buf_en code_low iset1_low iset2_low iset3_low iset4_low vb_low ibias_low itest_low bias_bank
xbank_high vdd 0 iref_high code_low code_low code_high buf_en code_low iset1_high iset2_high iset3_high iset4_high vb_high ibias_high itest_high bias_bank
iref_mid iref_mid 0 4n
iref_low iref_low 0 4n
iref_high iref_high 0 4n
rref_mid iref_mid 0 10g
rref_low iref_low 0 10g
rref_high iref_high 0 10g
vset1_mid iset1_mid 0 {vdd - 0.3}
vset2_mid iset2_mid 0 {vdd - 0.3}
vset4_mid iset4_mid 0 {vdd - 0.3}
vset1_low iset1_low 0 {vdd - 0.3}
vset2_low iset2_low 0 {vdd - 0.3}
vset4_low iset4_low 0 {vdd - 0.3}
vset1_high iset1_high 0 {vdd - 0.3}
vset2_high iset2_high 0 {vdd - 0.3}
vset4_high iset4_high 0 {vdd - 0.3}
rset3_mid iset3_mid vdd 1meg
rset3_low iset3_low vdd 1meg
rset3_high iset3_high vdd 1meg
rtest_mid itest_mid vdd 1meg
rtest_low itest_low vdd 1meg
rtest_high itest_high vdd 1meg
cvb_mid vb_mid 0 1p
cvb_low vb_low 0 1p
cvb_high vb_high 0 1p

* BUFFERS
* vo's source impedance is about 9 MOhm; H is read at the input pin
vin_mid drive_mid 0 dc {vdd/2} ac 1
vin_low drive_low 0 dc {vdd/2 - 0.1} ac 1
vin_high drive_high 0 dc {vdd/2 + 0.1} ac 1
rin_mid drive_mid inp_mid 9meg
rin_low drive_low inp_low 9meg
rin_high drive_high inp_high 9meg
xbuffer_mid vdd 0 inp_mid out_mid buf_en ibias_mid test_buffer
xbuffer_low vdd 0 inp_low out_low buf_en ibias_low test_buffer
xbuffer_high vdd 0 inp_high out_high buf_en ibias_high test_buffer
cbus_mid out_mid 0 20p
cbus_low out_low 0 20p
cbus_high out_high 0 20p

.control
set num_threads=1
op
ac dec 50 10 10meg
let hre_mid = real(v(out_mid) / v(inp_mid))
let him_mid = imag(v(out_mid) / v(inp_mid))
let hre_low = real(v(out_low) / v(inp_low))
let him_low = imag(v(out_low) / v(inp_low))
let hre_high = real(v(out_high) / v(inp_high))
let him_high = imag(v(out_high) / v(inp_high))
set wr_singlescale
set wr_vecnames
wrdata buffer.dat hre_mid him_mid hre_low him_low hre_high him_high
.endc
.end
