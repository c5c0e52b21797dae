Design review
=============

The plan was reviewed before design work by readers who had no part in it. Each
finding below gives the case that fails, how serious it is, what we did, and the
bench or run that shows it. The first ten come from the review of the plan (DR-1 to
DR-10), four from a second reading of the plan and the specification
(SR-1 to SR-4), RV-1 to RV-13 come from the review of the first cut, RV-14 to RV-31
from the review of the second landing (RV-16 was withdrawn there), RV-32 and RV-33
from later runs of every code, and RV-34 from a THD run at 70 C. Nothing in the
first two reviews was simulated. Where a run below is named, its figures are on the
Characterisation page or in the sign-off report of that run. Figures in the fix
column come from ngspice runs of the schematic (make char, or signoff sim at the
corner named).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - DR-1
     - The lv PMOS body factor is 0.12 to 0.15, so a slot gives about 1.2 per volt
       of pair current and f0 at code 4 would land at 180 to 240 Hz.
     - blocks f0, job
     - Fixed gain from iset to each input device, taken from the measured sweep.
       The input device's source sits 0.17 V above its bulk, which raises gmb/Id to
       6.6 /V, so the gain is 1.5 rather than 2.2 (54 nS per slot at code 4,
       typical). OTA1 and OTA4 take their main node on both slots.
     - char/device_gm.sp and char/ota_gsweep.sp at the five corners (make char);
       ac.f0_hz at typical.
   * - DR-2
     - The first budget left out OTA1's lp branch, FNT = 1.85, flicker noise and
       the pseudo-resistor floor; white noise alone reaches about 410 uV at
       fast_hot.
     - blocks noise at fast_hot
     - Budget rebuilt. Long, wide mirror devices, hv pseudo-resistors. The
       breakdown at typical and fast_hot gives 336 and 388 uV in all: OTA1 257 and
       273 uV (its quarter mirrors lead at typical), OTA4 172 and 219, OTA2 129 and
       128, pseudo-resistors 24 and 108. Flicker is 35 to 41% of the power, so the
       mirror flicker corners sit well above 30 Hz.
     - noise.vn_uv at every corner; char/noise_breakdown.sp (make char) for the
       breakdown. The cold corners give no operating point yet.
   * - DR-3
     - Running OTA1 at twice Iset doubles its current into lp: f0 608 Hz, Q 2.83.
     - blocks f0, q
     - OTA1's outn is a quarter of its outp, so its lp gain stays at g/2.
     - ac.f0_hz and ac.q at every corner.
   * - DR-4
     - OTA3's output nMOS leaks 3 to 7 nA into lp at 70 C with its bias removed.
     - risks thd, q
     - T-switch between OTA3 and lp in the biquad, driven beyond the rail, with
       its middle held at vref. OTA3 stays biased while lp_en is low and its output
       is parked at vref, because an unbiased OTA3 left its inner nodes floating and
       the operating point failed.
     - thd.thd_pct and ac.q at every corner with OTA3 present and disabled.
   * - DR-5
     - Conductance at lp counts four times in Q; 3% at each node gives Q = 1.77.
     - risks q
     - Output self-cascodes with the upper device 8 times wider than the lower
       one: 1.23 nS at outp and 0.31 nS at outn at 30 nA, typical (2.3% and 0.6% of
       g), 3.0% at outp at fast_hot. Equal devices gave 7.2 nS. outp stays above
       the 1.5% budget, which Q absorbs at typical (2.04) but not at fast_hot.
     - gout_p_ns and gout_n_ns of char/ota_gsweep.sp; ac.q at every corner.
   * - DR-6
     - A self-cascode output of ratio 5 gives 1.9% THD at 0.55 V and 70 C.
     - risks thd at fast_hot_low
     - Not followed for the nMOS side: a ratio of 1 gives 7 nS of output
       conductance on this kit and costs Q (DR-5). The ratio is 8, which holds the
       current to 0.18 V at typical. THD is 0.94% at typical and 3.6% at fast_hot,
       where the cause is the pseudo-resistors (Design failures, mimo_ota).
     - char/ota_outputs.sp at fast_hot_low; thd.thd_pct at every corner.
   * - DR-7
     - The 5 pF pin against the mirror diode puts a pole at 3.7 kHz and reads f0
       3.9% low in test mode.
     - risks test_f0
     - 8:1 injection mirror with 32 nA at the pin; buffer bandwidth above 100 f0.
     - testmode.f0_error_pct at every corner.
   * - DR-8
     - vb = VGSn stacks both threshold spreads and starves the tail at slow_cold.
     - risks thd, f0 at slow_cold
     - vb from a replica of tail and input device referenced to vdd, at a
       code-scaled current.
     - vb and the pair source of char/bank_codes.sp and char/ota_gsweep.sp; with
       settle high, char/ota_bias_settled.sp gives the tail 134 mV (5.7 UT) and the
       pair 198 mV at slow_cold. The source-bulk forward bias is 114 mV at
       fast_hot. thd and ac at slow_cold give no operating point yet.
   * - DR-9
     - The n-well junction is in neither the MOS model nor the extraction; it adds
       40 to 150 fF per bulk and pulls the bulk with its leakage.
     - risks f0, thd
     - The well's capacitance (68 fF) on each bulk, counted in the divider ratio.
       The kit's diodes do not serve: dantenna leaks 43 pA at 27 C from a
       soft-breakdown term whatever its size, and dpantenna stalls Newton iteration
       on the teraohm bulk. The leakage of the real junction is not modelled.
     - beta of char/ota_gsweep.sp; ac at every corner.
   * - DR-10
     - Through hv pseudo-resistors the bulks settle in seconds, or minutes at 0 C.
     - wrong macro after power-up
     - A settle switch on each bulk, held on by the settle pin after reset.
     - startup.vo_error_mv at every corner (with bp and lp printed beside it).
   * - SR-1
     - Tying every bulk to vref during settle opens every loop, so vo runs to a
       rail and the divider capacitors store the wrong levels.
     - wrong macro after power-up
     - The settle switch ties each bulk to its slot-1 input instead (bp on OTA2's
       inn1), so every loop stays closed and the capacitors store the balance
       point.
     - startup bench: vo_error_mv, bp_error_mv and lp_error_mv at every corner
       (rows startup, startup_bp and startup_lp), and vo under 8 mismatch samples
       at typical (row startup_mismatch).
   * - SR-2
     - msieve_ctrl raises settle only after its own reset, so a 0.6 V rail that
       comes up late, or is cycled, gets no settle pulse.
     - wrong macro after a late rail
     - msieve_ctrl gets an analog-supply-good input that holds settle high while
       low and restarts the 64 cycles when it rises. The block is not built yet.
     - Listed in signoff/pending under msieve_ctrl, with the late-rail and
       rail-cycle cases for its bench.
   * - SR-3
     - Every row runs at code 4, so dead or swapped legs for code bits 0 and 1
       would pass every row.
     - hides a broken bank
     - The codes bench steps the transistor bank through all eight codes.
     - codes.iset_error_pct at every corner, a row of the project's own.
   * - SR-4
     - The noise row must hold on the extracted netlist, but only the schematic
       is judged, and extraction could lower beta by 15% and add 10% of noise.
     - risks noise
     - The noise bench will use the extracted mimo_ota in all four OTAs and fail
       without it, and mimo_ota gets a configuration of kind analog with DRC and
       LVS. The layout is not built yet.
     - Listed in signoff/pending (mimo_ota_layout, noise_extracted).
   * - RV-1
     - About 10 pA of junction current into each bulk at fast_hot and the
       pseudo-resistors put a doublet near 100 Hz in every slot (4.5 degrees of
       lead at f0), which took Q to 1.45.
     - blocks q, thd, test_f0 at 70 C
     - vb is held a temperature-proportional step below vmid by a follower and a
       diode stack, so the pair source sits near its bulk at 70 C. Tail gain 14/9.
       The slot junctions of RV-32 now carry the hot bulk DC ratio.
     - char/ota_bulk.sp at the five corners (slot g at 10 Hz, f0 and 2 kHz, phase,
       bulk current by device); ac.q at every corner. The cold corners give no
       operating point.
   * - RV-2
     - No operating point at slow_cold and slow_cold_high.
     - blocks rows at 0 C
     - The bank switch's middle node has a pull-up of 0.3/0.13 um, so the singular
       bank node is gone. Every transient takes its operating point with settle high
       (the state at t = 0), which converges at 0 C. A 600 s transient showed that
       the settled state exists and holds at slow_cold, with the bulks 47 mV above
       their slots, while Newton iteration finds no DC solution there from any
       starting point (attempts record, operating point at 0 C). The ac, mismatch and
       testmode benches therefore settle the bulks for 15 s in time and record the
       multitone response from that state, passed on as .ic of every node. The
       transient fallback stays refused. The noise row and the model bench need a DC
       solution and stay open at 0 C.
     - ac, testmode, startup and thd at every corner; noise and model at slow_cold
       and slow_cold_high, listed in signoff/pending.
   * - RV-3
     - 388 uV at fast_hot on the schematic, before extraction.
     - risks noise
     - Quarter pMOS mirror at four times its area. 384 uV at fast_hot on the
       schematic, against our own target of 360 uV (doc/attempts/noise.md).
     - noise.vn_uv at every corner; the mimo_ota configuration on the extracted OTA.
   * - RV-4
     - f0 spread 0.042 with no measured breakdown.
     - blocks f0_spread
     - Breakdown by device group with mm_ok switched per instance: the bank's
       nbias diode carried 43% of the variance. It is now 16 units (4 strings of
       4), which gave 0.0208 before the bulk network was merged.
     - char/mismatch_groups.tcl; mismatch.f0_hz over 30 samples at typical.
   * - RV-5
     - The bulks drift after the settle pulse and move f0 by 2.8%, which the
       testmode bench could not see.
     - hides a test-mode error
     - testmode fits a transient after the pulse at tbus, whole and in two halves,
       against the settled normal-mode f0 (own row testmode_halves, 0.5%). Drift is
       1.11% at typical against the 1% budget, -0.57% at fast_hot.
     - char/f0_drift.sp at the five corners; testmode at every corner.
   * - RV-6
     - The codes bench held the iset pins at vdd - 0.3 V, not at the OTA's diode.
     - hides a bank error
     - Each bank output sinks from a copy of the OTA's iset diode. The bank's upper
       devices are 0.6/20 um; worst error 3.1% at fast_hot_low.
     - codes.iset_error_pct at every corner (row code_steps).
   * - RV-7
     - Logic highs were anything between vdd and 1.32 V.
     - wrong range
     - Every bench drives logic highs at the corner's vlogic (1.08 to 1.32 V).
     - Every bench at slow_cold and fast_hot_low (vlogic 1.08 V).
   * - RV-8
     - The well capacitance was an ideal element inside mimo_ota, which LVS refuses
       and extraction drops.
     - blocks LVS
     - bulkp and bulkn are ports, and the well capacitance sits on them in the
       biquad in both the schematic and the extracted runs. It is 90 fF a bulk,
       from the drawn wells (three rectangles, 352 um2 and 132 um of edge) at 0.3 V.
     - signoff run on signoff/mimo_ota.toml (drc, lvs, pex); noise row in the
       models configuration.
   * - RV-9
     - The THD drive came from the settled AC peak, so vo swung 181 to 191 mVpp.
     - hides THD misses
     - The drive is rescaled from the transient's own swing at the transient's own
       f0, three times. vo swings 199 to 200 mVpp (own row thd_swing).
     - thd.thd_pct and thd.vo_pp_mv at every corner.
   * - RV-10
     - The leaf schematics were grids of devices with net labels and no wires, so
       the topology could not be read from them.
     - review
     - mimo_ota, bias_bank, test_switch and test_buffer are wired xschem schematics,
       edited by hand, and the generators are gone. Each netlist is equal device for
       device to the one before.
     - make netlist; mimo_ota LVS (signoff run on signoff/mimo_ota.toml); ac.f0_hz
       and codes.iset_error_pct at typical, unchanged.
   * - RV-11
     - The characterisation runner read the locked corners itself and wrote model
       headers that signoff sim provides.
     - review
     - The characterisation decks run through signoff sim on a configuration kept
       in char/, outside signoff/, and the own corner reader is gone.
     - make char (Characterisation page).
   * - RV-12
     - The control logic would act only in the typical job bench.
     - misses the specification
     - The job and startup benches drive the macro's logic pins through msieve_ctrl
       in d_cosim (Icarus), with avdd_good from a comparator on the supply ramp,
       10 us edges at vlogic and the 1 kOhm of the other benches. Each run checks
       that settle falls 66 to 68 clock periods after the rail is valid. A testmode
       bench driven the same way stopped at 0 C as buf_en rose (attempts record,
       test-mode rows at slow_cold_high), so testmode keeps its ideal pins.
     - job at typical; startup at every corner.
   * - RV-13
     - model_f0 can't see a slip that the same run characterises, and the drawn
       OTA's schematic is no longer simulated.
     - faults can't be caught
     - Two planted circuit faults outside mimo_ota: the code-4 leg of each output
       bank one unit short (fails code_steps) and the bank's reference diode drawn
       twice as wide (about 40% less current at every code, fails f0, while the
       model follows it and model_f0 stays met).
     - signoff run faults: code4_leg_short and reference_diode_wide.
   * - RV-14
     - Leakage, not the design, set each bulk's DC level: the hv pseudo-resistor
       pairs span 39 TOhm at slow_cold to 11 GOhm at fast_hot, so the bulks sat 22 to
       24 mV above their slots at typical and 41 to 47 mV at slow_cold, f0 fell 2.0%
       after the pulse at slow_cold, and Newton iteration found no DC point at 0 C.
     - blocks noise, model_f0 and test_f0 at 0 C
     - A floor device across each divider capacitor, gate on a line one lv and one
       hv replica VSG below vdd, fed from iset. It gives each bulk 19 to 31 pS from
       0 C to typical, where the hv pairs are off, and a few pS at 70 C, where they
       carry it. The bulk nodeset is gone from the fixtures. Newton iteration finds
       the intended state at every corner; drift -0.46% to +0.28%.
     - noise and model at every corner (dc_state row); ota_bulk, f0_drift and
       noise_breakdown on the Characterisation page; bulk-network attempts record.
   * - RV-15
     - The pseudo-resistor's comment gave 60 GOhm a pair at 70 C; 11.2 GOhm was
       measured at fast_hot, and their noise share was 123 uV there.
     - risks noise
     - The size comments state what was measured. The bulk-network share is 123 uV
       at fast_hot and 54 uV at typical against the plan's 50 uV, because a floor
       small enough for 50 uV loses the operating point at slow_cold_high. The noise
       row holds (380.3 uV at fast_hot on the schematic).
     - noise_breakdown (pseudo_uv) at the five corners; noise row.
   * - RV-16
     - A second DC state near 0.16 V at slow_cold, from a probe with wrong ties.
     - withdrawn
     - None.
     - dc_state row; upset recovery at slow_cold.
   * - RV-17
     - The startup rows compared with an operating point taken with settle high,
       the pulse state itself, so they passed by construction (0.02 mV at typical).
     - hides a start-up error
     - The startup bench runs the 15 s settling deck and the msieve_ctrl power-up
       deck in one run folder and compares vo, bp and lp 10 ms after power-up with
       the settled state. Both decks of a mismatch sample carry the same draw.
     - startup, startup_bp, startup_lp at every corner; startup_mismatch, 8 samples.
   * - RV-18
     - The testmode bench held buf_en and inj_en high from power-up, so the test
       entry was never simulated; raising buf_en from the settled state at slow_cold
       stopped ngspice as the buffer's enable inverter switched.
     - blocks test_f0 at 0 C, hides a test-mode error
     - Not built yet: the soft enable of test_buffer and the entry through
       msieve_ctrl from the settled state are open (signoff/pending). With the
       bulk floor the present bench has values at every corner.
     - testmode at every corner.
   * - RV-20
     - The locked mimo_ota row ran the whole macro, and a deck of kind analog that
       holds a cell with no layout is not measured.
     - lock error
     - The lock holds the corners only. Our own row slot_g runs a bench of the drawn
       OTA alone, fed from its own Iset source and a replica of the bank's vb path
       at code 4, with 90 fF on each bulk. The noise row on the extracted OTA is
       judged in the models configuration through mimo_ota's layout key.
     - ota_slot.g_ns on the extracted OTA at every corner (signoff/mimo_ota.toml).
   * - RV-28
     - A flat bulk conductance can't meet drift and noise together: 1% of drift at
       70 C needs about 105 pS, while the noise and phase budgets at typical allow
       28 and 38 pS.
     - budgets can't all hold
     - The bulk's conductance now rises with temperature: the floor serves 0 C and
       typical, the hv pairs 70 C. The characterisation prints the window beside
       the design's conductance. The window closes at 70 C (least 142 pS at
       fast_hot, with the n-well junction); the trade is recorded.
     - ota_bulk (g_bulk_ps, g_least_ps, g_most_phase_ps) at the five corners.
   * - RV-29
     - The n-well junction's current at 70 C was in no run.
     - hides drift and noise at 70 C
     - The kit's n-well to substrate diode sits on each bulk in the OTA-alone
       characterisation: 0.96 pA out of each bulk at fast_hot. In the macro it
       stalls the THD transient's operating point at slow_cold_high, so the biquad
       keeps its capacitance, and the window counts its current from the OTA-alone
       run.
     - ota_bulk (well_pa) at the five corners.
   * - RV-30
     - A slot transconductance of 37.7 to 75.4 nS maps to 300 to 600 Hz only at
       nominal MIM.
     - row too loose
     - slot_g holds 41.5 to 67.9 nS, the f0 row mapped through both MIM corners,
       on the extracted OTA: 44.8 nS at fast_hot to 56.7 nS at slow_cold.
     - ota_slot.g_ns, both slots, at every corner.
   * - RV-31
     - No bench compared a Newton solution with the settled state, so a row could
       be judged on an unintended state unseen.
     - a check that can't run
     - The noise bench prints bp, lp and vo and each bulk against its slot-1 input,
       and our own row dc_state holds bp, lp and vo within 25 mV of vref. The model
       bench prints the same for its OTA deck and noise run. From bp, lp and vo
       pulled 130 to 240 mV low at slow_cold the macro returns within 1 mV of its
       DC solution 86 ms after the pull ends (0.07 mV after 3 s).
     - dc_state row at every corner; upset on the Characterisation page.
   * - RV-32
     - Q judged at code 4 only. Codes 0 to 2 sat on the bulk doublet at 70 C
       (1.15, fast_hot_low).
     - misses the specification
     - Slot junctions and dpantenna pairs across the divider, fixed vb current.
     - q_codes at every corner and crossing.
   * - RV-33
     - Q claimed within limits everywhere; with the drawn mimo_ota extracted,
       code 0 at 70 C and code 1 at fast_hot exceed 2.4.
     - claim wider than run
     - Claims narrowed to the schematic.
     - models_layout pending row.
   * - RV-34
     - THD 2.56% with slow transistors at 0.55 V and 70 C, a crossing no locked
       corner holds.
     - misses the specification
     - None landed: odd junction networks meet it but lose Newton's DC point.
     - thd_hot row, unmet, pending.
