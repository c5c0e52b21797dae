# Design failures

Each note gives what failed, why, and what we changed. Figures are from the
schematic at the corner named, run through `signoff sim` or, for the decks in char/,
through their former runner script. Those decks now run through
`signoff sim char/char.toml DECK --schematic --corner CORNER`.

## mimo_ota

- **Tail gain.** With the plan's gain of 2.2 from iset to each input device, one
  OTA gave 81 nS per slot at typical, which puts f0 near 650 Hz. The input device's
  source sits 0.17 V above its bulk, and that forward bias raises gmb/Id to 6.6 /V
  against the 4.4 /V of the plan's body factor. The tail is now 1.5 Iset (6 fingers
  against 4), which gives 54 nS per slot and 426 Hz at typical.
- **nMOS output conductance.** Self-cascode mirrors with equal upper and lower
  devices (W 2 um, L 20 um) gave 7.2 nS at 30 nA, 13% of g at bp, for Q near 1.6.
  Longer or shorter upper devices did not help, because the halo implants keep the
  Early voltage near 2 V at every length. An upper device 8 times wider than the
  lower one gives 0.9 nS and still holds its current to 0.18 V at typical
  (DR-6 asked for a ratio of 1 or less, which we could not keep).
- **Well diode.** dantenna on each bulk pulled the bulk to 0.11 V, because its
  soft-breakdown term leaks 43 pA at 27 C whatever its size. dpantenna then stalled
  Newton iteration on its 173 kOhm series node ("trouble with dparea-instance").
  The well junction is now its capacitance, a cparasitic of 68 fF.
- **Pseudo-resistor at 70 C.** The hv pair at W 0.3 um, L 1 um is 22 GOhm at zero
  bias at fast_hot, against the 160 GOhm that the noise budget asks. The bulk then
  sits 60 mV above its inputs from the source-bulk leakage, where the pair falls to
  a few GOhm and adds phase to each integrator, so Q is 1.46 at fast_hot. L = 10 um
  gave 438 GOhm there and Q 1.62, but left the bulks' DC level to femtoamps at
  typical and at 0 C, where the operating point was no longer found. L = 1 um is
  kept for the first cut, and the row is open.

## Biquad and benches

- **Operating point.** The whole macro's operating point failed within the default
  100 Newton steps, and ngspice fell back to a transient one without an error. That
  left the bias bank and the bulks in a state that gave f0 = 347 Hz in test mode.
  Tighter tolerances made it worse and looser ones only moved the failure from one
  run to the next. Newton iteration converges slowly on the teraohm bulks, and with
  itl1 = 5000 it reaches the default tolerances. The post step now fails any run
  whose log shows the fallback. At 0 C the operating point is still not found.
- **Startup reference.** The startup bench took its settled levels from an
  operating point with settle low, which after a change to the bank's reference
  pair fell back to a transient one at typical. The bulks' level there rests on
  femtoamps of leakage. The reference then became the operating point with settle
  held high, the balance that the pulse stores, so the rows could not fail (0.02 mV
  at typical). The bench now runs the 15 s settling deck beside the power-up deck and
  compares vo, bp and lp 10 ms after power-up with the settled state. Before the bulk
  floor that put two of eight mismatch samples at 11.2 and 14.6 mV (signoff sim,
  schematic); with the floor the worst
  is 4.07 mV (.ci/run at 81a786c, schematic).
- **OTA3 off.** With iset3 switched off by lp_en, every inner node of OTA3 floated
  on femtoamps and the operating point failed. OTA3 now stays biased, and the
  T-switch parks its output at vref while lp_en is low. Power rose from 295 to
  388 nW at typical.
- **THD drive.** The THD bench took the sine's offset from v(src) after the AC run,
  which is the AC value of 1 V, so vin sat 0.7 V above vref and lp clipped (12.8%).
  The offset now comes from the operating point.
- **Tones during settle.** A tone present while settle is high is stored on the
  divider at its value at release, which shifted vo by up to 70 mV. The THD and job
  tones start at 3 ms, after the pulse.

## test_buffer

- **Input range.** A plain nMOS pair with a pMOS diode-mirror load was estimated by
  hand to have about 50 mV of common-mode range at slow_cold, because the pair's
  drain sits only a pMOS drop below vdd. It was not simulated. The first stage is
  a folded cascode instead.
- **Off current.** The first cut drew 6.4 nA at fast_hot with buf_en low. The
  cascode-bias sink (nMOS, L 2 um, gate at vss) leaked 4 nA. A switch now parks
  the cascode gate at vdd and a second switch is stacked under the sink, which
  leaves 2.5 nA (char/buffer_loop.sp).
- **Output leakage at 70 C.** The output nMOS at zero gate voltage would leak over
  100 nA at 70 C. It sits on a foot switch driven to 1.2 V, which leaves about
  1 nA into tbus at fast_hot.

## bias_bank

- **Switch leakage.** An nMOS at VGS = 0 and VDS = 0.3 V leaks 0.42 nA/um at
  L = 0.13 um and 3.9 to 4.0 nA/um at L = 0.5 to 1 um at fast_hot, so a single
  off switch spoils a 4 nA leg. Each switch is two L = 0.13 um nMOS in series
  with the middle pulled to vdd by a pMOS on the raw logic input.
- **Mirror error.** The first nMOS unit gave Iset 6% high at typical (DIBL in the
  upper device) and 30 to 40% high at fast_hot, where the unit diode's gate sits
  near 40 mV and its upper device leaves saturation. Narrow, long units bring
  it to 0.66% at typical. 4.8% remains at fast_hot (char/bank_codes.sp), against
  a level-shifted reference diode that is not built yet.
- **vb replica.** A tail replica of stacked 0.15/8 um devices put the pair source
  9 to 12 UT below vdd and vb below 0 V at slow_cold. The replica tail is now
  four series W = 1 um, L = 2 um devices, the input device's length.

## test_switch

- **Pin pole.** Long, narrow mirror units sat in moderate inversion and put the
  pin pole at 23.4 kHz. Wider units give 28.5 kHz at typical. Wider still
  reached 30.5 kHz but moved the DC balance at bp to -1 to -1.9 nA at fast_hot.
  At 32 nA a weak-inversion diode reaches only about 1 uS, about 31 kHz against
  the 5 pF pin, so the plan's 70 f0 at 600 Hz (42 kHz) is out of reach at this
  pin current.

## Corner closure

- **vdd-referenced vb.** The replica held the pair source 5 UT below vdd, so it sat
  110 to 115 mV above the bulk at every corner and the 70 C junction current made a
  doublet in every slot. vb is now a temperature-proportional step below vmid.
- **Pseudo-resistors alone.** Lower-resistance pseudo-resistors made the doublet
  worse (4.1 to 4.9 degrees at fast_hot), because the bulk fell and the forward bias
  grew. They help only once the forward bias is gone.
- **Typical operating point.** With little forward bias the typical operating point
  fell back to a transient one, and later it came and went with bank changes that
  have no DC effect. Newton now starts each bulk at the settled offset of 24 mV.
- **Cold operating point.** At 0 C each bulk's DC conductance is about 1e-17 S, and
  no starting point, gmin, source stepping or pivot setting gave an operating point.
  With a resistor from each bulk to its slot 1 input the good point holds down to
  1e-12 S a bulk, stepped from one solution to the next, and below that every method
  falls into a second solution with bp and lp near ground. A 600 s transient after
  the settle pulse showed that the settled state exists and holds at slow_cold
  (bulks 47 mV above their slots), so the failure is Newton iteration's. The ac,
  mismatch and testmode benches now settle the bulks for 15 s in time and record the
  multitone response from that state, given to the record deck as .ic on every node.
  The noise row and the model bench still need a DC point and stay open at 0 C.
- **Cold power-up.** The startup transient at slow_cold stopped on a step too small at
  0.2 ms, while bp and lp slewed up from ground on tens of nanoamps. It was not a
  latch: with a 5 us step limit the run goes through and vo is 0.64 mV from its
  pulse-state level at 10 ms.
- **THD first guess.** The THD testbench took its first tone and drive from the
  settled ac response, so it failed at 0 C with the operating point. It now starts
  from 430 Hz, Q 2 and unity gain, and takes a fourth pass to close in on f0 and on
  200 mVpp.
- **Test entry at 0 C.** With its pins from msieve_ctrl, the testmode transient
  stopped on a step too small on vref at slow_cold as buf_en rose 1 ms into the run,
  and a request from t = 0 put buf_en inside the supply ramp, where Icarus reported a
  time reversal. The bench keeps its ideal pins (attempts record, test-mode rows at
  slow_cold_high).
- **Test-mode diagnostic.** The settled test-mode ac response, printed as a
  diagnostic only, lost its operating point at typical and took the test_f0 row with
  it. It was taken out of the testbench.
- **Bank into the real diode.** The bank gave 5.1% too much at fast_hot, code 7,
  because the upper device's drain moved the middle node of the 2 UT lower halves.
  The upper device is now 0.6/20 um. A larger gate area made it worse, because the
  off legs' gate current loads nbias.
- **Cold bank node.** The 0.15/1 um pull-up of each switch's middle node barely
  conducted at ss and 0 C, which left a node with no DC path. It is now 0.3/0.13 um.
- **Transform edges.** Window edges between time points let the 0.3 V at tbus leak
  into every tone, up to 0.18 of fit residual. Edge segments are now cut by
  interpolation.
- **nbias diode mismatch.** A single-unit diode carried 43% of the f0 variance. It
  is now 16 units.

## Bulk network

Figures are from `signoff sim` runs of the noise and THD benches and of probe copies
of char/ota_bulk.sp; the bulk-network attempts record has the table.

- **Floor from vdd.** A floor device on a gate line one hv replica VSG below vdd goes
  as exp(-(vdd - vbulk) / (n UT)), 17 times stronger at fast_hot_low than at
  slow_cold_high. Sized for Newton iteration at slow_cold_high (12 pS), it rectified
  the swing at fast_hot_low, where it was 200 pS, and THD went from 1.49% to 2.16%.
  An lv replica in series now puts the lv threshold in the gate line, so the floor
  is strong cold and weak hot.
- **lv floor.** An lv floor device on the same line was strong at 0 C and low vdd
  (102 pS at slow_cold) and still lost Newton iteration at slow_cold, and THD rose
  to 1.97% there. The floor devices are hv.
- **Floor alone.** Without the hv pairs Newton iteration failed at both cold corners,
  and the bulks lost their odd path at 70 C (3.05% THD at fast_hot_low without the
  pairs). The pairs stay.
- **Floor bias at 0 C.** With the floor source a 0.3/20 um copy of the Iset diode,
  `op` converged at slow_cold_high with settle high but the THD transient's own
  operating point fell back to a transient one. A 1/10 um copy into a 1/10 um diode
  with a 0.15/10 um sink (0.33 nA) mended THD but not the startup and job transients
  there. The sink is now 1/10 um (2.2 nA), and the floor devices went from 2/0.5 um
  to 0.3/1 um to keep its strength.
- **Power-up operating point.** The power-up benches took their operating point at
  full supply and then ramped the rail from zero, which is not the state at t = 0,
  and at slow_cold_high that operating point fell back with the floor in place. They
  now start from the unpowered macro (every node at 0 V), and the THD, power and
  testmode benches hold the supply at vdd from the start.
- **First step from the unpowered state.** From every node at 0 V a 10 us first step
  failed at the initial time point in 5 of 8 mismatch samples of the startup bench
  at typical (.ci/run on a clean clone). The power-up benches now start with 1 us.
- **Upset by initial condition.** Holding bp, lp and vo 100 mV low through .ic and
  letting them go stopped the transient at slow_cold on a time step too small at
  vref 0.3 ms later. The upset is now a 7 nA pull on each node for 2 ms.
- **Bulk nodeset.** The fixture's nodeset of every bulk 24 mV above vdd/2 stopped
  Newton iteration at slow_cold_high once the floor held the bulks within 2 mV of
  their slots. It is gone.
- **Well diode in the macro.** The kit's n-well to substrate diode on each bulk kept
  the noise bench's DC point at every corner, but the THD transient's operating
  point at slow_cold_high fell back. The biquad keeps the well capacitance, and the
  OTA-alone characterisation carries the diode and reports its current.
- **Drift deck at 0 C.** char/f0_drift.sp holds each bulk through a 1e12 H choke.
  With the chokes in the netlist Newton iteration fails at slow_cold_high, although
  the same deck without them converges in both states, so the drift there is not
  measured.
- **Q at the low codes at 70 C.** The Q row was judged at code 4 only. At 70 C the
  junctions of each input stage leak about 15 pS a device at every process corner,
  while the hv pseudo-resistor pairs spread by 12 times, so each slot's DC ratio
  followed conductances and its AC ratio capacitances. The doublet between about 10
  and 300 Hz took codes 0 to 2 to Q 1.15 at fast_hot_low and 1.01 with slow
  transistors at 0.55 V (code_ac, schematic). Our own row q_codes now holds every
  code, and the crossings have slow and typical transistors at 70 C. The fix puts a
  junction of the input devices' kind across each divider capacitor (an lv pMOS
  with source, drain and gate on the slot and its body on the bulk), so the DC ratio
  follows the junctions over process and temperature. The vb bank's current no
  longer follows the code, and the hv pairs are 1.5 um long.
- **Mirror-image junction.** The first junction network also had the mirror image
  of each slot junction (p+ on the bulk in a well on the slot). It held Q hot but
  lost Newton iteration at 27 C and 0 C, and the slot-side half alone converged.
- **Floor at code 0.** The floor bias follows Iset, and at slow_cold_high Newton
  iteration found no DC solution at codes 0, 3, 5 and 7. With the floor source
  doubled and a dpantenna pair across each divider capacitor every code converges at
  every corner and crossing, but the sizes that do so are a narrow choice (Q at
  every code attempts record).
- **THD with slow transistors at 0.55 V and 70 C.** The thd bench ran the five
  locked corners only, which hold slow transistors at 0 C. With slow transistors at
  0.55 V and 70 C THD is 2.56% (typical transistors 2.13%), almost all second
  harmonic. OTA2's minus bulk has bp and vin on its slots in antiphase, and the
  slot junctions (forward from the slot only) and the floor devices (conductance
  exp(Vslot/(n UT))) rectify across its divider. A junction turned around on slot 2
  meets 2% (1.74%), but Newton iteration then loses the DC point at slow_cold_high
  at some codes, as did every other change tried. Our own row thd_hot now runs these
  crossings; it is unmet and stands on signoff/pending (THD at 70 C attempts record).
- **Stale vb replica.** benches/ota_slot.sp carries a copy of the bank's vb path,
  because its deck of kind analog can't hold bias_bank. The slot-junction change left
  that copy at the old 1/2 um stack and the switched legs, so slot_g ran with vb at
  169 mV instead of 69 mV at typical (53.7 against 51.4 nS, extracted mimo_ota). The
  copy now has the bank's devices and sizes.

## Layout

The capacitances below come from `signoff extract` of the drawn mimo_ota at each
stage of the script.

- **Generators at the origin.** The kit's generators reset the box, so every device
  landed on one spot. Each size is now its own cell, placed by its origin.
- **Cell names.** Generated names left out the finger count, so a one-finger dummy
  and the two-finger MINN shared a cell and LVS split four nets. The name now holds
  nf.
- **Bulk coupling.** The first floorplan put 65 fF between bulkp and bulkn. The input
  stage now sits next to the divider, with bulk trunks on the left and a wider space
  around the bulk tracks.
- **Split input fingers.** Splitting MINP and MINN grew the drain junction on the bulk
  from 1.9 to 3.4 um2 and the biquad lost its operating point, because each finger's
  drain was an end column. For the common-centroid input stage each bulk's devices
  are now two halves of three 2.5 um fingers, with the drain in a middle column of
  each half. That gives 1.9 um2 of drain junction on each bulk again, and the source
  junction on the bulk falls from 5.1 to 3.6 um2.
- **Wide-metal spacing in the kit deck.** A planted gap of 0.3 um between the divider's
  Metal5 plates (17.2 um wide) gave 8 violations of M5.f in our own count and none in
  the kit's KLayout deck. The deck also passes two 0.5 um Metal2 lines 0.22 um apart
  (M2.e). It finds a wide line beside a narrow one, but not two wide lines facing
  each other. `make kit-rules` fails on either count, so our own count covers it.
- **Floor devices in the script.** The script's schematic check compared sizes
  exactly, and w=50u reads as 49.99999999999999 um, so it refused MFREPH. Sizes are
  rounded to 1 pm. A finger under 0.3 um (MFSINK at 0.15 um, before it became 1 um)
  gets dogbone contact pads from the kit's generator, 0.14 um from the gate strap
  (M1.b); the strap is raised 50 nm over such fingers.

## msieve_ctrl flow

- **Clock-tree buffers.** The first flow run stopped at clock-tree synthesis on the
  maximum buffer count (RSZ-0060), because set_clock_uncertainty applied to hold as
  well as setup. It now applies to setup only.

## Model

- **Dynamic range beyond the rails.** The first model had an odd tanh for the KJ
  stage and no limit on its outputs. Its THD at f0 reached 2% only at 886 mV rms at
  vo, and dr_db read 68.7 dB at typical (model bench, build/work/mdl_model, from the
  model), while a 0.6 V rail holds at most 212 mV rms.

  Two things were missing. On transistors the THD at f0 grows in proportion to the
  swing up to 300 mVpp, which is a second-order term. The KJ curves driven on the +
  bulk and on the - bulk have equal and opposite even parts, so the bulk-driven gain
  moves with the common mode of the two bulks, by -0.49 /V of bulk (-0.21 /V at the
  slot inputs) at typical. The output stages set the rest. Each output's source and
  sink sum to the same tail current at every drive (61.5 nA at outp and 15.4 nA at
  outn, to 0.5%), and each loses the share exp(-headroom / knee) of its current
  near its own rail, with knees of 25 mV below vdd and 29 mV above vss at typical.

  The model now has both. model/ota.sp sweeps the KJ curve on each bulk and each
  output from vss to vdd at no drive and at ±0.25 V of bulk, and the bench fits the
  common-mode slope, the branch current and the two knees of each output into
  parameters.txt. The bisection for 2% THD now stops at a drive of vdd, because the
  common-mode term is fitted over no more than 0.25 V of bulk.

  The model's THD follows the transistors' to 300 mVpp at typical. Above that the
  transistors bend sooner, so the model's 2% point (376 mVpp) lies above theirs,
  which falls between 300 and 390 mVpp. dr_db is therefore somewhat optimistic.

  | vo at f0 | transistors | model |
  |---|---|---|
  | 100 mVpp | 0.395% | 0.380% |
  | 200 mVpp | 0.791% | 0.766% |
  | 300 mVpp | 1.260% | 1.232% |
  | 390 mVpp (model 386) | 3.337% | 2.386% |

  The 200 mVpp transistor figure is the thd bench (build/work/mdl2_thd). The other
  transistor levels are the same deck with its swing target changed
  (build/work/mdl2_levels), and the 400 mVpp target settled at 390 mVpp because the
  swing compresses there. The model column is the typical parameters of
  build/work/mdl2_model, with the drive set to each swing at the model's own f0.

  | corner | 2% THD level at vo | model noise | dr_db |
  |---|---|---|---|
  | typical | 132.8 mV rms | 324 uV | 52.3 dB |
  | fast_hot | 135.3 mV rms | 378 uV | 51.1 dB |
  | fast_hot_low | 102.3 mV rms | 357 uV | 49.1 dB |

  These are model bench runs (build/work/mdl2_model, build/work/mdl2_model_fast_hot
  and build/work/mdl2_model_fast_hot_low), and every figure comes from the model.
  fast_hot_low misses the 50 dB of the stretch row. slow_cold and slow_cold_high
  were not run, because the bench's DC decks find no operating point there.
