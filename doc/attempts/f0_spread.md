# f0 spread under mismatch

The specification's limit is a sigma over mean of 0.0333 for f0 at code 4, typical, over
30 fixed-seed samples. Every figure here comes from
`signoff sim signoff/monotone_sieve.toml mismatch --corner typical` on the schematic.

## Estimate

f0 follows the root of the product of OTA1's lp gain and OTA2's lp weight, and every
Iset follows the bank's reference. An error of the reference copy or of the nbias
diode moves all four Iset together, so it enters f0 in full, while an error of one OTA
enters at half weight. With about 5 mV um of threshold matching, the shared devices of
the first cut (the pMOS reference pair at 9 um2 and the unit nbias diode at 6 um2 of
lower device) carry 4 to 7% of current sigma each, more than the whole limit.

## Attempts

| # | Change | f0 sigma/mean | Other effect | Kept |
|---|---|---|---|---|
| 0 | first cut | 0.0502 | | |
| 1 | every bank device at four times its area, same W/L | not run | Iset error at code 0 rose to 3.9% at typical and 9.4% at fast_hot (own row: 5%) | no |
| 2 | pMOS reference pair at four times its area (3 x 12 um lower, 6 x 3 um upper) | 0.0421 | Iset error 0.58% at typical, 4.67% at fast_hot | yes |
| 3 | as 2, and the nbias diode as four units fed 16 nA | no value | Iset error 6.5% at fast_hot, and 2 of 30 operating points fell back to a transient one | no |

The row stays open at 0.042 after attempt 2. The next lever is the nbias diode and the
unit legs together, sized so that the code-0 leg and the fast_hot leakage of the off
legs stay within the own row.
