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

Attempts 1 to 3 were made on the first cut, before the breakdown below.

## Breakdown by device group

char/mismatch_groups.tcl reruns the 30 decks of the mismatch testbench with mismatch on in
one group only (mm_ok=0 on every other instance of the kit's MOS and MIM subcircuits,
each OTA with its own copy of mimo_ota). It was run on the design of attempt 2, at
typical, with

```
signoff sim signoff/monotone_sieve.toml mismatch --corner typical --samples 30 --out build/work/b2
tclsh char/mismatch_groups.tcl build/work/b2 GROUP ...
tclsh char/mismatch_groups.tcl build/work/b2 -report
```

The kit draws no random number for an instance with mm_ok=0, so a group's devices get
other draws than in the full run of the same seed. Each share is an estimate from its
own 30 samples (about 26% of its value at one sigma). A few samples of each group found
no operating point and are left out, as counted below. The shares add to 66%, and the
rest is the curvature of f0 against the shared bias: the full run's mean sits 6 Hz above
the nominal 426 Hz, and the nbias group alone moves it 4 Hz.

| Group | Devices | Samples | sigma/mean | Share of the variance |
|---|---|---|---|---|
| every instance | | 30 | 0.0421 | 100% |
| bank nbias diode | MN1 to MN3 | 28 | 0.0278 | 43.2% |
| bank pMOS reference and copy | MR1 to MR4 | 28 | 0.0118 | 7.6% |
| bank Iset legs and switches | MISET* | 28 | 0.0108 | 6.3% |
| OTA full and quarter copies | MFULL*, MQUART* | 30 | 0.0098 | 5.3% |
| OTA nMOS diodes | MDIODE* | 29 | 0.0054 | 1.6% |
| OTA input pairs | MINP, MKJP, MINN, MKJN | 30 | 0.0044 | 1.1% |
| OTA Iset mirror and tails | MSET*, MTAIL* | 29 | 0.0037 | 0.8% |
| OTA pMOS mirrors | MPMIR*, MPOUT* | 29 | 0.0024 | 0.3% |
| OTA pseudo-resistors and settle switches | MR*, MSETTLE* | 30 | 0.0007 | 0.0% |
| bank vb, buffer and test legs, mid-supply | | 29 | 0.0003 | 0.0% |
| OTA divider capacitors | C1 to C4 | 30 | 0.0000 | 0.0% |
| C1 and C2 units | | 30 | 0.0001 | 0.0% |
| T-switch, test switch, buffer | | 27 | 0.0001 | 0.0% |

The leader is the nbias diode, a single unit that sets every Iset. The MIM capacitors
match to far better than the transistors (1% over the square root of the area in um2).

## Attempts on the measured breakdown

| # | Change | f0 sigma/mean | Other effect | Kept |
|---|---|---|---|---|
| 4 | nbias diode as 4 strings in parallel of 4 units in series (16 times the unit's area at its W/L and density), bank self-cascode upper 0.6/20 (code_steps) | 0.0208 | code_steps worst 2.28% at fast_hot | yes |

The row is met at 0.0208 with attempt 4
(`signoff sim signoff/monotone_sieve.toml mismatch --corner typical --samples 30`).

## Operating point of the mismatch samples

Once the bank and the bulk network were merged, 12 of the 30 samples of the whole CI run
lost their operating point, so the row has no value. The samples that fail are not the
extreme ones. Newton iteration sits at the edge of what it can settle at 27 C, where
each bulk's DC conductance is about 1e-12 S, and the outcome of one sample turns on
the starting point.

| # | Starting point on the copies of the CI decks (outside the project) | Samples without an operating point |
|---|---|---|
| 5 | bulks at their slot level + 24 mV (the fixture) | 12 of 30 |
| 6 | as 5, with bp, lp and vo at vdd/2 as well | 10 of 30 |
| 7 | sample 5 alone, bulks at + 12 mV or + 36 mV | converges, while + 24 mV does not |

None of these makes every sample converge, so the fixture keeps its starting point and
the row stayed open with 0.0208 from attempt 4 as its best figure.

The mismatch bench now takes the settled state from time, as the ac bench does (15 s
of settling in benches/settle.sp, then the multitone record from that state), so no
sample needs a DC solution with settle low. All 30 samples give a value, and the row
is met at 0.0203 (f0 from 423.7 to 461.9 Hz, sigma 8.94 Hz; schematic,
`signoff sim signoff/monotone_sieve.toml mismatch --corner typical --samples 30
--out build/work/s_mm`).
