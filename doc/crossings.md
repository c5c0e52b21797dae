# Crossings

The shortest bench of each block (ac for the biquad, codes for the bias bank,
testmode for the test path, buffer for the test-bus buffer) at the crossings of the
specification's ranges, on the schematic, from `tclsh char/crossings.tcl` (2026-12-24).
The corners beyond the locked five are in char/crossings.toml. A cell left empty
had no value (a failed run).

| row | unit | slow_cold | fast_hot_low | typical_passives_low | typical_passives_high | slow_cold_passives_low | slow_cold_high_passives_high | fast_hot_passives_high | fast_hot_low_passives_low |
|---|---|---|---|---|---|---|---|---|---|
| buffer_pm | deg | 65.3897 | 66.6667 | 60.7717 | 64.593 | 61.6694 | 66.1483 | 65.2699 | 63.3777 |
| code_steps | % | 0.868333 | 3.06425 | 0.782125 | 0.782125 | 0.868333 | 0.775 | 1.40675 | 3.06425 |
