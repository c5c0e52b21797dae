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

## Slow and typical transistors at 0.55 V and 70 C

The specification's THD row holds at every corner, and the locked corners put slow
transistors at 0 C only. Our own row thd_hot runs the thd bench with slow (wcs
passives) and typical transistors at 70 C at both ends of the supply, code 4. Every
figure below is from `signoff sim signoff/monotone_sieve.toml thd --corner slow_cold
--at temp=70` (ss, 0.55 V, 70 C, wcs passives) on the schematic netlists, with the
change applied to a copy of mimo_ota's netlist (commit 46a524e otherwise). Newton
results are from the code_ac bench on the same copies; a run counts as lost where
the post step refused a transient operating point at one or more of the eight codes.

The network as it stands (commit 46a524e, `signoff sim ... thd --corner
slow_cold,typical --at temp=70 --at vdd=0.55,0.65`):

| Transistors, supply | thd_pct | vo_pp_mv |
|---|---|---|
| ss, 0.55 V | 2.56 | 199.9 |
| ss, 0.65 V | 1.39 | 200.0 |
| tt, 0.55 V | 2.13 | 199.9 |
| tt, 0.65 V | 1.25 | 200.0 |

With slow transistors at 0.55 V the same bench gives 0.57% at 0 C and 0.93% at
27 C, and 0.94% at 70 C for 100 mVpp at vo. The distortion is almost all second
harmonic, and THD is 2.7 times higher for twice the level, so the second harmonic
grows faster than the square of the level.

### Where it comes from

A copy of the bench that saves every bulk (ss, 0.55 V, 70 C) compares each bulk's
second harmonic with what a linear divider would pass from its two slots. OTA2's
minus bulk, whose slots carry bp and vin in antiphase, holds 2.1 mV of second
harmonic that its slots do not explain, against 0.6 to 0.8 mV on the other swinging
bulks. Between two antiphase slots any element whose current is not an odd function
of slot minus bulk rectifies. Two such elements sit across every divider capacitor:

- the slot junction, which conducts forward from the slot only, so the two slots of
  OTA2's minus bulk add 2 Is (cosh(v/UT) - 1);
- the floor device, whose conductance goes as exp(Vslot/(n UT)) of its own slot.

The dpantenna pairs and the hv pseudo-resistor pairs are odd and cancel there. The
floor is also strongest here: with slow transistors at 0.55 V its gate line sits
131 mV above vss at 70 C and is pinned at vss at 0 C, so two floor devices give
77 pS at 70 C against 19 pS at 0 C (OTA-alone probe, code 4).

One change at a time, thd_pct at ss, 0.55 V, 70 C:

| Change to the copy | thd_pct |
|---|---|
| none | 2.56 |
| floor devices removed | 1.97 |
| floor devices removed in OTA2 only | 2.15 |
| floor devices removed on OTA2's minus bulk only | 2.40 |
| floor devices removed in OTA1 only | 2.46 |
| floor devices removed in OTA4 only | 2.59 |
| slot junctions removed | 2.52 |
| slot junctions and floor devices removed | 2.71 |
| vb stack 0.3/12 um (source 11 mV nearer its bulk) | 2.58 |
| vb stack 0.3/3 um (source 15 mV farther from its bulk) | 2.56 |

With the floor removed, Newton iteration finds no DC point at any code at
typical, slow_cold or slow_cold_high.

### Attempts

Three attempts are recorded one to a file, in the folder thd_hot beside this record
(THD at 70 C, attempts 2, 3 and 4): the floor bias halved, the slot-2 junction
turned around, and anti-parallel junction halves on every slot.

### Standing

The row is unmet: 2.56% with slow transistors at 0.55 V and 70 C and 2.13% with
typical ones, on the network as it stands. The analysis above shows a network that
meets it (attempts 3 and 4), but the DC point of the macro at slow_cold_high is
found only for the landed sizes; every other copy tried (twenty with a changed
bulk network, floor bias or vb stack, the floor-less one included) lost it at some
code. THD at these corners waits on a bulk network whose DC point Newton iteration
finds with some margin.
