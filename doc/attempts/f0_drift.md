# f0 drift between the settle-pulse and the settled bulk state

Budget: 1% of f0 at every corner. Figures come from char/f0_drift.sp, which holds every
bulk at its settle-high level through a choke for the pulse state and frees it for the
settled state. They were recorded through the deck's former runner script. The deck now
runs through `signoff sim char/char.toml f0_drift --schematic --corner CORNER`.

| # | Design | typical | fast_hot | fast_hot_low | Kept |
|---|---|---|---|---|---|
| 0 | first cut (from the job and ac benches) | 2.8% | | | |
| 1 | attempt 9 of the Q record | +1.11% (bulk 23.9 mV above bp) | -0.57% (-12.9 mV) | -0.41% (-9.5 mV) | yes |

The cold corners have no operating point (see the cold record). Typical is 0.11% over,
because the pair source still sits 82 mV above the bulk there.
