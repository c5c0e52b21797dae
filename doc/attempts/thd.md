# THD at 70 C

The specification's limit is 2% at 200 mVpp at vo. Figures come from
`signoff sim signoff/monotone_sieve.toml thd --corner fast_hot` on the schematic, with
benches/thd.sp as it stands (its drive is set from the settled AC peak).

| # | Change | thd_pct | vo_pp_mv | Kept |
|---|---|---|---|---|
| 0 | first cut | 3.6 | 191 | |
| 1 | bulk network of attempt 9 in the Q record (vb below vmid, hv L 0.7u, tail 14/9) | 0.60 | 197 | yes |

The bulks no longer carry 10 pA through the pseudo-resistors at 70 C, so their DC
offset drops from 60 mV to 13 mV and the slot phase error from 4.6 to 0.4 degrees.
