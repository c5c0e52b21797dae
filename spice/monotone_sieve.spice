* monotone-sieve macro: biquad, bias bank, test path, test-bus buffer
.subckt monotone_sieve vdd vss vin vin_lp vref iref code0 code1 code2 lp_en buf_en inj_en settle iinj vo tbus
xbank vdd vss iref code0 code1 code2 buf_en inj_en iset1 iset2 iset3 iset4 vb ibuf itest bias_bank
xcore vdd vss vin vin_lp vref vo bp lp iset1 iset2 iset3 iset4 vb settle lp_en biquad
xinject vdd vss iinj bp inj_en itest test_switch
xbuffer vdd vss vo tbus buf_en ibuf test_buffer

* WIRE LOADS
xwiref iref vss cparasitic c=20f
xwiinj iinj vss cparasitic c=40f
xwibuf ibuf vss cparasitic c=40f
xwitest itest vss cparasitic c=30f
xwtbus tbus vss cparasitic c=40f
.ends monotone_sieve
