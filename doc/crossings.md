# Crossings

The shortest bench of each block (ac, code_ac and noise for the biquad, codes for the bias bank,
testmode for the test path, buffer for the test-bus buffer) at the crossings of the
specification's ranges, on the schematic, from `tclsh char/crossings.tcl` (2026-12-25).
The corners beyond the locked five are in char/crossings.toml. A cell left empty
had no value (a failed run), and "no operating point" marks a run whose operating
point fell back to a transient one.

| row | unit | slow_cold | fast_hot_low | typical_passives_low | typical_passives_high | slow_cold_passives_low | slow_cold_high_passives_high | fast_hot_passives_high | fast_hot_low_passives_low | slow_hot_low | slow_hot_high | typical_hot_low | typical_hot_high |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| f0 | Hz | 411.902 | 332.048 | 459.418 | 380.925 | 496.766 | 421.042 | 340.324 | 400.527 | 350.345 | 429.651 | 376.237 | 383.195 |
| q |  | 2.08642 | 2.12315 | 2.11531 | 2.08129 | 2.11884 | 2.10826 | 2.13841 | 2.1909 | 2.07028 | 2.14207 | 2.12862 | 2.14925 |
| noise | uV | 323.8859491 | 369.59174689 | 356.03794121 | 340.1705806 | 338.35112898 | 327.22862748 | 370.00951084 | 387.23297219 | 363.5047541 | 380.49755643 | 371.81824782 | 374.59896465 |
| test_f0 | % | 0.162594 | 0.426551 | 0.235699 | 0.26536 | 0.101998 | 0.144814 | 0.360072 | 0.415366 | 0.145687 | 0.143688 | 0.139983 | 0.124303 |
| buffer_pm | deg | 65.3887 | 66.6527 | 60.7707 | 64.5924 | 61.6683 | 66.1476 | 65.2607 | 63.3627 | 65.2079 | 60.7319 | 63.9525 | 62.5988 |
| code_steps | % | 0.770625 | 2.26025 | 0.443875 | 0.443875 | 0.770625 | 0.8275 | 1.43437 | 2.26025 | 0.69725 | 2.018 | 0.265312 | 1.88344 |
| q_codes |  | 2.05407 | 2.20053 | 2.08775 | 2.05876 | 2.08242 | 2.07348 | 2.23482 | 2.27309 | 2.13536 | 2.27262 | 2.24695 | 2.28472 |
| dc_state | mV | 5.177 | 4.145 | 2.584 | 2.584 | 5.177 | 2.409 | 2.617 | 4.145 | 4.774 | 1.935 | 3.328 | 1.562 |
| testmode_halves | % | 0.0224062 | 0.0424793 | 0.0178784 | 0.026276 | 0.00516998 | 0.0174396 | 0.0634264 | 0.0309384 | 0.0515781 | 0.00831525 | 0.00739326 | 0.0146093 |

signoff's verdict on each row over these corners:

- row f0, met on the schematic: 332.048 Hz (at least 300, at most 600) at fast_hot_low; 12 values from 332.05 to 496.77
- row q, met on the schematic: 2.1909 (at least 1.6, at most 2.4) at fast_hot_low_passives_low; 12 values from 2.0703 to 2.1909
- row noise, met on the schematic: 387.233 uV (at most 400) at fast_hot_low_passives_low; 12 values from 323.89 to 387.23
- row test_f0, met on the schematic: 0.426551 % (at most 3) at fast_hot_low; 12 values from 0.102 to 0.42655
- row buffer_pm, met on the schematic: 60.7319 deg (at least 55) at slow_hot_high; 12 values from 60.732 to 66.653
- row code_steps, met on the schematic: 2.26025 % (at most 5) at fast_hot_low; 12 values from 0.26531 to 2.2603
- row q_codes, met on the schematic: 2.28472 (at least 1.6, at most 2.4) at typical_hot_high; 12 values from 2.0541 to 2.2847
- row dc_state, met on the schematic: 5.177 mV (at most 25) at slow_cold; 12 values from 1.562 to 5.177
- row testmode_halves, met on the schematic: 0.0634264 % (at most 0.5) at fast_hot_passives_high; 12 values from 0.00517 to 0.063426
