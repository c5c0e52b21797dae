# Code steps into the OTA's iset diode

The own row code_steps holds the worst Iset error against 4 nA x (code + 1) to 5%, over
the eight codes and the four outputs. The codes testbench loads each output with a copy of
the OTA's iset diode (MSET_A and MSET_B of mimo_ota), so each pin sits where it sits in
the macro: 0.27 to 0.34 V at typical, 0.40 to 0.48 V at fast_hot, 0.15 to 0.22 V at
slow_cold.

## Cause

The nbias diode sits at only 0.11 V at fast_hot, while the legs' drains sit 0.3 V higher
at the pins. The lower halves of each self-cascode run with 2 UT across them, where a
few mV of movement of the mid node is a few percent of current, and the upper device's
drain pocket moves that node with the drain voltage. Raising the upper device's length
cut the error, but raising its gate area did not: the gate current of the off legs
loads nbias, which pulls the low codes down by up to 7% at fast_hot_low.

## Attempts

The first line is the full codes testbench. The others are the bank alone in a copy of
its deck at the five corners, codes 0, 4 and 7, with logic highs at the corner's vlogic
and the short pull-up of the final design.

| # | Upper device of each unit (lower 0.3/10 twice) | Worst error | Where | Kept |
|---|---|---|---|---|
| 0 | 1.2/10, pull-up 0.15/1 (first cut) | 5.14% | fast_hot, code 7 | no |
| 1 | 1.2/10 | 5.13% | fast_hot, code 7 | no |
| 2 | 1.2/20 | 3.65% | fast_hot, code 7 | no |
| 3 | 0.9/15 | 4.18% | fast_hot, code 7 | no |
| 4 | 1.2/30 | 4.67% | fast_hot_low, code 0 | no |
| 5 | 2.4/30 | 6.76% | fast_hot_low, code 0 | no |
| 6 | 0.6/30 | 5.20% | fast_hot_low, code 0 | no |
| 7 | 1.2/25 | 2.89% | fast_hot_low, code 0 | no |
| 8 | 0.9/25 | 2.84% | fast_hot_low, code 0 | no |
| 9 | 1.8/25 | 3.63% | fast_hot_low, code 0 | no |
| 10 | 1.2/20, nbias diode and its pMOS copy doubled (8 nA) | 5.45% | fast_hot, code 7 | no |
| 11 | 1.2/20, nbias diode and its pMOS copy four times (16 nA) | 6.31% | fast_hot, code 7 | no |
| 12 | 0.6/20 | 2.57% | fast_hot, code 7 | yes |
| 13 | as 12, nbias diode as 16 units (4 in parallel of 4 in series) for the f0 spread | 2.28% | fast_hot, code 7 | yes |

With attempt 13 the codes testbench gives 0.33% at typical, 0.73% at slow_cold, 2.28% at
fast_hot, 1.77% at fast_hot_low and 0.79% at slow_cold_high
(`signoff sim signoff/monotone_sieve.toml codes --corner CORNER`).
