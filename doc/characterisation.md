# Characterisation

These figures come from the schematic netlists (build/netlist, written by xschem) and the SPICE levels in spice/, simulated with ngspice-45 at commit c760c47. They were made on 2026-12-24 by `make char`, which runs every bench of char/char.toml at the corners typical, slow_cold, fast_hot, fast_hot_low, slow_cold_high of the locked limits and writes this page through char/report.tcl. The run was `signoff sim char/char.toml bank_codes buffer_loop device_gm f0_drift lp_off_op noise_breakdown ota_bias_settled ota_bulk ota_gsweep ota_outputs test_switch_dc --schematic --corner typical,slow_cold,fast_hot,fast_hot_low,slow_cold_high --out build/char -j 2`, and each run's deck, log and netlists are in build/char/spec/BENCH/CORNER. The models, temperature, supply, vlogic and leaf cells of each corner come from signoff. A failed run keeps its column, marked failed, and the reason signoff gave is listed under the table. Rerun `make char` after a change to a cell or a deck.

Runs failed for these decks:

- f0_drift at typical, slow_cold, slow_cold_high
- lp_off_op at slow_cold, slow_cold_high
- noise_breakdown at slow_cold, slow_cold_high
- ota_bulk at slow_cold_high
- ota_gsweep at slow_cold, slow_cold_high
- ota_outputs at slow_cold, slow_cold_high

A run whose operating point fell back to a transient one is refused. At 0 C each bulk sees about 1e-14 S and Newton iteration finds no settle-low DC point, so the decks that take that point from `op` fail at the cold corners. The benches take it from a 20 s transient instead (benches/settle.sp).

The fallback also struck above 0 C (f0_drift at typical), which the cold-corner cause does not explain.

## bank_codes

bias_bank code steps, off states, vb and supply current (char/bank_codes.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| iset_err_max_pct | 0.773121 | 0.869092 | 1.40646 | 3.06527 | 0.780649 |
| iset_err_code | 1 | 2 | 0 | 0 | 7 |
| vb_v | 0.169942 | 0.124689 | 0.181573 | 0.132854 | 0.197733 |
| pair_headroom_ut | 7.66587 | 5.50354 | 10.5558 | 8.81946 | 6.81746 |
| idd_na | 134.858 | 116.36 | 146.61 | 139.866 | 130.351 |
| ibuf_na | 19.9291 | 19.9875 | 19.8696 | 19.4662 | 20.257 |
| ibuf_off_na | 4.26784E-06 | 1.9847E-07 | 4.04702E-05 | 0.000110178 | 8.26494E-07 |
| itest_na | 3.98543 | 3.99747 | 3.97185 | 3.88917 | 4.05156 |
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
| f0_pulse_hz | failed | failed | 427.941 | 349.061 | failed |
| f0_settled_hz | failed | failed | 429.903 | 350.201 | failed |
| drift_pct | failed | failed | -0.456405 | -0.325499 | failed |
| ota1_bulkp_pulse_mv | failed | failed | 1.45243E-06 | -7.43664E-06 | failed |
| ota1_bulkp_settled_mv | failed | failed | -11.9603 | -8.5422 | failed |

Failed runs:

- typical: the post of bench f0_drift exited with 1: post: the operating point fell back to a transient one (see run.log); see build/char/spec/f0_drift/typical/post.log
- slow_cold: the measure f0_settled found nothing, and other figures rest on it; see build/char/spec/f0_drift/slow_cold/run.log
- slow_cold_high: the measure f0_settled found nothing, and other figures rest on it; see build/char/spec/f0_drift/slow_cold_high/run.log

## lp_off_op

monotone_sieve operating point with lp_en low: offsets, T-switch leakage and the bias of every OTA (char/lp_off_op.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| vo_mv | -3.81268 | failed | -2.98518 | -4.88072 | failed |
| lp_mv | 0.845935 | failed | -1.10399 | -0.688077 | failed |
| bp_mv | -1.51843 | failed | -2.14647 | -2.98862 | failed |
| lp3_mv | -0.287485 | failed | 0.000577224 | -0.0208307 | failed |
| tmid_mv | -0.000546541 | failed | -7.52257E-05 | -0.000114967 | failed |
| ota3_out_pa | 0.0150768 | failed | 0.131341 | 0.0917103 | failed |
| switch_lp_pa | -0.0152285 | failed | -0.129213 | -0.0885114 | failed |
| switch_gds_ns | 0.000133888 | failed | 0.00191269 | 0.00475568 | failed |
| ota1_tail_vds_mv | 193.479 | failed | 313.68 | 262.681 | failed |
| ota1_pair_vds_mv | 241.427 | failed | 237.667 | 189.34 | failed |
| ota1_vsb_mv | 83.6455 | failed | 25.3426 | 23.7388 | failed |
| ota1_bulk_mv | 24.0396 | failed | -14.1083 | -11.5323 | failed |
| ota2_tail_vds_mv | 193.353 | failed | 313.723 | 262.674 | failed |
| ota2_pair_vds_mv | 241.643 | failed | 237.818 | 189.58 | failed |
| ota2_vsb_mv | 82.6601 | failed | 24.661 | 22.7843 | failed |
| ota2_bulk_mv | 24.5822 | failed | -13.3854 | -10.483 | failed |
| ota3_tail_vds_mv | 193.366 | failed | 313.585 | 262.553 | failed |
| ota3_pair_vds_mv | 241.704 | failed | 237.961 | 189.744 | failed |
| ota3_vsb_mv | 82.3516 | failed | 23.9869 | 21.8874 | failed |
| ota3_bulk_mv | 24.2955 | failed | -12.571 | -9.43417 | failed |
| ota4_tail_vds_mv | 193.526 | failed | 313.716 | 262.761 | failed |
| ota4_pair_vds_mv | 241.225 | failed | 237.584 | 189.119 | failed |
| ota4_vsb_mv | 84.6177 | failed | 25.8636 | 24.9051 | failed |
| ota4_bulk_mv | 24.1716 | failed | -14.6989 | -12.854 | failed |

Failed runs:

- slow_cold: the post of bench lp_off_op exited with 1: post: the operating point fell back to a transient one (see run.log); see build/char/spec/lp_off_op/slow_cold/post.log
- slow_cold_high: the post of bench lp_off_op exited with 1: post: the operating point fell back to a transient one (see run.log); see build/char/spec/lp_off_op/slow_cold_high/post.log

## noise_breakdown

monotone_sieve output noise at vo, 10 Hz to 2 kHz, by device group (char/noise_breakdown.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| total_uv | 326.224 | failed | 380.2 | 360.177 | failed |
| ota1_uv | 245.42 | failed | 266.639 | 253.1 | failed |
| ota1_input_uv | 147.357 | failed | 157.24 | 152.633 | failed |
| ota1_outp_uv | 101.199 | failed | 115.763 | 115.165 | failed |
| ota1_outn_uv | 168.154 | failed | 181.578 | 165.831 | failed |
| ota2_uv | 130.018 | failed | 136.856 | 125.905 | failed |
| ota3_uv | 1.79134 | failed | 1.73487 | 1.57644 | failed |
| ota4_uv | 169.463 | failed | 198.764 | 193.736 | failed |
| pseudo_uv | 22.0106 | failed | 122.721 | 109.909 | failed |
| settle_uv | 4.17044 | failed | 9.15937 | 11.6031 | failed |
| bank_uv | 7.47241 | failed | 7.6411 | 7.45618 | failed |
| others_uv | 2.84482 | failed | 3.70267 | 3.05535 | failed |
| flicker_uv | 200.793 | failed | 207.388 | 204.101 | failed |
| flicker_pct | 37.8849 | failed | 29.7539 | 32.1114 | failed |
| top1_device | xota1.xmquartn_a.nsg13_lv_nmos | failed | xota4.xminp.nsg13_lv_pmos | xota4.xminp.nsg13_lv_pmos | failed |
| top1_uv | 81.8795 | failed | 91.9139 | 87.5302 | failed |
| top2_device | xota1.xmquartp_a.nsg13_lv_nmos | failed | xota4.xminn.nsg13_lv_pmos | xota4.xminn.nsg13_lv_pmos | failed |
| top2_uv | 81.6202 | failed | 91.6845 | 87.0952 | failed |
| top3_device | xota1.xminn.nsg13_lv_pmos | failed | xota1.xmquartn_a.nsg13_lv_nmos | xota1.xmquartn_a.nsg13_lv_nmos | failed |
| top3_uv | 76.3165 | failed | 87.5213 | 81.1192 | failed |
| top4_device | xota1.xminp.nsg13_lv_pmos | failed | xota1.xmquartp_a.nsg13_lv_nmos | xota1.xmquartp_a.nsg13_lv_nmos | failed |
| top4_uv | 76.0593 | failed | 87.3552 | 80.888 | failed |
| top5_device | xota4.xminp.nsg13_lv_pmos | failed | xota1.xminn.nsg13_lv_pmos | xota1.xminn.nsg13_lv_pmos | failed |
| top5_uv | 75.7357 | failed | 79.9245 | 77.9876 | failed |

Failed runs:

- slow_cold: the post of bench noise_breakdown exited with 1: post: the operating point fell back to a transient one (see run.log); see build/char/spec/noise_breakdown/slow_cold/post.log
- slow_cold_high: the post of bench noise_breakdown exited with 1: post: the operating point fell back to a transient one (see run.log); see build/char/spec/noise_breakdown/slow_cold_high/post.log

## ota_bias_settled

mimo_ota bias point from bias_bank with settle high, bulks held at their slots (char/ota_bias_settled.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| iset_na_code4 | 19.9068 | 19.839 | 19.9934 | 19.6359 | 20.1208 |
| vb_mv_code4 | 169.959 | 124.691 | 181.709 | 132.896 | 197.737 |
| tail_vds_mv_code4 | 197.552 | 128.939 | 311.478 | 261.016 | 159.511 |
| tail_vds_ut_code4 | 7.63814 | 5.47807 | 10.5339 | 8.82727 | 6.77695 |
| pair_vds_mv_code4 | 237.515 | 202.031 | 240.076 | 191.289 | 270.927 |
| pair_vds_ut_code4 | 9.18327 | 8.58344 | 8.11912 | 6.46918 | 11.5105 |
| vsb_mv_code4 | 102.448 | 146.061 | 13.522 | 13.9843 | 165.489 |
| iset_pin_mv_code4 | 312.206 | 193.132 | 450.893 | 351.603 | 292.693 |
| iset_na_code7 | 31.9949 | 31.7969 | 32.416 | 31.81 | 32.2489 |
| vb_mv_code7 | 134.329 | 95.0423 | 141.292 | 96.88 | 164.67 |
| tail_vds_mv_code7 | 214.224 | 141.884 | 329.993 | 275.86 | 175.272 |
| tail_vds_ut_code7 | 8.28273 | 6.02802 | 11.16 | 9.32928 | 7.44653 |
| pair_vds_mv_code7 | 202.803 | 172.572 | 201.486 | 156.474 | 238.628 |
| pair_vds_ut_code7 | 7.84117 | 7.33184 | 6.81405 | 5.29178 | 10.1383 |
| vsb_mv_code7 | 85.776 | 133.116 | -4.99317 | -0.859793 | 149.728 |
| iset_pin_mv_code7 | 295.725 | 178.107 | 431.811 | 332.58 | 277.644 |

## ota_bulk

mimo_ota slot transconductance against frequency and the DC current into bulkp by device, biased from bias_bank at code 4 (char/ota_bulk.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| vsb_mv | 82.4285 | 114.484 | 23.9222 | 21.7949 | failed |
| bulk_offset_mv | 24.1572 | 37.9632 | -12.594 | -9.45566 | failed |
| tail_vds_mv | 193.414 | 122.553 | 313.672 | 262.661 | failed |
| pair_vds_mv | 241.646 | 208.441 | 237.884 | 189.643 | failed |
| vb_mv | 169.959 | 124.693 | 181.709 | 132.896 | failed |
| idd_na | 158.969 | 157.495 | 164.202 | 160.939 | failed |
| input_pa | 0.018939 | 0.00336 | -3.10842 | -2.42674 | failed |
| partner_pa | 0.0546716 | 0.00406729 | 0.73316 | 0.659029 | failed |
| pseudo_pa | -0.0699942 | -0.0028308 | 2.4069 | 1.78409 | failed |
| settle_pa | -0.00577137 | -0.000853595 | -0.0469839 | -0.0441296 | failed |
| sum_pa | -0.00215489 | 0.0037429 | -0.0153408 | -0.0277506 | failed |
| slot1_g10_ns | 55.7518 | 60.4759 | 41.3482 | 40.6547 | failed |
| slot1_beta10 | 0.427597 | 0.435084 | 0.351877 | 0.354013 | failed |
| slot1_g430_ns | 55.9431 | 60.4743 | 49.4282 | 49.7428 | failed |
| slot1_phase430_deg | -0.627602 | -0.624205 | 0.510049 | 0.414207 | failed |
| slot1_beta430 | 0.429086 | 0.435089 | 0.420659 | 0.433176 | failed |
| slot1_g2000_ns | 55.8905 | 60.4251 | 49.4939 | 49.7768 | failed |
| slot2_g10_ns | 55.7509 | 60.4759 | 41.2153 | 40.1324 | failed |
| slot2_beta10 | 0.42759 | 0.435084 | 0.350746 | 0.349464 | failed |
| slot2_g430_ns | 55.9431 | 60.4743 | 49.4263 | 49.7378 | failed |
| slot2_phase430_deg | -0.627318 | -0.624155 | 0.530584 | 0.481688 | failed |
| slot2_beta430 | 0.429086 | 0.435089 | 0.420643 | 0.433132 | failed |
| slot2_g2000_ns | 55.8905 | 60.4251 | 49.4938 | 49.7766 | failed |

Failed runs:

- slow_cold_high: the post of bench ota_bulk exited with 1: post: the operating point fell back to a transient one (see run.log); see build/char/spec/ota_bulk/slow_cold_high/post.log

## ota_gsweep

mimo_ota slot transconductance and bias point, biased from bias_bank (char/ota_gsweep.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| g_ns | 55.9486 | failed | 49.4262 | 49.7414 | failed |
| ratio_n | -0.249673 | failed | -0.24932 | -0.249342 | failed |
| beta_p | 0.429084 | failed | 0.420659 | 0.433176 | failed |
| beta_n | 0.42908 | failed | 0.420659 | 0.433176 | failed |
| gmb_eff_ns | 195.586 | failed | 176.246 | 172.245 | failed |
| iset_na | 19.9068 | failed | 19.9935 | 19.6359 | failed |
| idd_na | 159.021 | failed | 164.201 | 160.939 | failed |
| vb_mv | 169.959 | failed | 181.708 | 132.896 | failed |
| tail_vds_mv | 193.459 | failed | 313.671 | 262.661 | failed |
| tail_vds_ut | 7.47988 | failed | 10.608 | 8.8829 | failed |
| pair_vds_mv | 241.557 | failed | 237.883 | 189.643 | failed |
| pair_vds_ut | 9.33953 | failed | 8.04496 | 6.41353 | failed |
| bulkp_error_mv | 24.0734 | failed | -12.5909 | -9.45564 | failed |
| bulkn_error_mv | 23.6683 | failed | -12.5902 | -9.45547 | failed |
| vsb_mv | 82.8496 | failed | 23.9201 | 21.795 | failed |
| iset_na_code0 | 3.97124 | failed | 3.94354 | 3.87728 | failed |
| g_ns_code0 | 11.7233 | failed | 10.1028 | 10.1716 | failed |
| iset_na_code1 | 7.93754 | failed | 7.89748 | 7.7647 | failed |
| g_ns_code1 | 23.1011 | failed | 20.0921 | 20.2391 | failed |
| iset_na_code4 | 19.9069 | failed | 19.9935 | 19.6359 | failed |
| g_ns_code4 | 55.937 | failed | 49.4262 | 49.7414 | failed |
| iset_na_code7 | 31.9949 | failed | 32.4157 | 31.8101 | failed |
| g_ns_code7 | 87.2412 | failed | 77.7863 | 78.19 | failed |

Failed runs:

- slow_cold: the post of bench ota_gsweep exited with 1: post: the operating point fell back to a transient one (see run.log); see build/char/spec/ota_gsweep/slow_cold/post.log
- slow_cold_high: the post of bench ota_gsweep exited with 1: post: the operating point fell back to a transient one (see run.log); see build/char/spec/ota_gsweep/slow_cold_high/post.log

## ota_outputs

mimo_ota output conductances and outp current against output voltage, biased from bias_bank (char/ota_outputs.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| g_ns | 55.9424 | failed | 49.4261 | 49.7408 | failed |
| gout_p_ns | 1.27961 | failed | 1.5285 | 1.64057 | failed |
| gout_n_ns | 0.295859 | failed | 0.370352 | 0.395253 | failed |
| gout_p_pct_g | 2.28737 | failed | 3.0925 | 3.29824 | failed |
| gout_n_pct_g | 0.528864 | failed | 0.749305 | 0.794625 | failed |
| isig_vref_na | 10.5564 | failed | 9.34178 | 9.14467 | failed |
| loss_150_pct | 0.405191 | failed | 0.77928 | 0.694478 | failed |
| loss_low_pct | 0.0989443 | failed | 0.137528 | 0.320086 | failed |
| loss_high_pct | -0.0346929 | failed | -0.0799022 | -0.0179661 | failed |
| loss_400_pct | -0.0346929 | failed | -0.0681541 | 0.132639 | failed |

Failed runs:

- slow_cold: the post of bench ota_outputs exited with 1: post: the operating point fell back to a transient one (see run.log); see build/char/spec/ota_outputs/slow_cold/post.log
- slow_cold_high: the post of bench ota_outputs exited with 1: post: the operating point fell back to a transient one (see run.log); see build/char/spec/ota_outputs/slow_cold_high/post.log

## test_switch_dc

test_switch DC balance, injection gain, pin pole and off state at bp (char/test_switch_dc.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| idc_bp_na | 0.121347 | 0.243039 | -0.372948 | -0.426106 | 0.279204 |
| pin_v | 0.160854 | 0.233922 | 0.0759498 | 0.0759497 | 0.233922 |
| gain | 0.124982 | 0.123866 | 0.123953 | 0.12337 | 0.124572 |
| gain_err_pct | -0.0140944 | -0.907298 | -0.837967 | -1.30425 | -0.342008 |
| pin_pole_khz | 28.4914 | 30.4299 | 28.3143 | 28.3142 | 30.43 |
| ioff_bp_na | -4.27131E-06 | -3.4921E-07 | -2.49444E-05 | 3.24456E-05 | -6.11355E-07 |
| goff_bp_ns | 4.40822E-05 | 6.33189E-06 | 0.000821076 | 0.00225618 | 8.12743E-06 |
| park_v | 0.000637144 | 0.00434972 | 0.000277227 | 0.000454598 | 0.000950411 |
