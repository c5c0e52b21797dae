# Q at 70 C

The specification's range is 1.6 to 2.4 (1.85 or more as the plan's target). Q figures
come from `signoff sim signoff/monotone_sieve.toml ac --corner CORNER` on the schematic,
slot figures from char/ota_bulk.sp, recorded through the deck's former runner script. The
deck now runs through `signoff sim char/char.toml ota_bulk --schematic --corner CORNER`.

At 70 C the input devices' junctions sit above the bulk and leak picoamps into it. With
the pseudo-resistors that makes a doublet below f0 in every slot, whose phase lead at f0
lowers Q. The lever is the source-bulk forward bias at 70 C, then the pseudo-resistor
conductance against the junctions'.

| # | Change | Slot phase at f0, typical / fast_hot / fast_hot_low | Q fast_hot | Q fast_hot_low | Kept |
|---|---|---|---|---|---|
| 0 | first cut (vb 5 UT replica below vdd, hv L 1u) | -0.62 / +4.62 / +2.72 deg | 1.45 | 1.57 | |
| 1 | vb 140 mV lower from an ideal source, hv L 1u | fast_hot +1.76 deg | | | no, probe |
| 2 | as 1, divider 22 um square | fast_hot +0.83, fast_hot_low +0.16 deg | | | no, area and lp load |
| 3 | as 1, hv L 0.5u | -0.68 / -0.01 / -0.64 deg | | | no, probe |
| 4 | hv L 0.5u or W 0.6u L 0.4u, vb as first cut | fast_hot +4.9 and +4.1 deg | | | no |
| 5 | replica stack of 8 instead of 4 | fast_hot +3.4 deg | | | no |
| 6 | vb a PTAT step below vmid (follower W/L 20 against a diode stack of 4 at W/L 1/2 each), hv L 0.5u | -0.66 / -1.29 / -0.88 deg | | | no, lag |
| 7 | as 6 with a diode stack of 2, hv L 1u | fast_hot +0.94, fast_hot_low +0.72 deg | | | no |
| 8 | as 6 with a diode stack of 2, hv L 0.5u | -0.65 / -0.90 / -0.59 deg | | | no, margin |
| 9 | as 6 with a diode stack of 2, hv L 0.7u, tail 14/9 | -0.63 / +0.38 / +0.33 deg | 1.876 | 1.835 | yes |
| 10 | 9 with the quarter pMOS mirror at 4x area | | 1.897 | | yes |

Rows 1 to 5 hold vb from an ideal source behind the bank's in a probe copy of the deck.
Row 9 gives f0 433 Hz and Q 2.04 at typical, f0 443 Hz at fast_hot and 362 Hz at
fast_hot_low. Row 10 gives Q 2.08 at typical.
