# Bulk network

Each bulk needs a DC conductance that the design sets, so that Newton iteration finds
the intended operating point at every corner and the bulk's leakage-set offset stays
small. The plan's budgets at every corner are a DC solution by Newton iteration, the
design's conductance inside the window (least = net leakage into the bulk / 22 mV,
greatest from the 1 degree phase budget and from a 50 uV share of the output noise),
slot phase at f0 within 1 degree, f0 drift after the settle pulse within 1%, and a
bulk-network noise share of at most 50 uV. The specification's rows come first.

Figures are on the schematic. "OTA alone" runs are `signoff sim char/char.toml
ota_bulk --schematic`, one OTA biased from bias_bank at code 4 with the kit's n-well
to substrate diode on each bulk. "Macro" runs are `signoff sim signoff/monotone_sieve.toml
noise thd`, all five corners. G is the bulk's DC conductance from a 0.1 pA probe.

| # | Network | Newton at 0 C (macro noise) | G, OTA alone (pS) sch / sc / tt / fh / fhl | THD fast_hot_low | Kept |
|---|---|---|---|---|---|
| 1 | hv anti-parallel pairs, gate on own source (the design before this record) | no, at slow_cold and slow_cold_high | - / - / 7.2 / 298 / 269 | 1.49% | no |
| 2 | 1 plus an hv floor (W 16u, L 0.5u) on a gate line one hv replica VSG below vdd | yes | 12 / 34 / 52 / 380 / 479 | 2.16% | no |
| 3 | 1 plus an lv floor (W 0.3u, L 2u) on the same gate line | no, at slow_cold (and at slow_cold_high with 55 fF in place of the well diode) | 22 / 102 / 43 / 289 / 327 | 2.04% (1.97% at slow_cold) | no |
| 4 | floor of 2 at W 20u without the hv pairs | no, at slow_cold and slow_cold_high | 15 / 42 / 62 / 159 / 342 | not run | no |
| 5 | 1 plus an hv floor (W 2u, L 0.5u) on a gate line one lv and one hv replica VSG below vdd, 0.33 nA of replica current | yes, but the THD, startup and job transients' own operating points fell back at slow_cold_high | 11 / 30 / 35 / 308 / 328 | 1.73% | no |
| 6 | 5 with 2.2 nA of replica current and the floor at W 0.3u, L 1u | yes, and the transients start at every corner | 31 / 19 / 27 / 304 / 301 | 1.53% | yes |

Run 1 figures at typical and the hot corners are from a probe copy of the OTA-alone
deck without the floor devices. Runs 2 to 4 used probe copies of the decks, and their
G figures came from probe decks with a 55 fF capacitance in place of the well diode.

What the runs showed:

- The hv pairs alone leave about 1e-14 S on each bulk at 0 C, where no method of
  ngspice finds the DC point (operating point record).
- A gate line taken from vdd through one hv replica cancels the hv threshold, but the
  floor then goes as exp(-(vdd - vbulk) / (n UT)). It is 17 times stronger at
  fast_hot_low than at slow_cold_high, and slow_cold_high needs about 12 pS before
  Newton iteration converges (at 8 and 12 pS it did not).
- The floor's gate does not follow the signal, so its conductance is modulated by the
  common mode of its two terminals. At 200 mVpp that rectifies the swing across it and
  moves the bulks within the THD bench's 30 ms window wherever the floor is large
  against the hv pairs. Run 2 took THD at fast_hot_low from 1.49% to 2.16%.
- Without the hv pairs (run 4) the bulks lose their odd, rectification-free path at
  70 C. The design of run 1 without its hv pairs gave 3.05% THD at fast_hot_low.
- An lv replica in series with the hv replica (runs 5 and 6) adds the lv threshold to
  the gate line, so the floor goes as exp((VSG lv - vdd/2) / (n UT)). It is strongest
  at 0 C, where the hv pairs are off, and a few pS at 70 C, where they carry the bulk.
- At 0.33 nA the floor's bias nodes were too soft for the transient operating point
  at slow_cold_high, although `op` converged there (failures record). At 2.2 nA the
  sink leaves saturation at slow_cold (gate line 8 mV over vss), which limits the
  floor there to 19 pS.

## Budgets on run 6

From `make char` (Characterisation page, ota_bulk, f0_drift and noise_breakdown) at the
five corners. The window's least conductance counts the n-well diode's current from the
kit's card in the OTA-alone deck. The window's greatest from phase is tan(1 deg) times
the bulk's susceptance at 430 Hz. The greatest from noise is G x (50 uV / share)^2.

| Corner | Bulk offset (mV) | G (pS) | Least (pS) | Greatest, phase (pS) | Greatest, noise (pS) | Slot phase at 430 Hz (deg) | f0 drift | Bulk-network noise (uV) |
|---|---|---|---|---|---|---|---|---|
| slow_cold_high | +0.7 | 30.8 | 1.0 | 38.4 | 17.7 | -0.71 | not measured | 65.9 |
| slow_cold | +0.6 | 19.4 | 0.7 | 45.6 | 25.9 | -0.67 | +0.06% | 43.3 |
| typical | +5.4 | 27.3 | 5.2 | 42.1 | 23.1 | -0.61 | +0.28% | 54.4 |
| fast_hot | -15.9 | 304 | 142 | 38.6 | 50.1 | +0.56 | -0.46% | 123.2 |
| fast_hot_low | -12.6 | 301 | 115 | 45.9 | 60.9 | +0.41 | -0.32% | 111.2 |

- Newton iteration finds the intended state at every corner (noise bench, OTA-alone
  deck, OTA-alone slot bench on the extracted layout, model bench's OTA deck).
- Slot phase and drift are within budget at every corner where they were measured. At
  slow_cold_high the drift deck's choke holds stop Newton iteration (failures record),
  and the 0.7 mV offset there gives about 0.03% at the review's 0.045% of f0 per mV.
- The window closes at 70 C. The n-well diode alone takes 0.96 pA out of each bulk
  at fast_hot and the input device's drain junction 3.0 pA, so 1% of drift needs
  142 pS, while 1 degree by the susceptance estimate allows 39 pS. The measured slot
  phase with 304 pS is only +0.56 degrees, because most of that conductance is the
  input devices' own junctions, whose other ends move with the slot. We keep the
  conductance that holds the drift and the measured phase.
- The bulk-network noise share is over 50 uV at every corner but slow_cold: 54 uV at
  typical and 66 uV at slow_cold_high (the floor), 123 uV at fast_hot (the hv pairs and
  the junctions, as before this record). The specification's noise row holds with
  380.3 uV at fast_hot on the schematic. A smaller floor loses the operating point at
  slow_cold_high (runs 2 to 5), so we keep the trade.
