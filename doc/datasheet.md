# monotone-sieve datasheet

monotone-sieve is a gm-C band-pass hard macro on IHP SG13G2 for the baseband of a
wake-up radio. It takes the envelope detector's output, passes the subcarrier tone at
f0 with Q = 2 and unity peak gain, and drives the wake-up comparator. It runs from a
0.6 V rail and draws a few hundred nanowatts.

The biquad has four multiple-input multiple-output OTAs (mimo_ota) and two grounded
MIM capacitors (C1 = 10 pF, C2 = 40 pF). Each OTA has a bulk-driven Krummenacher-Joehl
input stage in weak inversion, fed through a cap_cmim divider at the bulks. A mirror
bank (bias_bank) sets every current from one 4 nA reference, and a 3-bit code scales
the OTA currents and so f0. In test mode a tester injects a current into the
band-pass node (test_switch) and reads vo through a unity-gain buffer on the analog
test bus (test_buffer). A small control block (msieve_ctrl) sequences the modes from
the always-on clock.

```
              +------------------------- biquad --------------------------+
  vin ------->|  OTA2 ---> bp (C2 40 pF) ---> OTA1 ---> vo <--- OTA4 (1/2g)  |---> vo (comparator)
  vin_lp ---->|  OTA3 -/-> lp (C1 10 pF) <--- OTA1 (x1/4)    lp ---> OTA2    |
              +-----------------------------------------------------------+
  iinj ---> test_switch (8:1) ---> bp              vo ---> test_buffer ---> tbus
  iref, code[2:0] ---> bias_bank ---> Iset to each OTA, vb, buffer and test-path bias
```

Every figure on this page comes from the schematic netlists of the four leaf cells,
unless it says it comes from the extracted mimo_ota or from the model.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.55 to 0.65 V |
| vin | in | band-pass input, DC at vref, driven through 1 MOhm |
| vin_lp | in | low-pass input of OTA3, used while lp_en is high |
| vref | in | mid-rail reference, vdd/2 |
| iref | in | 4 nA reference drawn out of the pin |
| code0, code1, code2 | in | f0 code, Iset = 4 nA x (code + 1) |
| lp_en | in | connects OTA3 to lp |
| buf_en | in | powers the test-bus buffer |
| inj_en | in | closes the injection switch onto bp |
| settle | in | ties each OTA bulk to its first input while high |
| iinj | in | test current, 32 nA DC plus signal |
| vo | out | filter output, 100 fF comparator load |
| tbus | out | buffered vo, 20 pF bus, high impedance while buf_en is low |

Logic inputs swing from vss to vlogic, the high level of the 1.2 V domain. They must
be driven beyond the 0.6 V rail, because every switch in the macro needs the overdrive.
The benches drive vin through 1 MOhm, vref through 100 kOhm and the logic pins through
1 kOhm, load vo with 100 fF and tbus with 20 pF, and draw iref as 4 nA with 10 GOhm
in parallel.

## Operating conditions

The macro is specified at the five corners below. f0 moves with temperature (gm
follows 1/UT) and with the MIM capacitance, so the two cases that put both at one end
are corners of their own.

| Corner | Process | vdd | Temperature | Resistors, MIM, HBT | vlogic |
|---|---|---|---|---|---|
| typical | tt | 0.60 V | 27 C | typical | 1.20 V |
| slow_cold | ss | 0.55 V | 0 C | wcs | 1.08 V |
| fast_hot | ff | 0.65 V | 70 C | bcs | 1.32 V |
| fast_hot_low | ff | 0.55 V | 70 C | wcs | 1.08 V |
| slow_cold_high | ss | 0.65 V | 0 C | bcs | 1.32 V |

## Modes

| Mode | settle | lp_en | buf_en | inj_en | iinj |
|---|---|---|---|---|---|
| Bulk settle after power-up | high | low | low | low | open |
| Band-pass (normal) | low | low | low | low | open |
| Low-pass input | low | high | low | low | open |
| Test | high, then low | low | high | high | 32 nA plus tones |

In normal operation vin drives OTA2 and vo follows bp through OTA1 and OTA4. The
response at vo is a band-pass that inverts at f0.

While settle is high each OTA bulk is tied to its first input, so the bulks start
from a known DC level instead of waiting for the teraohm pseudo-resistors. After
settle falls the bulks drift towards the level that the junction leakage sets, and
f0 follows. The ac and test-mode benches therefore let the bulks settle for 15 s
after the pulse before they record the normal-mode response. msieve_ctrl holds settle
high for 64 clock cycles after the rail is valid.

With lp_en high OTA3 drives lp from vin_lp, which gives a low-pass response from
vin_lp to vo with the same poles. No bench measures this path, so its gain is not
characterised.

Test mode is described under Production test. The buffer draws about 0.7 uA while
buf_en is high (buffer_loop on the Characterisation page), so the power row holds
with the test path off only.

## Code table

f0 scales with the OTA current, so it steps with code + 1. The figures are fitted from
the settled ac response at typical, on the schematic. Code 4 is the typical run of the
ac bench. The other codes rerun that run's settle and ac decks with the code changed,
and with the tones and the record scaled by (code + 1)/5, so each code sees its tones
at the same places about its own f0 (build/datasheet/codes, made by `make datasheet`).

| Code | Iset | f0 | Q | Peak gain |
|---|---|---|---|---|
| 0 | 4 nA | 85.4 Hz | 2.06 | -0.11 dB |
| 1 | 8 nA | 169.6 Hz | 2.07 | -0.04 dB |
| 2 | 12 nA | 252.8 Hz | 2.08 | 0.01 dB |
| 3 | 16 nA | 335.0 Hz | 2.09 | 0.05 dB |
| 4 | 20 nA | 416.5 Hz | 2.10 | 0.09 dB |
| 5 | 24 nA | 497.2 Hz | 2.11 | 0.13 dB |
| 6 | 28 nA | 577.2 Hz | 2.12 | 0.16 dB |
| 7 | 32 nA | 656.4 Hz | 2.13 | 0.20 dB |

The table below gives every code at the corners, from an .ac on the DC solution that
Newton iteration finds at each code (the code_ac bench on the schematic, `signoff sim
signoff/monotone_sieve.toml code_ac` at the five corners and `tclsh
char/crossings.tcl` at 70 C). Q here is f0 over the -3 dB bandwidth of vo/vin, so it
differs slightly from the fitted Q above. Each cell is f0 in Hz and Q.

| Corner | Code 0 | Code 1 | Code 2 | Code 3 | Code 4 | Code 5 | Code 6 | Code 7 |
|---|---|---|---|---|---|---|---|---|
| typical | 85.4, 2.01 | 169.7, 2.02 | 253.0, 2.03 | 335.3, 2.04 | 417.0, 2.05 | 497.7, 2.06 | 577.8, 2.06 | 657.1, 2.07 |
| slow_cold | 85.3, 2.03 | 169.2, 2.03 | 251.6, 2.03 | 332.6, 2.04 | 412.2, 2.04 | 490.4, 2.04 | 567.2, 2.05 | 642.4, 2.05 |
| fast_hot | 85.9, 2.31 | 166.6, 2.30 | 247.4, 2.22 | 328.3, 2.17 | 409.6, 2.14 | 490.3, 2.12 | 571.1, 2.11 | 651.3, 2.11 |
| fast_hot_low | 69.2, 2.20 | 134.9, 2.20 | 200.4, 2.14 | 265.8, 2.10 | 331.2, 2.08 | 396.0, 2.07 | 460.6, 2.06 | 524.6, 2.06 |
| slow_cold_high | 104.8, 2.04 | 207.9, 2.06 | 309.5, 2.07 | 409.8, 2.08 | 508.8, 2.09 | 606.6, 2.09 | 703.3, 2.10 | 798.7, 2.10 |
| ss, 0.55 V, 70 C | 73.7, 2.14 | 144.1, 2.06 | 213.9, 2.04 | 282.6, 2.03 | 350.2, 2.03 | 416.7, 2.03 | 482.1, 2.03 | 546.3, 2.03 |
| ss, 0.65 V, 70 C | 90.6, 2.27 | 176.4, 2.17 | 261.8, 2.11 | 346.3, 2.09 | 430.0, 2.09 | 512.7, 2.08 | 594.6, 2.09 | 675.6, 2.09 |
| tt, 0.55 V, 70 C | 79.2, 2.25 | 154.1, 2.18 | 228.6, 2.12 | 302.4, 2.09 | 375.7, 2.08 | 448.0, 2.07 | 519.6, 2.07 | 590.3, 2.07 |
| tt, 0.65 V, 70 C | 80.5, 2.28 | 156.5, 2.21 | 232.2, 2.14 | 307.6, 2.11 | 382.5, 2.09 | 456.7, 2.08 | 530.4, 2.08 | 603.4, 2.08 |

On the schematic, Q holds the specification's 1.6 to 2.4 at every code at every
corner. With the drawn mimo_ota extracted, code 0 exceeds 2.4 at 70 C, and so does
code 1 at fast_hot. At 70 C the slot junctions carry each bulk's DC ratio slightly
past its capacitive ratio, so Q rises at the low codes (2.31 at fast_hot, code 0)
instead of falling.

f0 is not trimmed in the macro. A chip that needs f0 within a band picks the code at
test, from the production-test fit below. The corner spread at code 4 (332.0 to
529.8 Hz) is about one code step either way.

![Band-pass response at the eight codes, typical](datasheet_codes.png)

## Electrical characteristics

Each row is a row of the specification, or one of our own from
signoff/monotone_sieve.toml, with its limit. "Worst" is the corner where the figure
comes closest to its limit, among the corners where it has a value. The runs are:

- SR: `signoff sim signoff/monotone_sieve.toml` of every bench of the macro at the five
  corners, on the schematic netlists with the slot junctions in mimo_ota. The typical
  and worst figures of every row below come from it, except where a row names
  another run.
- XN: the noise bench with mimo_ota's layout key (the drawn cell extracted in all
  four places, the other cells on their schematics) at typical and fast_hot, and at
  ss, 0.65 V, 70 C with bcs passives.
- TH: `signoff sim signoff/monotone_sieve.toml thd --corner slow_cold,typical --at
  temp=70 --at vdd=0.55,0.65` on the same netlists, for thd_hot.
- FL: the routed control logic, from the `make test` run of .ci/run at commit
  cb3b6fa in a fresh clone.
- DS: `make datasheet` on the same netlists, in build/datasheet/ (run folders listed
  under Making the plots). The plots and the fitted code table come from these runs.

| Row | Limit | Typical | Worst | Source |
|---|---|---|---|---|
| f0 at code 4, before trim (f0) | 300 to 600 Hz | 416.5 Hz | 332.0 Hz, fast_hot_low | schematic |
| Q at code 4 (q) | 1.6 to 2.4 | 2.10 | 2.21, fast_hot | schematic |
| Q at every code, .ac on the DC solution (q_codes, own) | 1.6 to 2.4 | 2.07, code 7 | 2.31, fast_hot, code 0 | schematic |
| f0 spread under mismatch, sigma/mean, 30 samples (f0_spread) | 0.0333 max | 0.0216 | 0.0242, slow_cold | schematic |
| Noise at vo, 10 Hz to 2 kHz, .noise estimate (noise) | 400 uV max, extracted | 347.4 uV | 387.9 uV, fast_hot | schematic |
| The same with the extracted mimo_ota (XN) | 400 uV max | 355.6 uV | 397.5 uV, fast_hot | extracted mimo_ota |
| THD, 200 mVpp at vo at f0 (thd) | 2% max | 0.62% | 1.80%, fast_hot_low | schematic |
| THD as above, slow and typical transistors at 70 C, 0.55 and 0.65 V (thd_hot, own, TH) | 2% max | 2.13%, typical transistors, 0.55 V, missed | 2.56%, slow transistors, 0.55 V, missed | schematic |
| Supply power, code 4, test mode off (power) | 800 nW max, typical only | 436.9 nW | 501.6 nW, fast_hot | schematic |
| f0 from a multitone transient of the whole macro, pins from msieve_ctrl (job) | 300 to 600 Hz, typical only | 416.1 Hz | 332.0 Hz, fast_hot_low | schematic |
| vo error 10 ms after power-up, pins from msieve_ctrl (startup) | 10 mV max | 0.95 mV | 2.30 mV, slow_cold | schematic |
| Test-mode f0 against settled normal-mode f0 (test_f0) | 3% max | 0.28% | 0.45%, fast_hot | schematic |
| Buffer phase margin into 20 pF (buffer_pm) | 55 deg min | 62.8 deg | 61.8 deg, fast_hot | schematic |
| Model f0 against transistor f0 (model_f0) | 5% max | 1.91% | 2.99%, slow_cold_high | model against schematic |
| Dynamic range at 2% THD (dynamic_range, stretch) | 50 dB min | 51.7 dB | 49.0 dB, fast_hot_low, missed | model |
| Failed checks of the control-logic testbench (logic_bench) | 0 | 0 | corner-free | RTL and model |
| Worst slack of the routed control logic (logic_slack, FL) | 0 ns min | 0.114 ns | slow and fast library corners | routed netlist |
| Violations after detailed routing (logic_route, FL) | 0 | 0 | | routed layout |
| Worst Iset error over the eight codes, iref drawn as 4 nA with 10 GOhm in parallel (code_steps, own) | 5% max | 0.44% | 2.26%, fast_hot_low | schematic |
| bp error 10 ms after power-up (startup_bp, own) | 10 mV max | 1.04 mV | 2.41 mV, slow_cold | schematic |
| lp error 10 ms after power-up (startup_lp, own) | 10 mV max | 3.64 mV | 6.86 mV, slow_cold | schematic |
| vo error 10 ms after power-up, 8 mismatch samples a corner (startup_mismatch, own) | 10 mV max | 1.43 mV, worst of 8 | 2.16 mV, slow_cold, sample 7 | schematic |
| Test-mode f0, first half against second half of the record (testmode_halves, own) | 0.5% max | 0.015% | 0.042%, fast_hot_low | schematic |
| Swing at vo in the THD transient (thd_swing, own) | 196 to 204 mV | 200.0 mV | 199.9 mV, fast_hot_low | schematic |

The response at the five corners, with each corner's fitted biquad and its seven
measured tones (DS, ac runs):

![Band-pass response at the five corners](datasheet_corners.png)

The output noise density at typical, from the noise bench's own deck with the spectrum
written out (DS, density run). The density peaks near f0 and rises again towards
10 Hz. Flicker noise makes about 38% of the total power at typical (noise_breakdown on
the Characterisation page, from `make char`).

![Output noise density at typical](datasheet_noise.png)

THD at f0 against the level at vo, from the model at typical with one tone (DS,
model_thd run), with the transistor figure of the thd bench (DS, thd_typical run). The
model carries the input stage's common-mode term and each output's collapse near the
rails, both fitted from transistor sweeps at the same corner, and it reaches 2%
between 129 and 156 mV rms at vo. On transistors the THD at f0 is 0.62% at 200 mVpp,
against 0.61% from the model at 64 mV rms (181 mVpp). An earlier comparison at more
levels found the transistors bending sooner than the model above 300 mVpp, so the
model's dynamic range is somewhat optimistic.

![THD against level](datasheet_thd.png)

### Open rows

signoff/pending lists every row that is not met yet. For this page:

- The noise row is judged on the extracted netlist, and the main configuration still
  simulates the schematic of mimo_ota (see Layout). The schematic figures are in the
  table.
- THD fails with slow transistors at 0.55 V and 70 C: 2.56%, and 2.13% with typical
  transistors there, against 2% (TH). At 0.65 V and 70 C it is 1.39% and 1.25%. The
  row thd_hot stays unmet after three recorded attempts (THD at 70 C attempts
  record).
- dynamic_range is a stretch row, from the model only. It is 51.7 dB at typical and
  49.0 dB at fast_hot_low, below its 50 dB there (SR).

## Production test

The production test reads f0 and Q through the test path, without a signal source at
vin. The tester puts the macro in test mode (buf_en and inj_en high), drives iinj
with 32 nA DC plus a set of tones, records tbus and fits a biquad to the ratio of
tbus to the injected current. The test switch mirrors one eighth of iinj onto bp and
takes the DC part out again with a matched cancel current, so the 32 nA only biases
the mirror. While inj_en is low the pin is parked.

The testmode bench does this on the whole macro in one transient, as a tester would:

- power-up from a zero supply with buf_en and inj_en high and 32 nA in iinj,
- settle high until 2.1 ms,
- tones of 2 nA each at 200, 300, 400, 500, 600, 800 and 1200 Hz (harmonics 2 to 12
  of 100 Hz) from 3 ms,
- tbus recorded from 10 to 30 ms, two periods of the 100 Hz base, and fitted whole and
  as two 10 ms halves.

The test-mode f0 must lie within 3% of the settled normal-mode f0 (test_f0), and the
two halves of the record must agree within 0.5% (testmode_halves), which shows that the
bulks do not drift during the test.

The fit is bandpass::fit in tcl/bandpass.tcl, a plain Tcl procedure that a tester can
run. bandpass::response takes the sampled input and output and the tone list, and
returns the complex ratio at each tone over a window holding a whole number of periods
of every tone. bandpass::fit then fits H(s) = (b0 + b1 s) / (1 + a1 s + a2 s^2) to those
points. This is Levy's linearised fit, reweighted by the last denominator
(Sanathanan-Koerner) so that it does not lean towards the high tones. It returns a
dict:

| Key | Meaning |
|---|---|
| f0 | pole frequency (Hz) |
| q | pole quality factor |
| gain | peak gain, signed (negative for an inverting response) |
| zero | the zero's distance from the origin, as a fraction of f0 |
| residual | the worst distance of a point from the fitted curve, over the peak gain |

The fit refuses fewer than five points, a frequency given twice, a response with no
resonance and a zero above 0.3 f0. The benches also refuse a residual above 0.05 of
the peak gain. For example:

```tcl
source tcl/bandpass.tcl
set tones {200 300 400 500 600 800 1200}
set points [bandpass::response $time $iinj $tbus $tones 0.010 0.030]
set fit [bandpass::fit $points]
puts "f0 [dict get $fit f0] Hz, Q [dict get $fit q]"
```

The fit's tests (tests/measure.test, `make test-fit`) run it on synthetic responses
whose answers are known, given in both orders, with unequal spacing, noise, a leaky
zero and garbled or missing input. All 53 passed when run for this page.

## Model

model/monotone_sieve.sv holds monotone_sieve, a real-number SystemVerilog model of the
macro for chip simulation. It has the macro's pins except the supplies and iref, with
the analog pins as `real` (vin, vin_lp, vref, iinj, vo, tbus) and code, lp_en, buf_en,
inj_en and settle as logic. It steps bp, lp, vo, the injection pin and the buffer with
a fixed time step (Heun's method by default). Each OTA slot is a tanh of its linear
range, scaled by g = G4 (code + 1)/5. tbus reads as NaN while buf_en is low, because
a real net has no high-impedance state.

Its parameters come from a block simulation at the corner of use. The model bench
(`signoff sim signoff/monotone_sieve.toml model --corner CORNER`) characterises the
OTA and the bank on transistors at code 4, runs the settled ac and the noise decks on
the biquad, and writes parameters.txt into its run folder as `NAME = value` lines. The
same bench runs the model with those values and compares its f0 with the transistors'
(model_f0). The values below come from the model bench at typical on the schematic
(run folder build/datasheet/model_typical).

| Parameter | Typical value | Meaning |
|---|---|---|
| G4 | 53.00 nS | slot transconductance at code 4 |
| LINEAR_RANGE | 3.111 V | linear range of the input stage, at the slot inputs |
| GOUT_P | 1.284 nS | output conductance of outp |
| GOUT_N | 0.297 nS | output conductance of outn |
| C_SLOT | 247.2 fF | input capacitance of one slot |
| ISET4 | 19.95 nA | bank output at code 4 |
| C_UNIT | 2.500 pF | one cap_cmim unit (C1 is 4 units, C2 is 16) |
| NOISE_DENSITY | 1.126 pA/rtHz | white current noise into bp, set so that the model's vo noise matches the transistors' over 10 Hz to 2 kHz |
| CM_SLOPE | -0.183 /V | change of slot gain with the slot inputs' common mode |
| VDD | 0.6 V | supply of the output stages |
| IQ_P, IQ_N | 30.85 nA, 7.71 nA | quiescent current of the outp and outn branches |
| KNEE_HIGH_P, KNEE_LOW_P | 25.4 mV, 28.6 mV | headroom at which outp loses its current, near vdd and near vss |
| KNEE_HIGH_N, KNEE_LOW_N | 25.7 mV, 28.6 mV | the same for outn |

GOUT_OFF, the wire and load capacitances, INJ_GAIN (0.125), INJ_DC (32 nA),
PIN_POLE_HZ, BUF_POLE_HZ, SEED, STEP (1 us) and TRAPEZOIDAL keep their defaults in the
model bench. The parameters go in as overrides of the instance, or as iverilog
options (`-Pmonotone_sieve_tb.G4=5.30016e-08` on the model's own testbench,
model/monotone_sieve_tb.sv).

Note the model's limits:

- Its output stage is a fit of each output's current against its own voltage at
  the corner's supply (VDD, IQ_P, IQ_N and four knees), and its input stage has a
  common-mode term (CM_SLOPE). Above 300 mVpp at vo the transistors' THD rises sooner
  than the model's.
- It has no bulk network, so it does not show the drift of f0 after the settle pulse.
- Its Q is about 11% below the transistors' at typical (1.87 against 2.10, SR).

## Control block

msieve_ctrl (rtl/msieve_ctrl.sv) sets the code and sequences the modes from the chip's
32.768 kHz always-on clock in the 1.2 V domain. Every input passes a two-flop
synchroniser and every output comes from a register. The reset is asserted at once and
released on a clock edge.

| Port | Direction | Description |
|---|---|---|
| clk | in | 32.768 kHz always-on clock |
| rst_n | in | asynchronous reset, active low |
| avdd_good | in | 0.6 V rail valid, asynchronous |
| code_in[2:0], code_write | in | f0 code and its write strobe |
| lp_mode, test_mode | in | low-pass input and test-mode requests |
| code[2:0] | out | f0 code to the bias bank, 4 after reset |
| settle | out | bulk settle switches, high after reset |
| lp_en, buf_en, inj_en | out | low-pass input, test-bus buffer and injection switch, low after reset |

settle stays high while the synchronised avdd_good is low and for 64 cycles after it
rises. A rail that drops and returns without a reset clears the count and gets the
whole pulse again. lp_en follows lp_mode. A code write is taken as a whole word on the
third clock edge after code_write is first sampled, so code_in must be held for at
least four clock periods after the strobe rises, and the strobe must stay high for at
least two clock periods.

In test mode buf_en rises with the synchronised request and inj_en 64 cycles later. On
exit inj_en falls first and buf_en two cycles later, so the injection switch is never
closed with the buffer off.

The control-logic testbench (tb/msieve_ctrl_tb.sv, `make logic`) runs in Icarus with
msieve_ctrl driving the real-number model on typical values, and checks the reset
values, unknown outputs after reset, late and cycled rails, test entry and exit with
their cycle counts and every code. The flow script (`make flow`) takes msieve_ctrl
through the stock OpenROAD flow for ihp-sg13g2 at the slow and fast library corners
with a 5% derate.

## Layout

Only mimo_ota is drawn. The Magic script layout/mimo_ota.tcl draws it with the kit's
device generators, with a common-centroid input stage next to the cap_cmim divider
(`make layout`). bias_bank, test_switch, test_buffer, the two MIM capacitors of the
biquad and the macro's top level are not drawn yet, so the macro has no outline, pin
placement or abstract yet.

![mimo_ota layout](mimo_ota_layout.png)

The drawn OTA is judged by signoff/mimo_ota.toml (a configuration of kind analog, with
DRC, LVS and one row of our own on the extracted OTA alone, its slot transconductance
from benches/ota_slot.sp). The main configuration still simulates the schematic of
mimo_ota. The noise bench with mimo_ota's layout key, the drawn OTA extracted in all
four places (XN), gives these figures:

| Corner | Noise, extracted | Noise, schematic |
|---|---|---|
| typical | 355.6 uV | 347.4 uV |
| fast_hot | 397.5 uV | 387.9 uV |
| ss, 0.65 V, 70 C, bcs | 389.7 uV | 380.5 uV (Crossings page) |

## Making the plots

`make datasheet` runs doc/datasheet.tcl, which makes the runs below under
build/datasheet/ and draws the plots of this page into doc/ (SVG written in Tcl with
tcl/plot.tcl, converted to PNG by ImageMagick). It uses at most two processes at a
time and takes about 40 minutes. A failed run makes it fail, after it has drawn the
plots that do not need that run. `tclsh doc/datasheet.tcl -reuse` keeps the runs that
finished before, and `tclsh doc/datasheet.tcl plots` only redraws. CI does not run it.

| Run folder | What it is |
|---|---|
| ac_CORNER | `signoff sim signoff/monotone_sieve.toml ac --corner CORNER`, at the five corners |
| noise_typical, model_typical, startup_typical, thd_typical | the same for those benches, at typical |
| testmode_CORNER | the testmode bench at the five corners |
| codes/codeN | the typical ac run's settle and ac decks at code N, tones and record scaled |
| density | the typical noise run's own deck, which also writes the onoise spectrum |
| model_thd | the model at f0 with one tone, on the typical model run's parameters |

The noise density integrates to 347.7 uV over 10 Hz to 2 kHz against the noise
bench's 347.4 uV.
