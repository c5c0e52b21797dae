# Q at every code

The specification's Q row (1.6 to 2.4 at every corner) names no code, and a chip
may be set to any of the eight at test. Our own row q_codes holds the Q of every
code. The code_ac bench solves the DC point at each code by Newton iteration and
takes f0 at the peak of |vo/vin| and Q as f0 over the -3 dB bandwidth from an .ac
on that point.

## The network before the change

`signoff sim char/crossings.toml code_ac` at the five locked corners and at slow
and typical transistors at 70 C at both supply ends (the hot crossings of the
Crossings page), on the schematic netlists of commit f709487. Each cell is f0 / Q.

| Corner | Code 0 | Code 1 | Code 2 | Code 3 | Code 4 | Code 7 |
|---|---|---|---|---|---|---|
| typical | 93.0 Hz / 1.95 | 183.5 / 1.98 | 272.2 / 2.00 | 359.4 / 2.02 | 445.1 / 2.03 | 693.1 / 2.06 |
| slow_cold | 92.9 / 2.02 | 182.5 / 2.03 | 269.8 / 2.04 | 355.1 / 2.04 | 438.5 / 2.05 | 676.4 / 2.07 |
| fast_hot | 86.0 / 1.18 | 178.2 / 1.51 | 266.6 / 1.68 | 353.1 / 1.77 | 439.0 / 1.84 | 689.3 / 1.95 |
| fast_hot_low | 70.1 / 1.15 | 145.3 / 1.48 | 217.3 / 1.65 | 287.7 / 1.74 | 357.5 / 1.80 | 560.7 / 1.91 |
| slow_hot_low (ss, 0.55 V, 70 C) | 83.1 / 1.01 | 159.4 / 1.32 | 233.6 / 1.47 | 306.2 / 1.57 | 377.4 / 1.64 | 581.6 / 1.78 |
| slow_hot_high (ss, 0.65 V, 70 C) | 102.0 / 1.02 | 194.8 / 1.35 | 285.3 / 1.52 | 374.0 / 1.62 | 461.2 / 1.70 | 713.5 / 1.85 |
| typical_hot_low (tt, 0.55 V, 70 C) | 87.8 / 1.02 | 170.2 / 1.38 | 250.2 / 1.55 | 328.6 / 1.66 | 405.8 / 1.73 | 629.7 / 1.87 |
| typical_hot_high (tt, 0.65 V, 70 C) | 90.0 / 1.01 | 174.0 / 1.37 | 255.5 / 1.55 | 335.5 / 1.66 | 414.3 / 1.74 | 643.2 / 1.88 |

At slow_cold_high the run has no value. Newton iteration finds no DC solution at
codes 0, 3, 5 and 7 there, and the post step refuses the transient fallback. The
floor bias is a copy of Iset, so at code 0 the floor has about a fifth of its code-4
conductance (7 pS a bulk against 32 pS in the OTA-alone deck), below what the
bulk-network attempts found Newton iteration to need at slow_cold_high.

## Cause

At 70 C each bulk's DC path has two parts. The hv pseudo-resistor pairs and the
floor go to the slots. The junctions of the input device and its KJ partner go to
the drain and the tail nodes, which are AC grounds for the slot. The DC ratio of the
slot is therefore set by conductances and the high-frequency ratio by capacitances,
and the two differ, which is a doublet below a few hundred hertz. f0 moves with the
code and the doublet does not, so the low codes sit on it and their slot phase leads.

Single-device runs at 70 C (ngspice, one hv pair at zero bias, one input device
with its drain 0.2 V below its bulk and its source on the bulk):

| | ff | tt | ss |
|---|---|---|---|
| one hv pair, 0.3/0.7 um | 94.5 pS | 26.6 pS | 7.7 pS |
| input device junctions, 10/2 um | 16.4 pS | 15.1 pS | 13.9 pS |
| input device junction current | 3.6 pA | 3.3 pA | 3.1 pA |

The junction conductance is nearly ohmic and about the same at every process
corner, while the hv pairs spread by 12 times. At 27 C a pair falls to 5.6, 1.3 and
0.31 pS and the device's junctions to 0.2 pS. Where the hv pairs are weak (ss, tt)
the bulk settles where the forward-biased source junctions balance the drain
junction, and their exponential conductance adds to the junctions' own. With the
bulks held at vmid, the vb replica puts the pair source 14 mV (ff) to 87 mV (ss)
above vmid at code 4 and 70 C, and about 16 mV higher at code 0.

## Attempts

The slot figures come from probe copies of the OTA-alone deck (char/ota_bulk.sp with
its code pins set), one OTA from bias_bank with 55 fF on each bulk, on edited copies
of the schematic netlists. Phase is the slot transconductance's phase at the
frequency named, and it holds the OTA's own lag (about -0.3 degrees at 60 Hz at
code 0). Newton figures come from a probe copy of the macro deck that solves the DC
point at codes 0 and 4. None of these probe decks is in the repository.

| # | Change | Slot phase, code 0, 60 Hz: ff / ss 0.55 V / tt 0.55 V, 70 C | Macro | Kept |
|---|---|---|---|---|
| 0 | the network before the change | +6.6 / +17.1 / not run | Q table above | |
| 1 | vb 40, 80 and 120 mV lower (ideal source in series with the gate line) | 120 mV: -0.1 / +10.6 / +6.3 | not run | no |
| 2 | 1 at 120 mV and an lv pMOS on each bulk with source and drain on the bulk and gate and body at vdd, 5 and 10 um | 5 um: +4.4 / +9.7 / +9.1 | not run | no |
| 3 | junction pseudo-resistor pairs across each divider capacitor, hv pairs at L 1.5 um, a fixed 5-unit vb current and the vb stack at 0.3/6 um | -1.4 / +0.5 / -0.5 | Q 1.82 to 2.04 at every code at the six hot corners; no DC solution at typical, slow_cold and slow_cold_high | no |
| 4 | 3 with one junction a slot (p+ on the slot in the bulk's well, lv pMOS 35/0.13 um), a dpantenna pair across each divider capacitor and the floor source at 2/10 um | not run | Q 2.01 to 2.31 at every code at the five corners and the twelve crossings, every DC point by Newton iteration | yes |

- Run 1 removes the lead at ff, where the hv pairs outweigh the junctions once the
  sources are off, but not at ss and tt, where the two pairs of a bulk give 15 and
  53 pS against 14 to 15 pS from the junctions of the input device alone.
- Run 2 fails because a reverse-biased junction of this kit leaks nearly ohmically
  (12 pA at 0.35 V for 5 um, 34 pS), so a compensating junction to vdd is one more
  conductance to an AC ground.
- Run 3 puts a conductance of the same junction physics across each divider
  capacitor, so the slot's DC ratio follows the input devices' junctions over
  process and temperature. Each pair is an lv pMOS with source, drain and gate on
  the slot and its body on the bulk, and its mirror image, 15/0.13 um each. The
  fixed vb current moves the low codes' sources below the bulk instead of above
  it. In the macro (`signoff sim char/crossings.toml code_ac` on the edited
  netlists) Q is 1.82 to 2.04 at every code at fast_hot, fast_hot_low and the four
  hot crossings, and f0 at code 4 falls by about 4% (421.2 Hz at fast_hot, 341.4 Hz
  at fast_hot_low). The OTA-alone slot phase at each code's f0 is -1.6 to +0.5
  degrees at 70 C and about -0.5 degrees at 0 C.
- Run 3 loses Newton iteration at 27 C and 0 C. The splits, each on the present
  design with one change: the junction pairs alone lose slow_cold at codes 0 and 4,
  the hv pairs at L 1.5 um alone lose typical at code 0 and slow_cold_high at codes
  0 and 4, the 0.3/6 um stack alone loses typical at code 0, and the fixed vb
  current alone keeps typical and slow_cold (slow_cold_high at code 0 fails as it
  does now). The same set with a 0.5/4 um stack, and with the floor bias at 2.5
  times, also lost typical at code 0 and the cold corners. The junction pairs alone
  at L 1 um lost typical at code 0 and slow_cold, and with their gates at vdd
  instead of on their own terminals typical converged with the bulks 63 to 101 mV
  above their slots.

Run 3 was the direction kept, and run 4 below is the landed network.

## Newton iteration with the run 3 network

Further probes of the macro's DC point at codes 0 and 4, each one change from run 3
(direct ngspice runs of the deck that signoff writes, and `signoff sim` for the
variants marked). "lost" means that the operating point fell back to a transient
one, which lands in a latched state (bp about 2 mV, vo about 42 mV), not near the
working point.

| Change from run 3 | typical | slow_cold | slow_cold_high |
|---|---|---|---|
| floor source 2/10 um (signoff) | both kept | code 4 lost | both lost |
| floor source 3/10 um (signoff) | code 0 lost | code 4 lost | both lost |
| vb stack back at 1/2 um (signoff) | code 0 lost | both lost | code 0 lost |
| vmid divider at 1.5/10 um | code 0 lost | both lost | both lost |
| vb stack 0.3/3 um or 0.5/6 um | code 0 lost | both lost | both lost |
| vb current at code 2 | code 0 lost | both lost | both lost |
| junction pairs 10 um or 5 um | code 0 lost | both lost | code 0 lost or both |
| junction pairs 10 um, hv pairs at 0.7 um | both kept | both lost | code 0 lost |
| run 3 without the junction pairs | not run | both kept | not run |
| junction pairs as dpantenna diodes of the same area | code 0 lost | both kept | code 0 lost |
| dpantenna pairs and floor source 2/10 um (signoff) | both kept | both kept | both kept |

The MOS form of the junction pairs is what loses slow_cold. The last row keeps
every DC point probed, but the diode's conductance at 70 C is larger than the MOS
form's, so the slot phase at code 0 leads again (OTA-alone, 100 Hz: +0.76 degrees
at fast_hot, +3.37 with tt at 0.55 V and +5.15 with ss at 0.65 V, against -1.6 to
-0.7 for run 3). That row was not run at the other codes, at the other corners or
through code_ac. A smaller diode area, with the DC points checked again at every
code, is the next step.

## Newton iteration with one junction a slot

The mirror-image junction of run 3 (p+ on the bulk in a well on the slot, gate on the
bulk) is what stalls Newton iteration. With the run 3 netlist at slow_cold and code
4 and a nodeset on every node from the converged network without junctions, Newton
iteration failed with both halves and converged with the slot-side half alone. The
runs below are `signoff sim signoff/monotone_sieve.toml code_ac` on edited copies
of the schematic netlists, with 55 fF on each bulk unless stated. Each cell lists
the codes whose operating point fell back to a transient one.

| Network | typical | slow_cold | slow_cold_high | Worst Q, fast_hot_low |
|---|---|---|---|---|
| present design and one slot junction, 30 um | none | none | all but 3 | 1.70 |
| the same, 20 um | none | none | all but 3 | 1.56 |
| 30 um junction and the fixed vb current | none | none | all | 1.96 |
| the same, floor source 2, 3, 4 and 6 um | none | not run | 4 to 7; 4 to 7; 5 to 7; 1, 2, 4 to 7 | not run |
| run 3 with the slot junction alone, 30 um, floor source 2 um | 0, 1 | none | 5 to 7 | 1.99 |
| the same with a dpantenna pair (3.19 um) a slot | none | none | none | 1.96 |
| the same, junction 20 um | 0, 1 | none | none | 1.83 |
| the same, junction 40 um | none | none | none | not run |
| the same, dpantenna 4.5 um | 0, 1 | none | none | not run |
| 30 um and 3.19 um as drawn in xschem (device order, the vb bank's idle legs removed) | none | none | 2 | 1.96 |
| the same, dpantenna 3.5 um / 2.8 um | 0, 1 / 0 | none | none / not run | not run |
| the same, junction 35 um / 40 um / 45 um | none | none | 5, 6 (7 not reached) / 7 / none | not run / 2.08 / not run |
| with the drawn wells (88 fF) and 6-finger junctions, 30 um | 0, 1 | none | 7 | 2.14 |
| the same, 20 um / 25 um | 0 / 0, 1 | none | none / 0, 1, 4, 5 | not run |
| the same, 35 um | none | none | none | 2.20 |

Whether Newton iteration keeps the operating point at typical, code 0, and at
slow_cold_high flips with changes of a few percent in any element of the bulk
network, and with the order of the netlist. The network has no margin there. In
these runs the dpantenna pair is what kept slow_cold_high (codes 5 to 7 lost without
it, none with it), and why it helps was not found.
The landed sizes (35 um junctions, 3.19 um diodes) are the only ones of the last
group that kept every DC point, and they overcompensate at 70 C, so Q rises to 2.2
to 2.3 at the low codes there instead of falling.

## The landed network

Run 4 on the schematic netlists as drawn, with 90 fF of well on each bulk:
`signoff sim signoff/monotone_sieve.toml` of every bench at the five corners and
`tclsh char/crossings.tcl` at the twelve crossings. Newton iteration finds every DC
point at every code. q_codes is met: Q is 2.01 to 2.31 at the five corners (2.31 at
fast_hot, code 0) and 2.03 to 2.28 at the crossings. Code 4 with slow transistors at
0.55 V and 70 C gives Q 2.03 (1.64 before). The noise row is 387.9 uV at fast_hot and
380.5 uV with slow transistors at 0.65 V and 70 C on the schematic, and 397.5 and
389.7 uV there with mimo_ota's layout key. f0 at code 4 is about 6% lower than before
(416.5 Hz at typical, 332.0 Hz at fast_hot_low). The bulk wells, which now hold the
junctions and diodes, grew from 55 to 90 fF a bulk, and which part of the drop each
change makes was not run. The datasheet's code table has every code at nine corners.
