# Noise with the extracted mimo_ota

The row of the mimo_ota configuration is the integrated noise at vo from 10 Hz to 2 kHz,
at most 400 uV, with the extracted mimo_ota in all four OTA places. Every figure here
comes from `signoff sim signoff/mimo_ota.toml noise --corner CORNER` on the noise bench,
after `magic ... layout/mimo_ota.tcl` and `signoff extract signoff/mimo_ota.toml mimo_ota`.
On the schematic, with the same bench and sizes, the figure is 335.5 uV at typical and
388.4 uV at fast_hot (`--schematic`).

## Layout variants

| # | Layout | Bulk wiring (bulkp, bulkn) | typical | fast_hot | fast_hot_low |
|---|---|---|---|---|---|
| 1 | input fingers split over four wells, common-centroid; divider in one row with dummies at the ends | | no operating point | | |
| 2 | input devices whole, shared drains; divider as in 1 | 51 fF, 42 fF | 346.6 uV | 398.7 uV | |
| 3 | divider in two common-centroid rows with a dummy between neighbours | 57 fF, 50 fF | no operating point | 401.4 uV | |
| 4 | as 3, bulk trunks left of the rows, so the bulk tracks are short | 42 fF, 38 fF | no operating point | 397.5 uV | 379.0 uV |
| 5 | as 4, input stage in two halves for each bulk (A B B A, drains in middle columns), mirrors in common-centroid arrays | 45 fF, 40 fF | no operating point | 394.4 uV | 373.0 uV |

Variant 5 is the committed layout. "No operating point" means that dynamic gmin, true
gmin and source stepping all failed and the post step refused the transient fallback.

## Operating point

Variant 1 and variant 2 differ only in the drain junction of MINP and MINN (3.4 against
1.9 um2), and variants 2 to 4 are equal at DC: they differ in wiring capacitance and in
the number of dummy capacitors, so the operating point of variant 2 is theirs too. With nodesets
at the schematic's levels (bulks 353 mV, bp, lp and vo 300 mV) variant 1 converged once,
with its wiring capacitors, its shorted dummies and pre_layout = 0 taken out, to the schematic's bulk levels within 1 mV.

These changes to the typical deck of variant 1 or 4 did not find the point: nodesets on
the bulks and loop nodes, nodesets on every OTA's source, drain and mirror nodes as well,
itl2 = 2000, gminsteps = 100, gminfactor = 2, srcsteps = 100, pivtol = 1e-20, and abstol
1e-15 or 1e-14 with vntol 1e-7. None of them is in a bench. The failure follows the
forward-biased bulk of the input pair, which the kit notes name as the hardest
operating point for PSP 103.6, and it comes and goes with changes that have no DC
effect, so it is taken as numerical. The bulk network's repair is where it must be
mended.
