# Characterisation

These figures come from the schematic netlists (build/netlist, written by xschem) and the SPICE levels in spice/, simulated with ngspice-45 at commit 1435fb1. They were made on 2026-12-25 by `make char`, which runs every bench of char/char.toml at the corners typical, slow_cold, fast_hot, fast_hot_low, slow_cold_high of the locked limits and writes this page through char/report.tcl. The run was `signoff sim char/char.toml bank_codes buffer_loop device_gm f0_drift lp_off_op noise_breakdown ota_bias_settled ota_bulk ota_gsweep ota_outputs test_switch_dc upset --schematic --corner typical,slow_cold,fast_hot,fast_hot_low,slow_cold_high --out build/char -j 2`, and each run's deck, log and netlists are in build/char/spec/BENCH/CORNER. The models, temperature, supply, vlogic and leaf cells of each corner come from signoff. A failed run keeps its column, marked failed, and the reason signoff gave is listed under the table. Rerun `make char` after a change to a cell or a deck.

Runs failed for these decks:

- f0_drift at slow_cold_high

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
| f0_pulse_hz | 441.308 | 434.647 | 427.841 | 348.98 | failed |
| f0_settled_hz | 440.091 | 434.405 | 429.8 | 350.108 | failed |
| drift_pct | 0.276602 | 0.0556853 | -0.455678 | -0.322243 | failed |
| ota1_bulkp_pulse_mv | 2.67809E-06 | 5.32417E-07 | 1.4455E-06 | -7.43313E-06 | failed |
| ota1_bulkp_settled_mv | 6.08769 | 1.02915 | -11.8048 | -8.27927 | failed |

Failed runs:

- slow_cold_high: the measure f0_settled found nothing, and other figures rest on it; see build/char/spec/f0_drift/slow_cold_high/run.log

## lp_off_op

monotone_sieve operating point with lp_en low: offsets, T-switch leakage and the bias of every OTA (char/lp_off_op.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| vo_mv | -3.11509 | -5.10452 | -2.94618 | -4.7756 | -2.20968 |
| lp_mv | 0.333187 | 0.669694 | -1.14152 | -0.676353 | 0.269972 |
| bp_mv | -1.37074 | -2.01813 | -2.14372 | -2.94549 | -0.924618 |
| lp3_mv | -0.279475 | -79.0522 | 0.00073564 | -0.0213493 | -6.40617 |
| tmid_mv | -0.00054657 | -0.00596331 | -7.52313E-05 | -0.000114953 | -0.00210421 |
| ota3_out_pa | 0.0150779 | 0.000894211 | 0.131341 | 0.0917077 | 0.00283927 |
| switch_lp_pa | -0.0151599 | -0.00200033 | -0.12914 | -0.0885679 | -0.00298844 |
| switch_gds_ns | 0.000133842 | 1.73122E-05 | 0.00191269 | 0.0047557 | 2.27384E-05 |
| ota1_tail_vds_mv | 196.606 | 128.917 | 313.653 | 262.626 | 159.419 |
| ota1_pair_vds_mv | 238.299 | 201.812 | 237.693 | 189.396 | 270.896 |
| ota1_vsb_mv | 98.8087 | 147.105 | 25.2166 | 23.4751 | 165.656 |
| ota1_bulk_mv | 5.73245 | -1.1115 | -13.9557 | -11.2131 | 0.793856 |
| ota2_tail_vds_mv | 196.553 | 128.791 | 313.698 | 262.619 | 159.367 |
| ota2_pair_vds_mv | 238.441 | 201.971 | 237.843 | 189.635 | 270.985 |
| ota2_vsb_mv | 98.1925 | 146.354 | 24.5429 | 22.5239 | 165.251 |
| ota2_bulk_mv | 5.84414 | 1.34655 | -13.2423 | -10.1678 | 1.01351 |
| ota3_tail_vds_mv | 196.533 | 128.805 | 313.557 | 262.496 | 159.361 |
| ota3_pair_vds_mv | 238.537 | 202.16 | 237.989 | 189.8 | 271.071 |
| ota3_vsb_mv | 97.7362 | 145.505 | 23.8623 | 21.6072 | 164.855 |
| ota3_bulk_mv | 5.76047 | 0.763748 | -12.4196 | -9.09646 | 0.851328 |
| ota4_tail_vds_mv | 196.661 | 129.091 | 313.687 | 262.706 | 159.487 |
| ota4_pair_vds_mv | 238.088 | 201.228 | 237.612 | 189.174 | 270.654 |
| ota4_vsb_mv | 99.8172 | 149.817 | 25.7284 | 24.6443 | 166.77 |
| ota4_bulk_mv | 5.82315 | -4.1702 | -14.5351 | -12.5381 | -1.3732 |

## noise_breakdown

monotone_sieve output noise at vo, 10 Hz to 2 kHz, by device group (char/noise_breakdown.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| total_uv | 327.958 | 308.195 | 380.288 | 360.427 | 324.355 |
| ota1_uv | 243.854 | 229.611 | 266.717 | 253.251 | 241.234 |
| ota1_input_uv | 146.165 | 139.009 | 157.355 | 152.847 | 141.58 |
| ota1_outp_uv | 100.428 | 93.7467 | 115.683 | 115.014 | 93.8768 |
| ota1_outn_uv | 167.376 | 156.874 | 181.644 | 165.969 | 171.277 |
| ota2_uv | 129.208 | 122.523 | 137.033 | 126.247 | 131.193 |
| ota3_uv | 1.79729 | 0.441012 | 1.73572 | 1.5785 | 1.87912 |
| ota4_uv | 168.402 | 159.043 | 198.403 | 193.079 | 159.346 |
| pseudo_uv | 54.3727 | 43.2699 | 123.212 | 111.155 | 65.8768 |
| settle_uv | 3.83277 | 1.22753 | 9.11476 | 11.4454 | 1.75486 |
| bank_uv | 7.44415 | 8.67479 | 7.64924 | 7.46641 | 7.39867 |
| others_uv | 2.85432 | 2.62771 | 3.7054 | 3.06126 | 2.955 |
| flicker_uv | 199.16 | 198.128 | 207.202 | 203.772 | 199.54 |
| flicker_pct | 36.8781 | 41.3278 | 29.6869 | 31.9633 | 37.846 |
| top1_device | xota1.xmquartn_a.nsg13_lv_nmos | xota1.xmquartn_a.nsg13_lv_nmos | xota4.xminp.nsg13_lv_pmos | xota4.xminp.nsg13_lv_pmos | xota1.xmquartn_a.nsg13_lv_nmos |
| top1_uv | 81.4675 | 78.2469 | 91.6344 | 87.0137 | 83.8916 |
| top2_device | xota1.xmquartp_a.nsg13_lv_nmos | xota1.xmquartp_a.nsg13_lv_nmos | xota4.xminn.nsg13_lv_pmos | xota4.xminn.nsg13_lv_pmos | xota1.xmquartp_a.nsg13_lv_nmos |
| top2_uv | 81.2097 | 77.642 | 91.4003 | 86.5741 | 83.6138 |
| top3_device | xota1.xminn.nsg13_lv_pmos | xota1.xminn.nsg13_lv_pmos | xota1.xmquartn_a.nsg13_lv_nmos | xota1.xmquartn_a.nsg13_lv_nmos | xota1.xminn.nsg13_lv_pmos |
| top3_uv | 75.6185 | 73.5083 | 87.5165 | 81.1162 | 73.741 |
| top4_device | xota1.xminp.nsg13_lv_pmos | xota1.xminp.nsg13_lv_pmos | xota1.xmquartp_a.nsg13_lv_nmos | xota1.xmquartp_a.nsg13_lv_nmos | xota1.xminp.nsg13_lv_pmos |
| top4_uv | 75.3655 | 73.1213 | 87.3501 | 80.8844 | 73.5379 |
| top5_device | xota4.xminp.nsg13_lv_pmos | xota4.xminp.nsg13_lv_pmos | xota1.xminn.nsg13_lv_pmos | xota1.xminn.nsg13_lv_pmos | xota4.xminp.nsg13_lv_pmos |
| top5_uv | 75.2505 | 72.8952 | 79.9895 | 78.113 | 72.8704 |

## ota_bias_settled

mimo_ota bias point from bias_bank with settle high, bulks held at their slots (char/ota_bias_settled.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| iset_na_code4 | 19.9067 | 19.8389 | 19.9935 | 19.636 | 20.1207 |
| vb_mv_code4 | 169.959 | 124.691 | 181.709 | 132.896 | 197.738 |
| tail_vds_mv_code4 | 197.553 | 128.939 | 311.478 | 261.016 | 159.511 |
| tail_vds_ut_code4 | 7.63816 | 5.47808 | 10.5339 | 8.82729 | 6.77694 |
| pair_vds_mv_code4 | 237.516 | 202.031 | 240.076 | 191.289 | 270.928 |
| pair_vds_ut_code4 | 9.18327 | 8.58344 | 8.11913 | 6.46918 | 11.5106 |
| vsb_mv_code4 | 102.447 | 146.061 | 13.5216 | 13.9839 | 165.489 |
| iset_pin_mv_code4 | 312.207 | 193.133 | 450.893 | 351.603 | 292.693 |
| iset_na_code7 | 31.9949 | 31.7967 | 32.4159 | 31.8101 | 32.249 |
| vb_mv_code7 | 134.329 | 95.0444 | 141.292 | 96.8801 | 164.669 |
| tail_vds_mv_code7 | 214.225 | 141.882 | 329.994 | 275.86 | 175.272 |
| tail_vds_ut_code7 | 8.28276 | 6.02797 | 11.16 | 9.3293 | 7.44657 |
| pair_vds_mv_code7 | 202.803 | 172.574 | 201.486 | 156.474 | 238.627 |
| pair_vds_ut_code7 | 7.84116 | 7.33192 | 6.81406 | 5.29179 | 10.1382 |
| vsb_mv_code7 | 85.7753 | 133.118 | -4.99383 | -0.860341 | 149.728 |
| iset_pin_mv_code7 | 295.726 | 178.107 | 431.812 | 332.581 | 277.645 |

## ota_bulk

mimo_ota bulk network at code 4, biased from bias_bank: DC current into bulkp by device, the bulk's DC conductance and its window, slot transconductance against frequency (char/ota_bulk.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| vsb_mv | 97.961 | 145.54 | 26.6305 | 24.4004 | 164.923 |
| bulk_offset_mv | 5.42385 | 0.630064 | -15.8772 | -12.6126 | 0.688983 |
| bulkn_offset_mv | 5.52936 | 0.672531 | -15.8912 | -12.6124 | 0.776664 |
| tail_vds_mv | 196.615 | 128.83 | 314.247 | 263.212 | 159.388 |
| pair_vds_mv | 238.445 | 202.138 | 237.31 | 189.092 | 271.045 |
| vb_mv | 169.959 | 124.691 | 181.708 | 132.895 | 197.738 |
| floor_gate_mv | 168.008 | 8.13755 | 442.383 | 346.485 | 38.8527 |
| idd_na | 163.879 | 160.503 | 170.804 | 167.269 | 164.539 |
| input_pa | 0.0455516 | 0.00770335 | -2.95734 | -2.2838 | 0.0117254 |
| partner_pa | 0.0774976 | 0.00816314 | 0.830558 | 0.750115 | 0.0125122 |
| settle_pa | -0.0049789 | -0.000628046 | -0.0486427 | -0.0499676 | -0.000941342 |
| well_pa | -0.00282087 | -0.000570581 | -0.956877 | -0.956046 | -0.000670705 |
| pseudo_pa | -0.0137868 | -3.17839E-05 | 3.08694 | 2.41067 | -3.47569E-05 |
| floor_pa | -0.096605 | -0.0108814 | 0.0556845 | 0.113663 | -0.019823 |
| sum_pa | 0.00485757 | 0.00375472 | 0.0103328 | -0.0153588 | 0.00276774 |
| g_bulk_ps | 27.2781 | 19.3952 | 303.868 | 301.125 | 30.7774 |
| g_least_ps | 5.23859 | 0.666723 | 142.377 | 115.441 | 1.02843 |
| c_bulk_ff | 892.256 | 967.567 | 818.051 | 972.588 | 813.803 |
| g_most_phase_ps | 42.0784 | 45.6301 | 38.5789 | 45.8668 | 38.3786 |
| slot1_g10_ns | 55.9983 | 62.6447 | 41.9814 | 41.5732 | 64.5737 |
| slot1_beta10 | 0.425593 | 0.442811 | 0.356648 | 0.361417 | 0.442197 |
| slot1_g430_ns | 57.0281 | 62.1468 | 49.9819 | 50.1769 | 62.5035 |
| slot1_phase430_deg | -0.610634 | -0.665429 | 0.555506 | 0.408963 | -0.707261 |
| slot1_beta430 | 0.433393 | 0.439296 | 0.424634 | 0.436238 | 0.427946 |
| slot1_g2000_ns | 56.9751 | 62.096 | 50.0611 | 50.2179 | 62.4547 |
| slot2_g10_ns | 55.9941 | 62.644 | 41.8548 | 41.0772 | 64.5724 |
| slot2_beta10 | 0.425561 | 0.442806 | 0.355572 | 0.357105 | 0.442187 |
| slot2_g430_ns | 57.0281 | 62.1468 | 49.9798 | 50.1714 | 62.5035 |
| slot2_phase430_deg | -0.610347 | -0.665379 | 0.575938 | 0.47616 | -0.7072 |
| slot2_beta430 | 0.433393 | 0.439296 | 0.424616 | 0.436191 | 0.427946 |
| slot2_g2000_ns | 56.9751 | 62.096 | 50.061 | 50.2176 | 62.4547 |

## ota_gsweep

mimo_ota slot transconductance and bias point, biased from bias_bank (char/ota_gsweep.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| g_ns | 56.4147 | 61.4759 | 49.4211 | 49.7317 | 61.652 |
| ratio_n | -0.249673 | -0.249889 | -0.249319 | -0.249339 | -0.249844 |
| beta_p | 0.428802 | 0.434617 | 0.420651 | 0.433172 | 0.422167 |
| beta_n | 0.428803 | 0.434618 | 0.420651 | 0.433172 | 0.422168 |
| gmb_eff_ns | 197.345 | 212.172 | 176.231 | 172.212 | 219.055 |
| iset_na | 19.9069 | 19.839 | 19.9935 | 19.636 | 20.1206 |
| idd_na | 163.884 | 160.499 | 170.802 | 167.267 | 164.543 |
| vb_mv | 169.959 | 124.69 | 181.708 | 132.896 | 197.737 |
| tail_vds_mv | 196.572 | 128.798 | 313.645 | 262.602 | 159.372 |
| tail_vds_ut | 7.60023 | 5.47205 | 10.6072 | 8.88092 | 6.77104 |
| pair_vds_mv | 238.488 | 202.162 | 237.909 | 189.703 | 271.062 |
| pair_vds_ut | 9.22088 | 8.58901 | 8.04584 | 6.41554 | 11.5163 |
| bulkp_error_mv | 5.66882 | 0.787084 | -12.4433 | -9.11608 | 0.785031 |
| bulkn_error_mv | 5.73108 | 0.870086 | -12.4425 | -9.11574 | 0.821781 |
| vsb_mv | 97.7557 | 145.411 | 23.7978 | 21.5142 | 164.841 |
| iset_na_code0 | 3.97115 | 3.97001 | 3.9436 | 3.87729 | 4.02496 |
| g_ns_code0 | 11.7644 | 13.0237 | 10.1033 | 10.1709 | 13.0011 |
| iset_na_code1 | 7.93747 | 7.93159 | 7.89748 | 7.76464 | 8.04263 |
| g_ns_code1 | 23.2403 | 25.6036 | 20.0909 | 20.2369 | 25.5967 |
| iset_na_code4 | 19.9068 | 19.839 | 19.9935 | 19.636 | 20.1206 |
| g_ns_code4 | 56.4142 | 61.4759 | 49.4211 | 49.7317 | 61.652 |
| iset_na_code7 | 31.995 | 31.7967 | 32.4157 | 31.8099 | 32.249 |
| g_ns_code7 | 87.8462 | 94.7741 | 77.7763 | 78.1706 | 95.5193 |

## ota_outputs

mimo_ota output conductances and outp current against output voltage, biased from bias_bank (char/ota_outputs.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| g_ns | 56.4146 | 61.4785 | 49.4213 | 49.732 | 61.6537 |
| gout_p_ns | 1.28017 | 1.16707 | 1.5285 | 1.64055 | 1.06241 |
| gout_n_ns | 0.295691 | 0.260375 | 0.370345 | 0.39525 | 0.238778 |
| gout_p_pct_g | 2.26922 | 1.89834 | 3.0928 | 3.29878 | 1.72319 |
| gout_n_pct_g | 0.524139 | 0.423522 | 0.749363 | 0.79476 | 0.387289 |
| isig_vref_na | 10.5562 | 11.3172 | 9.34167 | 9.14459 | 11.6847 |
| loss_150_pct | 0.405414 | 0.212336 | 0.778468 | 0.695429 | 0.256956 |
| loss_low_pct | 0.0987297 | 0.0742462 | 0.137242 | 0.320278 | 0.0518673 |
| loss_high_pct | -0.03417 | 0.0215478 | -0.0797736 | -0.0179913 | -0.00478269 |
| loss_400_pct | -0.03417 | 0.0702045 | -0.0685627 | 0.133663 | -0.0101548 |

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

## upset

monotone_sieve recovery from bp, lp and vo pulled more than 100 mV low, normal mode, code 4 (char/upset.sp).

| figure | typical | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
|---|---|---|---|---|---|
| vo_pull_mv | -235.716 | -215.33 | -253.658 | -204.239 | -239.698 |
| bp_pull_mv | -257.429 | -236.246 | -284.919 | -237.355 | -210.968 |
| lp_pull_mv | -152.896 | -129.169 | -261.513 | -231.292 | -45.1716 |
| recovery_ms | 142.935 | 86.0488 | 14.7095 | 16.6777 | 59.8048 |
| end_error_mv | 0.262228 | 0.0680393 | 0.0176267 | 0.0348863 | 0.0443198 |
