# Crossings

The shortest bench of each block (ac, code_ac and noise for the biquad, codes for the bias bank,
testmode for the test path, buffer for the test-bus buffer) at the crossings of the
specification's ranges, on the schematic, from `tclsh char/crossings.tcl` (2026-12-25).
The corners beyond the locked five are in char/crossings.toml. A cell left empty
had no value (a failed run), and "no operating point" marks a run whose operating
point fell back to a transient one.

| row | unit | slow_cold | fast_hot_low | typical_passives_low | typical_passives_high | slow_cold_passives_low | slow_cold_high_passives_high | fast_hot_passives_high | fast_hot_low_passives_low | slow_hot_low | slow_hot_high | typical_hot_low | typical_hot_high |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| f0 | Hz | 438.087 | 357.255 | 489.015 | 407.523 | 525.539 | 451.718 | 365.606 | 428.733 | 377.016 | 460.911 | 405.491 | 414.093 |
| q |  | 2.0966 | 1.844 | 2.10284 | 2.06619 | 2.13074 | 2.11007 | 1.85209 | 1.8773 | 1.67512 | 1.74584 | 1.77322 | 1.77889 |
| noise | uV | 308.19481564 | 360.42732032 | 337.32335261 | 320.25624441 | 324.05187681 | 307.83416925 | 359.43468658 | 381.12686785 | 375.54207634 | 402.5714391 | 374.97717162 | 377.54475328 |
| test_f0 | % | 0.152087 | 0.495205 | 0.391281 | 0.46894 | 0.132165 | 0.132011 | 0.435109 | 0.373767 | 0.723126 | 0.360829 | 0.473287 | 0.359032 |
| buffer_pm | deg | 65.3897 | 66.6667 | 60.7717 | 64.593 | 61.6694 | 66.1483 | 65.2699 | 63.3777 | 65.2086 | 60.7322 | 63.9533 | 62.6015 |
| code_steps | % | 0.868333 | 3.06425 | 0.782125 | 0.782125 | 0.868333 | 0.775 | 1.40675 | 3.06425 | 0.5545 | 1.85125 | 0.47875 | 1.8425 |
| dc_state | mV | 5.105 | 4.776 | 3.115 | 3.115 | 5.105 | 2.21 | 2.947 | 4.776 | 10.95 | 5.285 | 6.463 | 3.061 |
| testmode_halves | % | 0.0014881 | 0.0537332 | 0.060619 | 0.0717045 | 0.00967863 | 0.00167271 | 0.0615102 | 0.0102183 | 0.400107 | 0.366497 | 0.203367 | 0.0858685 |
| q_codes |  | 2.06555 | 1.14999 | 2.07469 | 1.94066 | 2.09477 | no operating point | 1.1473 | 1.1804 | 1.00517 | 1.01589 | 1.02266 | 1.01196 |

signoff's verdict on each row over these corners:

- row f0, met on the schematic: 357.255 Hz (at least 300, at most 600) at fast_hot_low; 12 values from 357.25 to 525.54
- row q, met on the schematic: 1.67512 (at least 1.6, at most 2.4) at slow_hot_low; 12 values from 1.6751 to 2.1307
- row noise, missed on the schematic: 402.5714 uV (at most 400) at slow_hot_high; 12 values from 307.83 to 402.57, 1 outside
- row test_f0, met on the schematic: 0.723126 % (at most 3) at slow_hot_low; 12 values from 0.13201 to 0.72313
- row buffer_pm, met on the schematic: 60.7322 deg (at least 55) at slow_hot_high; 12 values from 60.732 to 66.667
- row code_steps, met on the schematic: 3.06425 % (at most 5) at fast_hot_low; 12 values from 0.47875 to 3.0642
- row q_codes, not measured: 1 of 12 runs gave no value: at slow_cold_high_passives_high, the post of bench code_ac exited with 1: post: the operating point fell back to a transient one (see run.log); see build/crossings/spec/code_ac/slow_cold_high_passives_high/post.log
- row dc_state, met on the schematic: 10.95 mV (at most 25) at slow_hot_low; 12 values from 2.21 to 10.95
- row testmode_halves, met on the schematic: 0.400107 % (at most 0.5) at slow_hot_low; 12 values from 0.0014881 to 0.40011
