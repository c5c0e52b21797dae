# Operating point at 0 C

The ac, noise and startup benches must find their operating point at slow_cold and
slow_cold_high without the transient fallback, which the post step refuses.

| # | Change | slow_cold result | Kept |
|---|---|---|---|
| 0 | first cut | gmin and source stepping fail, singular matrix at a bank switch node, transient fallback | |
| 1 | .nodeset of every bulk at vdd/2 in benches/fixture.spice | ac: no singular-matrix message, gmin and source stepping still fail, transient fallback | yes (it also keeps the typical point) |
| 2 | one OTA with ideal Iset and vb, bulks free (char deck probe) | fails | no, probe |
| 3 | as 2 with a .nodeset on every node from the settle-high solution | fails | no, probe |
| 4 | as 2 with pivtol 1e-20 or 1e-24 | fails | no, probe |
| 5 | as 2 with a 1 GOhm resistor from each bulk to vref | converges | no, probe only |
| 6 | as 2 with 1 TOhm | fails | no, probe |
| 7 | whole macro, .nodeset of bp, lp and vo at vdd/2 and of the bulks at +24, +55 or +75 mV | fails, at 0, 10 and 25 C | no, probe |
| 8 | whole macro, `dc temp` from 40 C down in 2 C and 0.25 C steps, each point starting from the last | good point down to 32 C, lost at 30 C | no, probe |
| 9 | whole macro, .nodeset of all 299 nodes from the solution with 100 GOhm from each bulk to its slot 1 input | fails | no, probe |
| 10 | whole macro, that resistor raised 100 GOhm, 300 GOhm, 1 TOhm, 3 TOhm, each step starting from the last solution on every node | holds to 1 TOhm (bulks 1.5, 4 and 12 mV above their slots), lost at 3 TOhm | no, probe |
| 11 | gmin 1e-12, 1e-13 or 1e-14 in place of 1e-15 at 25 C | fails, no change | no, probe |
| 12 | whole macro, transient from the settle-high point, settle falling at 1 ms, 600 s with steps up to 1 s | bulks rise about 47 mV above their slots with a time constant near 3 s and hold there, bp, lp and vo stay within 5 mV of vdd/2 for the whole 600 s | the basis of 15 |
| 13 | .nodeset of all 310 nodes from the end of a 20 s run of 12, then op | fails, the first Newton iterations give NaN on every node without gmin stepping, and gmin and source stepping fail | no, probe |
| 14 | as 13 with Sparse pivtol 1e-22 or 1e-25, KLU, noopiter, or rshunt 1e13, 1e15 or 1e16 | fails | no, probe |
| 15 | the ac, mismatch and testmode benches take the settled state from time: 15 s of 12 in benches/settle.sp, every node written with wrnodev and given to the record deck as .ic, whose transient then starts from that state without a DC solution of its own | f0 429.4 Hz and Q 2.09 at slow_cold, 529.8 Hz and 2.13 at slow_cold_high (20 s runs, build/work/s_ac and s_ac3) | yes |
| 16 | noise deck with a noiseless 100 GOhm resistor (noisy=0) from each bulk to its slot 1 input, which gives Newton iteration a DC solution with the bulks about 1.5 mV above their slots and puts each slot's high-pass corner near 2 Hz | 305.0 uV at slow_cold, 317.4 uV at slow_cold_high | no, an estimate only, because the bulks sit some 45 mV below their settled level |

At 0 C a pseudo-resistor pair is about 58 TOhm (34 TOhm at L 0.45u) and the junction
currents are femtoamps, so the bulk's DC conductance is near 1e-17 S beside the
microsiemens of the rest of the OTA. Newton iteration then cannot settle the bulk to the
default vntol, from any starting point. The startup transient at slow_cold stopped at
0.2 ms with the timestep too small on vref while bp and lp slewed up from ground. With a
5 us step limit it runs through, and the THD and testmode transients start from a zero
supply, so the transient rows no longer need a cold operating point.

Runs 7 to 11 were made on copies of the ac testbench's deck from `signoff sim` at
slow_cold (and at slow_cold with the temperature changed), outside the project. They
show where Newton iteration gives up. At ss and 0.55 V the operating point is found
directly down to 30 C and lost at 25 C, whatever the starting point. With a resistor
from each bulk to its slot 1 input the good point holds down to 1e-12 S on each bulk and
is lost below it, where every method falls into a second solution with bp and lp near
ground. The bulks' own conductance at 0 C is near 1e-14 S at the settled offset, so no
starting point reaches it. The leakage that sets the bulks at 0 C is 16 fA on bulkp of
OTA1, 7.9 fA from MINP and 8.4 fA from MKJP (source-bulk forward bias 125 mV), read
through zero-volt probes in the 100 GOhm run. The resistor runs put the settled offset
above 12 mV, so the drift after the pulse at 0 C is likely larger than at typical.

A resistor of 1e-12 S or more on each bulk is no part of the design (it would be a
1 TOhm element with no device of the kit to make it), and gmin does not reach the
kit's OSDI junctions.

Run 12 shows that the settled state exists at 0 C and is stable, so the failure is
one of Newton iteration, not of the circuit. Runs 13 and 14 show that no starting
point, pivot threshold, solver or shunt brings Newton iteration to it. Run 15 is how
the benches reach it now. A transient's .ic (without uic) holds each node at its
value while the transient's own operating point is found, which always converges,
and then lets go. The record that follows is a plain transient of the settled
circuit. At typical the multitone fit from that state gives 441.05 Hz and Q 2.082,
and the ac analysis at the settled DC point gave 439.48 Hz and 2.079 (0.36% apart,
both `signoff sim` runs at typical, the second of the ac deck before this change).
Runs 12 to 14 were made on copies of the slow_cold ac deck from `signoff sim`, outside
the project, as runs 7 to 11 were.

A .noise analysis has no such route, because it needs a DC solution. Run 16 gives an
estimate on a DC point that is not the settled one (305 and 317 uV against the 400 uV
limit), and the noise row stays open at slow_cold and slow_cold_high, and so does the model bench, whose OTA
deck (model/ota.sp) and noise run both need a settled DC point.
