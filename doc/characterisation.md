# Characterisation

These figures come from ngspice-45 runs of the schematic netlists (build/netlist, written by xschem) and the SPICE levels in spice/, at commit dc9ee9f with uncommitted changes to the cells or decks. They were made by `make char`, which runs every deck in char/ through char/run.tcl at the corners typical, slow_cold, fast_hot, fast_hot_low, slow_cold_high of the locked limits and writes this page through char/report.tcl. A failed run keeps its column, marked failed, and its reason is listed under the table. Rerun `make char` after a change to a cell or a deck.

## bank_codes

bias_bank code steps, off states, vb and supply current (char/bank_codes.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| iset_err_max_pct | 0.578519 | 0.692227 | 4.67231 | 3.1075 | 0.698254 |
| iset_err_code | 7 | 0 | 7 | 7 | 7 |
| vb_v | 0.234033 | 0.119825 | 0.363898 | 0.264535 | 0.219103 |
| pair_headroom_ut | 5.62331 | 5.6749 | 5.53122 | 5.1905 | 6.06701 |
| idd_na | 28.4796 | 27.6252 | 39.6638 | 34.4076 | 28.0548 |
| ibuf_na | 20.061 | 19.9426 | 20.8076 | 20.5035 | 20.1116 |
| ibuf_off_na | 4.26784E-06 | 1.9847E-07 | 4.04705E-05 | 0.000110171 | 8.26494E-07 |
| itest_na | 4.01103 | 3.98819 | 4.15719 | 4.09205 | 4.0222 |
| itest_off_na | 4.26784E-06 | 1.9847E-07 | 4.04705E-05 | 0.000110172 | 8.26494E-07 |

## buffer_loop

test_buffer loop gain, closed-loop bandwidth and supply currents into 20 pF (char/buffer_loop.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| idd_na | 704.071 | 631.637 | 727.06 | 717.763 | 692.017 |
| idd_off_na | 0.135343 | 0.0612608 | 2.53977 | 2.45536 | 0.0729988 |
| iout_off_na | -0.0141824 | -0.000821898 | -0.978896 | -1.02672 | 0.000287437 |
| offset_mv | -0.0841191 | -0.315441 | 0.924764 | 0.79372 | -0.174677 |
| pm_deg | 64.5086 | 67.3284 | 61.7982 | 66.6538 | 64.3752 |
| ugf_khz | 54.8323 | 47.7336 | 56.4561 | 44.9663 | 60.5561 |
| cl_bw_khz | 88.9149 | 75.1235 | 93.9961 | 71.6852 | 98.0104 |
| pm_low_deg | 66.2831 | 70.0039 | 62.7854 | 66.8603 | 66.4077 |
| pm_high_deg | 62.8097 | 65.4322 | 66.5656 | 77.3202 | 62.4111 |
| cin_ff | 42.3549 | 41.7329 | 43.3432 | 44.2219 | 41.0824 |

## device_gm

mimo_ota input device (W 10 um, L 2 um, ng 2) at the pair operating point (char/device_gm.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| id_na | 30.0002 | 30.0001 | 29.9998 | 30.0003 | 29.9996 |
| vg_mv | 253.677 | 138.976 | 383.401 | 271.44 | 249.577 |
| vsb_mv | 170.68 | 157.313 | 177.154 | 127.154 | 207.313 |
| vsd_mv | 270.68 | 232.313 | 302.154 | 202.154 | 332.313 |
| headroom_ut | 5 | 5 | 5 | 5 | 5 |
| gm_ns | 919.517 | 1017.86 | 791.687 | 798.412 | 1013.14 |
| gmb_ns | 201.446 | 210.438 | 192.406 | 184.649 | 216.931 |
| eta | 0.219078 | 0.206745 | 0.243032 | 0.23127 | 0.214118 |
| n_slope | 1.26145 | 1.25221 | 1.28152 | 1.27075 | 1.25802 |
| gmb_per_id_v | 6.71482 | 7.01456 | 6.41356 | 6.1549 | 7.23115 |
| ib_pa | 0.326181 | 0.0100021 | 21.557 | 8.1107 | 0.0306293 |

## lp_off_op

monotone_sieve operating point with lp_en low: offsets, T-switch leakage and the bias of every OTA (char/lp_off_op.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| vo_mv | -3.3598 | failed | -0.048589 | -2.948 | failed |
| lp_mv | 0.120356 | failed | 0.211712 | 0.757396 | failed |
| bp_mv | -1.71776 | failed | 0.979692 | -0.424765 | failed |
| lp3_mv | -0.29973 | failed | 0.000629621 | -0.0211983 | failed |
| tmid_mv | -0.000546592 | failed | -7.50306E-05 | -0.000113073 | failed |
| ota3_out_pa | 0.0150751 | failed | 0.131344 | 0.0917102 | failed |
| switch_lp_pa | -0.0151313 | failed | -0.131748 | -0.0953821 | failed |
| switch_gds_ns | 0.000133824 | failed | 0.0019075 | 0.00467466 | failed |
| ota1_tail_vds_mv | 136.318 | failed | 151.266 | 145.401 | failed |
| ota1_pair_vds_mv | 299.95 | failed | 400.144 | 306.628 | failed |
| ota1_vsb_mv | 110.872 | failed | 114.04 | 88.7386 | failed |
| ota1_bulk_mv | 53.3466 | failed | 60.1753 | 41.0627 | failed |
| ota2_tail_vds_mv | 136.281 | failed | 151.292 | 145.347 | failed |
| ota2_pair_vds_mv | 299.99 | failed | 400.172 | 306.676 | failed |
| ota2_vsb_mv | 110.718 | failed | 113.928 | 88.658 | failed |
| ota2_bulk_mv | 53.5708 | failed | 59.9083 | 41.4515 | failed |
| ota3_tail_vds_mv | 136.263 | failed | 151.333 | 145.388 | failed |
| ota3_pair_vds_mv | 300.074 | failed | 400.151 | 306.672 | failed |
| ota3_vsb_mv | 110.301 | failed | 114.026 | 88.5556 | failed |
| ota3_bulk_mv | 53.4968 | failed | 59.6403 | 41.0716 | failed |
| ota4_tail_vds_mv | 136.348 | failed | 151.335 | 145.488 | failed |
| ota4_pair_vds_mv | 299.767 | failed | 400.152 | 306.398 | failed |
| ota4_vsb_mv | 111.736 | failed | 114.049 | 89.8871 | failed |
| ota4_bulk_mv | 53.57 | failed | 59.6398 | 41.004 | failed |

Failed runs:

- slow_cold: Note: Transient op started (see build/char/lp_off_op/slow_cold/run.log)
- slow_cold_high: Note: Transient op started (see build/char/lp_off_op/slow_cold_high/run.log)

## noise_breakdown

monotone_sieve output noise at vo, 10 Hz to 2 kHz, by device group (char/noise_breakdown.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| total_uv | 335.518 | failed | 388.43 | 371.379 | failed |
| ota1_uv | 256.7 | failed | 272.993 | 262.535 | failed |
| ota1_input_uv | 147.359 | failed | 152.228 | 147.84 | failed |
| ota1_outp_uv | 102.517 | failed | 118.225 | 117.352 | failed |
| ota1_outn_uv | 183.495 | failed | 193.325 | 182.473 | failed |
| ota2_uv | 128.731 | failed | 128.232 | 119.23 | failed |
| ota3_uv | 1.72924 | failed | 1.71397 | 1.60253 | failed |
| ota4_uv | 171.535 | failed | 219.089 | 214.078 | failed |
| pseudo_uv | 24.2619 | failed | 108.489 | 93.7328 | failed |
| settle_uv | 4.60754 | failed | 7.9795 | 9.77013 | failed |
| bank_uv | 7.80483 | failed | 7.7378 | 7.78646 | failed |
| others_uv | 2.79238 | failed | 3.50778 | 2.91711 | failed |
| flicker_uv | 214.089 | failed | 229.996 | 227.322 | failed |
| flicker_pct | 40.7153 | failed | 35.0602 | 37.467 | failed |
| top1_device | xota1.xmquartn_a.nsg13_lv_nmos | failed | xota4.xminp.nsg13_lv_pmos | xota4.xminp.nsg13_lv_pmos | failed |
| top1_uv | 81.1998 | failed | 103.428 | 100.97 | failed |
| top2_device | xota1.xmquartp_a.nsg13_lv_nmos | failed | xota4.xminn.nsg13_lv_pmos | xota4.xminn.nsg13_lv_pmos | failed |
| top2_uv | 80.9894 | failed | 103.303 | 100.343 | failed |
| top3_device | xota1.xmpoutn_a.nsg13_lv_pmos | failed | xota1.xmquartn_a.nsg13_lv_nmos | xota1.xmquartn_a.nsg13_lv_nmos | failed |
| top3_uv | 78.151 | failed | 85.1901 | 80.6256 | failed |
| top4_device | xota1.xmpmirp_a.nsg13_lv_pmos | failed | xota1.xmquartp_a.nsg13_lv_nmos | xota1.xmquartp_a.nsg13_lv_nmos | failed |
| top4_uv | 77.981 | failed | 85.0859 | 80.45 | failed |
| top5_device | xota4.xminp.nsg13_lv_pmos | failed | xota1.xmpoutn_a.nsg13_lv_pmos | xota1.xmpoutn_a.nsg13_lv_pmos | failed |
| top5_uv | 76.0908 | failed | 81.094 | 75.7666 | failed |

Failed runs:

- slow_cold: Note: Transient op started (see build/char/noise_breakdown/slow_cold/run.log)
- slow_cold_high: Note: Transient op started (see build/char/noise_breakdown/slow_cold_high/run.log)

## ota_bias_settled

mimo_ota bias point from bias_bank with settle high, bulks held at their slots (char/ota_bias_settled.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| iset_na_code4 | 19.9947 | 19.8137 | 20.852 | 20.5726 | 19.9984 |
| vb_mv_code4 | 234.039 | 119.828 | 363.9 | 264.544 | 219.105 |
| tail_vds_mv_code4 | 145.629 | 133.906 | 162.618 | 152.977 | 142.923 |
| tail_vds_ut_code4 | 5.6306 | 5.68908 | 5.49957 | 5.17351 | 6.07219 |
| pair_vds_mv_code4 | 290.675 | 198.351 | 388.848 | 299.048 | 288.998 |
| pair_vds_ut_code4 | 11.2386 | 8.42709 | 13.1504 | 10.1135 | 12.2783 |
| vsb_mv_code4 | 154.371 | 141.094 | 162.382 | 122.023 | 182.077 |
| iset_pin_mv_code4 | 283.331 | 166.791 | 416.597 | 317.166 | 266.473 |
| iset_na_code7 | 32.0878 | 31.7009 | 33.6509 | 33.1766 | 32.0396 |
| vb_mv_code7 | 210.674 | 98.8005 | 337.678 | 238.439 | 197.226 |
| tail_vds_mv_code7 | 152.096 | 139.783 | 169.085 | 159.509 | 149.418 |
| tail_vds_ut_code7 | 5.88061 | 5.93876 | 5.71826 | 5.39442 | 6.34814 |
| pair_vds_mv_code7 | 266.34 | 176.155 | 362.491 | 272.714 | 266.11 |
| pair_vds_ut_code7 | 10.2977 | 7.48405 | 12.2591 | 9.22289 | 11.3059 |
| vsb_mv_code7 | 147.904 | 135.217 | 155.915 | 115.491 | 175.582 |
| iset_pin_mv_code7 | 265.053 | 150.001 | 395.718 | 296.361 | 249.604 |

## ota_gsweep

mimo_ota slot transconductance and bias point, biased from bias_bank (char/ota_gsweep.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| g_ns | 54.2138 | failed | 50.8871 | 50.9263 | failed |
| ratio_n | -0.249998 | failed | -0.249998 | -0.249997 | failed |
| beta_p | 0.422565 | failed | 0.407603 | 0.42145 | failed |
| beta_n | 0.422567 | failed | 0.407604 | 0.42145 | failed |
| gmb_eff_ns | 192.445 | failed | 187.267 | 181.254 | failed |
| iset_na | 19.9947 | failed | 20.852 | 20.5726 | failed |
| idd_na | 154.327 | failed | 165.345 | 162.758 | failed |
| vb_mv | 234.04 | failed | 363.902 | 264.546 | failed |
| tail_vds_mv | 136.285 | failed | 151.352 | 145.428 | failed |
| tail_vds_ut | 5.26929 | failed | 5.11855 | 4.91823 | failed |
| pair_vds_mv | 300.033 | failed | 400.14 | 306.635 | failed |
| pair_vds_ut | 11.6005 | failed | 13.5323 | 10.3701 | failed |
| bulkp_error_mv | 53.338 | failed | 59.6274 | 41.0452 | failed |
| bulkn_error_mv | 53.5309 | failed | 59.6304 | 41.0353 | failed |
| vsb_mv | 110.366 | failed | 114.021 | 88.5357 | failed |
| iset_na_code0 | 3.99216 | failed | 4.13329 | 4.0835 | failed |
| g_ns_code0 | 11.3613 | failed | 10.3471 | 10.3936 | failed |
| iset_na_code1 | 7.98053 | failed | 8.27367 | 8.16783 | failed |
| g_ns_code1 | 22.3717 | failed | 20.652 | 20.7201 | failed |
| iset_na_code4 | 19.9947 | failed | 20.8519 | 20.5726 | failed |
| g_ns_code4 | 54.21 | failed | 50.8871 | 50.9261 | failed |
| iset_na_code7 | 32.0879 | failed | 33.6509 | 33.1766 | failed |
| g_ns_code7 | 84.7448 | failed | 80.4126 | 80.2686 | failed |

Failed runs:

- slow_cold: Note: Transient op started (see build/char/ota_gsweep/slow_cold/run.log)
- slow_cold_high: Note: Transient op started (see build/char/ota_gsweep/slow_cold_high/run.log)

## ota_outputs

mimo_ota output conductances and outp current against output voltage, biased from bias_bank (char/ota_outputs.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| g_ns | 54.2153 | failed | 50.8872 | 50.9261 | 57.4756 |
| gout_p_ns | 1.23247 | failed | 1.53083 | 1.65019 | 1.0104 |
| gout_n_ns | 0.307733 | failed | 0.379324 | 0.409997 | 0.25249 |
| gout_p_pct_g | 2.27329 | failed | 3.00828 | 3.24036 | 1.75796 |
| gout_n_pct_g | 0.567613 | failed | 0.745421 | 0.805082 | 0.439299 |
| isig_vref_na | 10.561 | failed | 10.4119 | 9.92625 | 11.3165 |
| loss_150_pct | 0.403782 | failed | 0.778069 | 0.695959 | 0.256655 |
| loss_low_pct | 0.0996023 | failed | 0.137323 | 0.320592 | 0.0534741 |
| loss_high_pct | -0.0357598 | failed | -0.0806991 | -0.0175307 | -0.00614669 |
| loss_400_pct | -0.0357598 | failed | -0.0687054 | 0.134548 | -0.0112499 |

Failed runs:

- slow_cold: Note: Transient op started (see build/char/ota_outputs/slow_cold/run.log)

## test_switch_dc

test_switch DC balance, injection gain, pin pole and off state at bp (char/test_switch_dc.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| idc_bp_na | 0.1471 | 0.24452 | -0.1893 | -0.223785 | 0.259628 |
| pin_v | 0.160854 | 0.233922 | 0.0759498 | 0.0759497 | 0.233922 |
| gain | 0.124983 | 0.123866 | 0.123953 | 0.12337 | 0.124573 |
| gain_err_pct | -0.0138424 | -0.906915 | -0.83777 | -1.30409 | -0.341437 |
| pin_pole_khz | 28.4914 | 30.43 | 28.3143 | 28.3141 | 30.43 |
| ioff_bp_na | -4.27131E-06 | -3.4921E-07 | -2.49444E-05 | 3.24456E-05 | -6.11355E-07 |
| goff_bp_ns | 4.40822E-05 | 6.41145E-06 | 0.000821076 | 0.00225618 | 8.03313E-06 |
| park_v | 0.000637144 | 0.00434972 | 0.000277227 | 0.000454598 | 0.000950411 |
