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

At 0 C a pseudo-resistor pair is about 58 TOhm (34 TOhm at L 0.45u) and the junction
currents are femtoamps, so the bulk's DC conductance is near 1e-17 S beside the
microsiemens of the rest of the OTA. Newton iteration then cannot settle the bulk to the
default vntol, from any starting point. The startup transient at slow_cold stops at
0.135 ms with the timestep too small on vref.
