# THD at 70 C, attempt 3: slot-2 junction turned around

The row thd_hot (THD for 200 mVpp at vo at f0, slow and typical transistors at 70 C)
with slow transistors at 0.55 V, 70 C and wcs passives, code 4. The runs, the network
it starts from and the cause are in the THD at 70 C attempts record.

The junction on slot 2 of each bulk becomes p+ on the bulk in a well on slot 2 (lv
pMOS, source, drain and gate on the bulk, body on slot 2), so the two junctions of a
bulk sum to Is (e^x1 - e^-x2): odd for equal slots, zero for antiphase ones, with the
same zero-bias conductance. thd_pct 1.74, and 1.45 with MFSRC at 1/10 um (1.26
without the floor). Q at every code at fast_hot is 2.02 to 2.15 and at fast_hot_low
1.95 to 2.08 (code_ac), where the network as it stands gives up to 2.31. Typical and
slow_cold keep every DC point, but slow_cold_high loses it at some codes. So did
every one of thirteen variants: the turned junction on slot 1 instead; junctions of
30 and 40 um; no dpantenna pairs; MFSRC 1, 2.5 and 3 um; floor devices 0.4 um wide;
the turned junction's gate on slot 2; the slot-1 junction doubled; the vb stack at 0.3/3, 0.3/12 and 0.3/24 um
(the 12 um stack lost the fewest codes). Not met: a row needs Newton iteration's DC point.

A diagnostic copy of the code_ac deck at slow_cold_high, code 3, run by hand with
ngspice, reaches the intended state (bp 0.324 V) when the eight bulks alone, or the
bank's nodes alone, start from the settle-high solution by nodeset. So the DC point
exists, and it is Newton iteration's path from its own start that misses it. No
bench carries such a nodeset.
