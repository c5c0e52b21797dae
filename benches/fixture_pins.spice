* LOGIC PINS
* Highs come from the 1.2 V domain at the corner's vlogic. vlogic_high is that level
* for the .control blocks, which read it as @vlogic_high[dc].
vlogic_high logic_high 0 {vlogic}
rlogic_high logic_high 0 1meg
vcode0 code0_drive 0 {vlogic * (code - 2 * floor(code / 2))}
vcode1 code1_drive 0 {vlogic * (floor(code / 2) - 2 * floor(code / 4))}
vcode2 code2_drive 0 {vlogic * floor(code / 4)}
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k
vlp_en lp_en_drive 0 {vlogic * lp_on}
vbuf_en buf_en_drive 0 {vlogic * buf_on}
vinj_en inj_en_drive 0 {vlogic * inj_on}
rlp_en lp_en_drive lp_en 1k
rbuf_en buf_en_drive buf_en 1k
rinj_en inj_en_drive inj_en 1k
* ngspice takes a transient's operating point from the dc values, so settle is high
* there as at t = 0, which also ties each bulk and keeps the cold point solvable.
vsettle settle_drive 0 dc {vlogic * settle_on} pwl(0 {vlogic * settle_on} {settle_end} {vlogic * settle_on} {settle_end + 10u} 0)
rsettle settle_drive settle 1k
