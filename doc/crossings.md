# Crossings

The shortest bench of each block (ac for the biquad, codes for the bias bank,
testmode for the test path, buffer for the test-bus buffer) at the crossings of the
specification's ranges, on the schematic, from `tclsh char/crossings.tcl` (2026-12-24).
The corners beyond the locked five are in char/crossings.toml. A cell left empty
had no value (a failed run), and "no operating point" marks a run whose operating
point fell back to a transient one.

| row | unit | slow_cold | fast_hot_low | typical_passives_low | typical_passives_high | slow_cold_passives_low | slow_cold_high_passives_high | fast_hot_passives_high | fast_hot_low_passives_low |
|---|---|---|---|---|---|---|---|---|---|
| buffer_pm | deg | 65.3897 | 66.6667 | 60.7717 | 64.593 | 61.6694 | 66.1483 | 65.2699 | 63.3777 |
| code_steps | % | 0.868333 | 3.06425 | 0.782125 | 0.782125 | 0.868333 | 0.775 | 1.40675 | 3.06425 |
| f0 | Hz | no operating point | 355.941 | 483.581 | 402.756 | no operating point | no operating point | 363.899 | 427.028 |
| q |  | no operating point | 1.83638 | 2.09432 | 2.06645 | no operating point | no operating point | 1.84807 | 1.86865 |
| test_f0 | % | no operating point | 0.925356 | 1.63678 | 1.62132 | no operating point | no operating point | 0.943865 | 0.855064 |
| testmode_halves | % | no operating point | 0.1001 | 0.0929745 | 0.101873 | no operating point | no operating point | 0.0691151 | 0.0364457 |
