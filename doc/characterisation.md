# Characterisation

These figures come from the schematic netlists (build/netlist, written by xschem) and the SPICE levels in spice/, simulated with ngspice-45 at commit cc7e04b. They were made on 2026-12-25 by `make char`, which runs every bench of char/char.toml at the corners typical, slow_cold, fast_hot, fast_hot_low, slow_cold_high of the locked limits and writes this page through char/report.tcl. The run was `signoff sim char/char.toml bank_codes buffer_loop device_gm f0_drift lp_off_op noise_breakdown ota_bias_settled ota_bulk ota_gsweep ota_outputs test_switch_dc upset --schematic --corner typical,slow_cold,fast_hot,fast_hot_low,slow_cold_high --out build/char -j 2`, and each run's deck, log and netlists are in build/char/spec/BENCH/CORNER. The models, temperature, supply, vlogic and leaf cells of each corner come from signoff. A failed run keeps its column, marked failed, and the reason signoff gave is listed under the table. Rerun `make char` after a change to a cell or a deck.

## bank_codes

bias_bank code steps, off states, vb and supply current (char/bank_codes.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| iset_err_max_pct | 0.434666 | 0.770939 | 1.48722 | 2.25952 | 0.827435 |
| iset_err_code | 1 | 3 | 7 | 0 | 0 |
| vb_v | 0.0705443 | 0.040209 | 0.0814219 | 0.0496603 | 0.0914276 |
| pair_headroom_ut | 10.8541 | 8.48999 | 13.1296 | 10.9128 | 10.572 |
| idd_na | 134.878 | 112.598 | 146.595 | 139.765 | 130.192 |
| ibuf_na | 19.9678 | 19.9973 | 19.964 | 19.5412 | 20.2759 |
| ibuf_off_na | 4.26784E-06 | 1.9847E-07 | 4.04702E-05 | 0.000110178 | 8.26494E-07 |
| itest_na | 3.99317 | 3.99942 | 3.99072 | 3.90419 | 4.05534 |
| itest_off_na | 4.26784E-06 | 1.9847E-07 | 4.04702E-05 | 0.000110178 | 8.26494E-07 |

## buffer_loop

test_buffer loop gain, closed-loop bandwidth and supply currents into 20 pF (char/buffer_loop.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| idd_na | 704.071 | 631.635 | 727.06 | 717.769 | 692.014 |
| idd_off_na | 0.135344 | 0.0612608 | 2.53977 | 2.45537 | 0.0730056 |
| iout_off_na | -0.0141824 | -0.000821898 | -0.978896 | -1.02672 | 0.000287437 |
| offset_mv | -0.0809728 | -0.31109 | 0.934638 | 0.804592 | -0.170302 |
| pm_deg | 64.4585 | 67.2707 | 61.7547 | 66.6139 | 64.3075 |
| ugf_khz | 54.8148 | 47.7176 | 56.4537 | 44.9681 | 60.527 |
| cl_bw_khz | 88.9241 | 75.1521 | 94.016 | 71.7227 | 98.0188 |
| pm_low_deg | 66.235 | 69.9526 | 62.7429 | 66.8218 | 66.343 |
| pm_high_deg | 62.7585 | 65.372 | 66.522 | 77.2742 | 62.3412 |
| cin_ff | 42.3549 | 41.7329 | 43.343 | 44.2216 | 41.0824 |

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

## f0_drift

monotone_sieve f0 in the settle-pulse bulk state and in the settled bulk state, code 4 (char/f0_drift.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| f0_pulse_hz | 412.522 | 408.385 | 402.642 | 326.909 | 503.908 |
| f0_settled_hz | 412.57 | 408.324 | 405.526 | 327.872 | 503.868 |
| drift_pct | -0.0115859 | 0.0149391 | -0.711224 | -0.293682 | 0.00789889 |
| ota1_bulkp_pulse_mv | 1.82404E-06 | 4.12092E-07 | -1.19838E-05 | -2.54215E-05 | 7.49428E-07 |
| ota1_bulkp_settled_mv | -0.582457 | 0.129602 | -13.6074 | -10.7614 | -0.0531175 |

## lp_off_op

monotone_sieve operating point with lp_en low: offsets, T-switch leakage and the bias of every OTA (char/lp_off_op.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| vo_mv | -2.58405 | -5.1769 | -2.61741 | -4.14423 | -2.40981 |
| lp_mv | 0.00889384 | 0.571262 | -0.92358 | -0.566637 | 0.139429 |
| bp_mv | -1.20408 | -2.07933 | -1.90124 | -2.54642 | -1.02846 |
| lp3_mv | -0.279049 | -83.4223 | 0.000617406 | -0.0213336 | -6.07916 |
| tmid_mv | -0.00054659 | -0.0059655 | -7.51997E-05 | -0.000114807 | -0.00210417 |
| ota3_out_pa | 0.0150779 | 0.000844984 | 0.131339 | 0.091707 | 0.00284646 |
| switch_lp_pa | -0.0151165 | -0.00199862 | -0.129561 | -0.0890963 | -0.00298549 |
| switch_gds_ns | 0.000133815 | 1.73023E-05 | 0.00191274 | 0.00475584 | 2.27229E-05 |
| ota1_tail_vds_mv | 280.158 | 199.224 | 396.613 | 331.383 | 247.865 |
| ota1_pair_vds_mv | 154.642 | 131.409 | 154.492 | 120.434 | 182.374 |
| ota1_vsb_mv | 21.6062 | 77.6192 | -56.1941 | -43.1924 | 78.069 |
| ota1_bulk_mv | -1.82555 | -1.9321 | -15.5115 | -13.3077 | -0.976821 |
| ota2_tail_vds_mv | 280.123 | 199.099 | 396.658 | 331.374 | 247.819 |
| ota2_pair_vds_mv | 154.765 | 131.567 | 154.667 | 120.684 | 182.458 |
| ota2_vsb_mv | 21.0504 | 76.8351 | -57.0084 | -44.2566 | 77.6716 |
| ota2_bulk_mv | -1.20097 | -1.00962 | -14.6483 | -12.1436 | -0.518871 |
| ota3_tail_vds_mv | 280.083 | 199.1 | 396.516 | 331.252 | 247.805 |
| ota3_pair_vds_mv | 154.883 | 131.775 | 154.807 | 120.854 | 182.555 |
| ota3_vsb_mv | 20.4663 | 75.8571 | -57.7276 | -45.2525 | 77.1943 |
| ota3_bulk_mv | -0.543029 | 0.0756072 | -13.7865 | -10.9919 | 0.0343276 |
| ota4_tail_vds_mv | 280.226 | 199.394 | 396.65 | 331.466 | 247.941 |
| ota4_pair_vds_mv | 154.416 | 130.829 | 154.402 | 120.203 | 182.124 |
| ota4_vsb_mv | 22.7383 | 80.4345 | -55.6083 | -41.9096 | 79.287 |
| ota4_bulk_mv | -3.09529 | -5.09033 | -16.1704 | -14.7508 | -2.34496 |

## noise_breakdown

monotone_sieve output noise at vo, 10 Hz to 2 kHz, by device group (char/noise_breakdown.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| total_uv | 347.367 | 323.886 | 387.906 | 369.592 | 342.521 |
| ota1_uv | 256.913 | 240.981 | 286.566 | 272.138 | 253.612 |
| ota1_input_uv | 155.779 | 147.391 | 172.895 | 167.243 | 150.824 |
| ota1_outp_uv | 106.582 | 99.5591 | 119.037 | 119.676 | 99.8279 |
| ota1_outn_uv | 174.291 | 162.591 | 195.084 | 178.231 | 177.779 |
| ota2_uv | 136.098 | 128.101 | 153.396 | 140.933 | 137.733 |
| ota3_uv | 1.77093 | 0.384163 | 1.76824 | 1.60349 | 1.85725 |
| ota4_uv | 177.721 | 169.154 | 195.479 | 193.624 | 169.693 |
| pseudo_uv | 66.8586 | 41.469 | 80.4583 | 70.9277 | 71.8501 |
| settle_uv | 3.2436 | 1.12682 | 6.88627 | 8.8657 | 1.52145 |
| bank_uv | 7.81393 | 8.92679 | 8.20508 | 7.96017 | 7.72549 |
| others_uv | 2.80898 | 2.54859 | 4.13295 | 3.40594 | 2.87169 |
| flicker_uv | 212.734 | 211.202 | 216.037 | 213.321 | 213.397 |
| flicker_pct | 37.5055 | 42.5219 | 31.0173 | 33.3136 | 38.815 |
| top1_device | xota1.xmquartn_a.nsg13_lv_nmos | xota1.xmquartn_a.nsg13_lv_nmos | xota1.xmquartn_a.nsg13_lv_nmos | xota1.xminn.nsg13_lv_pmos | xota1.xmquartn_a.nsg13_lv_nmos |
| top1_uv | 85.1513 | 81.5389 | 92.814 | 86.2643 | 87.4877 |
| top2_device | xota1.xmquartp_a.nsg13_lv_nmos | xota1.xmquartp_a.nsg13_lv_nmos | xota1.xmquartp_a.nsg13_lv_nmos | xota1.xmquartn_a.nsg13_lv_nmos | xota1.xmquartp_a.nsg13_lv_nmos |
| top2_uv | 84.8852 | 80.9037 | 92.6466 | 86.1425 | 87.1993 |
| top3_device | xota1.xminn.nsg13_lv_pmos | xota1.xminn.nsg13_lv_pmos | xota1.xminn.nsg13_lv_pmos | xota1.xmquartp_a.nsg13_lv_nmos | xota1.xminn.nsg13_lv_pmos |
| top3_uv | 81.2744 | 78.5058 | 88.5634 | 85.9074 | 79.2327 |
| top4_device | xota1.xminp.nsg13_lv_pmos | xota1.xminp.nsg13_lv_pmos | xota1.xminp.nsg13_lv_pmos | xota1.xminp.nsg13_lv_pmos | xota1.xminp.nsg13_lv_pmos |
| top4_uv | 81.0015 | 78.0922 | 88.2882 | 85.8271 | 79.0164 |
| top5_device | xota4.xminp.nsg13_lv_pmos | xota4.xminp.nsg13_lv_pmos | xota4.xminp.nsg13_lv_pmos | xota4.xminp.nsg13_lv_pmos | xota4.xminp.nsg13_lv_pmos |
| top5_uv | 79.4327 | 77.8374 | 85.156 | 83.101 | 77.9057 |

## ota_bias_settled

mimo_ota bias point from bias_bank with settle high, bulks held at their slots (char/ota_bias_settled.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| iset_na_code4 | 19.9453 | 19.8486 | 20.0876 | 19.7107 | 20.1397 |
| vb_mv_code4 | 70.5583 | 40.2117 | 81.4809 | 49.7043 | 91.4315 |
| tail_vds_mv_code4 | 280.046 | 199.121 | 394.403 | 329.577 | 247.826 |
| tail_vds_ut_code4 | 10.8277 | 8.45978 | 13.3383 | 11.1459 | 10.529 |
| pair_vds_mv_code4 | 154.918 | 131.754 | 156.929 | 122.538 | 182.537 |
| pair_vds_ut_code4 | 5.98973 | 5.59765 | 5.30717 | 4.14411 | 7.75523 |
| vsb_mv_code4 | 19.954 | 75.8794 | -69.4026 | -54.5768 | 77.1744 |
| iset_pin_mv_code4 | 312.138 | 193.117 | 450.7 | 351.443 | 292.664 |
| iset_na_code7 | 32.0095 | 31.7816 | 32.4485 | 31.8317 | 32.253 |
| vb_mv_code7 | 70.2447 | 40.1312 | 80.6425 | 49.208 | 91.2513 |
| tail_vds_mv_code7 | 267.481 | 187.541 | 380.282 | 315.119 | 236.34 |
| tail_vds_ut_code7 | 10.3418 | 7.9678 | 12.8607 | 10.657 | 10.0411 |
| pair_vds_mv_code7 | 149.505 | 126.881 | 151.134 | 117.164 | 177.52 |
| pair_vds_ut_code7 | 5.78043 | 5.39062 | 5.1112 | 3.96237 | 7.54206 |
| vsb_mv_code7 | 32.5193 | 87.4591 | -55.2819 | -40.1188 | 88.6603 |
| iset_pin_mv_code7 | 295.709 | 178.123 | 431.767 | 332.548 | 277.64 |

## ota_bulk

mimo_ota bulk network at code 4, biased from bias_bank: DC current into bulkp by device, the bulk's DC conductance and its window, slot transconductance against frequency (char/ota_bulk.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| vsb_mv | 20.4075 | 75.9554 | -56.3839 | -43.876 | 77.1625 |
| bulk_offset_mv | -0.544725 | -0.0907294 | -15.6007 | -12.82 | 0.012934 |
| bulkn_offset_mv | -0.576968 | -0.077841 | -15.5965 | -12.8273 | -0.0190782 |
| tail_vds_mv | 280.137 | 199.135 | 396.985 | 331.696 | 247.825 |
| pair_vds_mv | 154.829 | 131.738 | 154.349 | 120.419 | 182.541 |
| vb_mv | 70.5584 | 40.211 | 81.4801 | 49.7035 | 91.4325 |
| floor_gate_mv | 127.969 | 4.37719 | 411.763 | 316.322 | 20.9305 |
| idd_na | 168.223 | 163.019 | 175.638 | 171.784 | 167.555 |
| input_pa | -0.0230564 | 0.00117306 | -4.99949 | -4.00459 | 0.000895958 |
| partner_pa | 0.00765687 | 0.00162705 | -1.21071 | -0.977202 | 0.0016772 |
| settle_pa | -0.00475787 | -0.000624636 | -0.0484972 | -0.0503689 | -0.000936517 |
| well_pa | -0.00280882 | -0.000569139 | -0.95688 | -0.956041 | -0.000669353 |
| pseudo_pa | 0.000454856 | 2.08721E-06 | 0.764295 | 0.618839 | -2.97543E-07 |
| floor_pa | 0.0223184 | 0.00170389 | 0.0994911 | 0.20911 | -0.00058966 |
| sum_pa | -0.000192891 | 0.00331231 | -6.35179 | -5.16025 | 0.00037733 |
| g_bulk_ps | 48.3437 | 20.8638 | 540.108 | 558.204 | 48.4469 |
| g_least_ps | 1.04392 | 0.0730155 | 327.981 | 272.191 | 0.0439676 |
| c_bulk_ff | 965.643 | 1041.61 | 891.962 | 1046.91 | 887.271 |
| g_most_phase_ps | 45.5393 | 49.1219 | 42.0645 | 49.3718 | 41.8433 |
| slot1_g10_ns | 58.116 | 61.2067 | 50.8594 | 49.6928 | 64.431 |
| slot1_beta10 | 0.460772 | 0.449033 | 0.453019 | 0.453447 | 0.462011 |
| slot1_g430_ns | 55.4471 | 60.6014 | 48.7849 | 48.5576 | 60.7131 |
| slot1_phase430_deg | -0.802854 | -0.672997 | -1.31748 | -1.01973 | -0.769078 |
| slot1_beta430 | 0.43967 | 0.444605 | 0.43457 | 0.443116 | 0.435424 |
| slot1_g2000_ns | 55.393 | 60.5522 | 48.6193 | 48.4582 | 60.6639 |
| slot2_g10_ns | 58.1103 | 61.2061 | 50.7917 | 49.4274 | 64.4297 |
| slot2_beta10 | 0.460727 | 0.449028 | 0.452416 | 0.451025 | 0.462001 |
| slot2_g430_ns | 55.4471 | 60.6014 | 48.7812 | 48.5474 | 60.7131 |
| slot2_phase430_deg | -0.802592 | -0.672951 | -1.29986 | -0.959955 | -0.769023 |
| slot2_beta430 | 0.43967 | 0.444605 | 0.434537 | 0.443024 | 0.435424 |
| slot2_g2000_ns | 55.393 | 60.5522 | 48.6191 | 48.4577 | 60.6639 |

## ota_gsweep

mimo_ota slot transconductance and bias point, biased from bias_bank (char/ota_gsweep.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| g_ns | 53.0016 | 58.0667 | 46.5694 | 46.6901 | 57.7091 |
| ratio_n | -0.249666 | -0.249889 | -0.249242 | -0.249281 | -0.249841 |
| beta_p | 0.420334 | 0.426044 | 0.415398 | 0.426511 | 0.413924 |
| beta_n | 0.420334 | 0.426044 | 0.415398 | 0.42651 | 0.413924 |
| gmb_eff_ns | 189.141 | 204.439 | 168.162 | 164.205 | 209.129 |
| iset_na | 19.9451 | 19.8485 | 20.0875 | 19.7108 | 20.1394 |
| idd_na | 168.222 | 163.02 | 175.639 | 171.783 | 167.551 |
| vb_mv | 70.5585 | 40.211 | 81.4802 | 49.7036 | 91.4315 |
| tail_vds_mv | 280.131 | 199.133 | 396.684 | 331.395 | 247.829 |
| tail_vds_ut | 10.8309 | 8.46031 | 13.4154 | 11.2074 | 10.5292 |
| pair_vds_mv | 154.83 | 131.741 | 154.648 | 120.72 | 182.533 |
| pair_vds_ut | 5.98632 | 5.59712 | 5.23002 | 4.08261 | 7.75506 |
| bulkp_error_mv | -0.50443 | -0.072693 | -13.7899 | -11.0045 | -0.0170389 |
| bulkn_error_mv | -0.53546 | -0.0728001 | -13.7907 | -11.0041 | -0.0251391 |
| vsb_mv | 20.4032 | 75.9396 | -57.8935 | -45.3903 | 77.1955 |
| iset_na_code0 | 3.98652 | 3.97734 | 3.98017 | 3.90951 | 4.03308 |
| g_ns_code0 | 10.8507 | 12.022 | 9.28779 | 9.33944 | 11.8838 |
| iset_na_code1 | 7.96458 | 7.94358 | 7.96268 | 7.82105 | 8.05678 |
| g_ns_code1 | 21.5741 | 23.8465 | 18.6442 | 18.7543 | 23.5919 |
| iset_na_code4 | 19.9452 | 19.8485 | 20.0875 | 19.7108 | 20.1394 |
| g_ns_code4 | 53.0025 | 58.0667 | 46.5694 | 46.6901 | 57.7091 |
| iset_na_code7 | 32.0097 | 31.7814 | 32.4487 | 31.8316 | 32.2528 |
| g_ns_code7 | 83.5238 | 90.4287 | 74.0919 | 74.0102 | 90.5443 |

## ota_outputs

mimo_ota output conductances and outp current against output voltage, biased from bias_bank (char/ota_outputs.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| g_ns | 53.0013 | 58.0656 | 46.5693 | 46.6897 | 57.7084 |
| gout_p_ns | 1.2841 | 1.17081 | 1.53671 | 1.64804 | 1.065 |
| gout_n_ns | 0.296586 | 0.261204 | 0.372267 | 0.39696 | 0.239385 |
| gout_p_pct_g | 2.42277 | 2.01636 | 3.29983 | 3.52977 | 1.84549 |
| gout_n_pct_g | 0.559583 | 0.449843 | 0.799383 | 0.850209 | 0.414818 |
| isig_vref_na | 10.0876 | 10.9011 | 8.92039 | 8.72519 | 11.1525 |
| loss_150_pct | 0.405243 | 0.212105 | 0.779286 | 0.695854 | 0.257812 |
| loss_low_pct | 0.0984636 | 0.07423 | 0.137682 | 0.320252 | 0.0522241 |
| loss_high_pct | -0.034695 | 0.0219435 | -0.080063 | -0.0177759 | -0.00407423 |
| loss_400_pct | -0.034695 | 0.0704943 | -0.068256 | 0.134294 | -0.00906425 |

## test_switch_dc

test_switch DC balance, injection gain, pin pole and off state at bp (char/test_switch_dc.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| idc_bp_na | 0.129031 | 0.244971 | -0.354129 | -0.411127 | 0.282993 |
| pin_v | 0.160854 | 0.233922 | 0.0759498 | 0.0759497 | 0.233922 |
| gain | 0.124982 | 0.123866 | 0.123953 | 0.12337 | 0.124572 |
| gain_err_pct | -0.0140932 | -0.907297 | -0.837965 | -1.30425 | -0.342007 |
| pin_pole_khz | 28.4914 | 30.4299 | 28.3143 | 28.3142 | 30.43 |
| ioff_bp_na | -4.27131E-06 | -3.47679E-07 | -2.49444E-05 | 3.24456E-05 | -6.09534E-07 |
| goff_bp_ns | 4.40822E-05 | 6.33189E-06 | 0.000821076 | 0.00225618 | 8.12743E-06 |
| park_v | 0.000637144 | 0.00434972 | 0.000277227 | 0.000454598 | 0.000950411 |

## upset

monotone_sieve recovery from bp, lp and vo pulled more than 100 mV low, normal mode, code 4 (char/upset.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| vo_pull_mv | -238.202 | -216.806 | -254.305 | -205.68 | -252.29 |
| bp_pull_mv | -265.013 | -244.163 | -285.804 | -241.632 | -238.868 |
| lp_pull_mv | -174.221 | -166.888 | -207.04 | -220.115 | -58.3168 |
| recovery_ms | 51.9192 | 78.7357 | 11.0451 | 12.2449 | 50.9096 |
| end_error_mv | 0.273923 | 0.241592 | 0.0119856 | 0.00799697 | 0.119974 |
