# Crossings

The shortest bench of each block (ac for the biquad, codes for the bias bank,
testmode for the test path, buffer for the test-bus buffer) at the crossings of the
specification's ranges, on the schematic, from `tclsh char/crossings.tcl` (2026-12-24).
The corners beyond the locked five are in char/crossings.toml. A cell left empty
had no value (a failed run), and "no operating point" marks a run whose operating
point fell back to a transient one.

| row | unit | slow_cold | fast_hot_low | typical_passives_low | typical_passives_high | slow_cold_passives_low | slow_cold_high_passives_high | fast_hot_passives_high | fast_hot_low_passives_low |
|---|---|---|---|---|---|---|---|---|---|
| f0 | Hz | 429.503 | 357.574 | 485.157 | 404.355 | 515.856 | 441.106 | 365.777 | 429.091 |
| q |  | 2.08597 | 1.83545 | 2.10264 | 2.0678 | 2.11906 | 2.0941 | 1.8483 | 1.86869 |
| buffer_pm | deg | 65.3897 | 66.6667 | 60.7717 | 64.593 | 61.6694 | 66.1483 | 65.2699 | 63.3777 |
| code_steps | % | 0.868333 | 3.06425 | 0.782125 | 0.782125 | 0.868333 | 0.775 | 1.40675 | 3.06425 |
| test_f0 | % | 2.13841 | 0.464121 | 1.30652 | 1.22014 | 2.13412 | no operating point | 0.425864 | 0.36982 |
| testmode_halves | % | 0.0526367 | 0.0989974 | 0.093207 | 0.102407 | 0.00538921 | no operating point | 0.0694401 | 0.0358969 |
