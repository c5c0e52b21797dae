* CONTROL LOGIC
* msieve_ctrl runs in Icarus through d_cosim, with tb/msieve_ctrl_cosim.sv setting the
* order of the pin vectors. Icarus loads msieve_ctrl.vvp when the transient starts, so
* each deck builds it in its run folder first. Only one analysis per ngspice run can
* use the image, because libvvp refuses to start a second simulation.
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["msieve_ctrl.vvp"]
.model ctrl_input adc_bridge(in_low={vlogic/2} in_high={vlogic/2})
.model ctrl_output dac_bridge(out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=10u t_fall=10u)
.model ctrl_output_inverted dac_bridge(out_low={vlogic} out_high=0 out_undef={vlogic/2} t_rise=10u t_fall=10u)

* CLOCK AND RESET
* A digital oscillator gives the clock without analog breakpoints. A pulse source
* made the analog step restart at every edge and gave five times the time points.
.model clock_32k d_osc(cntl_array=[-1 1] freq_array=[32768 32768] duty_cycle=0.5 init_phase=180)
aclock 0 ctrl_clk clock_32k
vreset reset 0 dc 0 pwl(0 0 10u 0 10.1u {vlogic})

* RAIL VALID
* The detector compares vdd with 90% of its final level, and the .control checks
* read the same level from vrail_valid.
.model rail_comparator adc_bridge(in_low=0 in_high=0)
vrail_valid rail_valid 0 {0.9 * vdd}
arail [%vd vdd rail_valid] [ctrl_avdd_good] rail_comparator

* HELD INPUTS
* code_in is held at the reset code 4 and never written, and both modes stay off.
vctrl_high ctrl_high 0 {vlogic}
ainputs [reset ctrl_high 0 0 0 0 0]
+ [ctrl_rst_n ctrl_code_in2 ctrl_code_in1 ctrl_code_in0 ctrl_code_write ctrl_lp_mode ctrl_test_mode] ctrl_input

actrl [ctrl_clk ctrl_rst_n ctrl_avdd_good ctrl_code_in2 ctrl_code_in1 ctrl_code_in0 ctrl_code_write ctrl_lp_mode ctrl_test_mode]
+ [ctrl_code2_n ctrl_code1 ctrl_code0 ctrl_settle_n ctrl_lp_en ctrl_buf_en ctrl_inj_en] ctrl_logic

* LOGIC PINS
* The wrapper sends code[2] and settle inverted and these bridges invert them back.
* d_cosim holds every output at zero until Icarus starts at the first time step, so
* the run starts from the reset values (code 4, settle high, enables low).
aoutputs [ctrl_code1 ctrl_code0 ctrl_lp_en ctrl_buf_en ctrl_inj_en]
+ [code1_drive code0_drive lp_en_drive buf_en_drive inj_en_drive] ctrl_output
aoutputs_inverted [ctrl_code2_n ctrl_settle_n] [code2_drive settle_drive] ctrl_output_inverted
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k
rlp_en lp_en_drive lp_en 1k
rbuf_en buf_en_drive buf_en 1k
rinj_en inj_en_drive inj_en 1k
rsettle settle_drive settle 1k
