# monotone-sieve

monotone-sieve is a 0.6 V gm-C band-pass hard macro on IHP SG13G2 for the baseband of a
wake-up radio. It takes the envelope detector's output, passes the subcarrier tone at f0
(430 Hz nominal at code 4) with Q = 2 and unity peak gain, and drives the wake-up
comparator. Four multiple-input multiple-output OTAs with bulk-driven Krummenacher-Joehl
input stages and two grounded MIM capacitors form the biquad. A mirror bank sets every
current from one reference, and a test path lets a tester inject a current into the
band-pass node and read the response through a buffer on the analog test bus.

```
              +------------------------- biquad --------------------------+
  vin ------->|  OTA2 ---> bp (C2 40 pF) ---> OTA1 ---> vo <--- OTA4 (1/2g)  |---> vo (comparator)
  vin_lp ---->|  OTA3 -/-> lp (C1 10 pF) <--- OTA1 (x1/4)    lp ---> OTA2    |
              +-----------------------------------------------------------+
  iinj ---> test_switch (8:1) ---> bp              vo ---> test_buffer ---> tbus
  iref, code[2:0] ---> bias_bank ---> Iset to each OTA, vb, buffer and test-path bias
```

## Results

The figures below come from `signoff sim signoff/monotone_sieve.toml` of every bench
of the macro at the five corners, on the schematic netlists with the slot junctions
in mimo_ota, and from the models configuration's own rows. Every row of the macro is
on the schematic netlists, the slot transconductance is on the drawn mimo_ota
extracted, the dynamic range comes from the model, and the routed control logic is
from the .ci/run of commit cb3b6fa. Each gives the worst of the five corners.
`make test` ends with signoff's verdict for each configuration, and only a last line
of SIGNOFF PASS is signed off. In the .ci/run of commit cb3b6fa on a fresh clone with
an empty HOME, mimo_ota ends SIGNOFF PASS (faults 1 of 1) and monotone_sieve ends
SIGNOFF OPEN: spec 22 of 23 items, the one open item our own row thd_hot, unmet and
recorded as out of reach, and faults 3 of 3. The project's own open items (THD with
slow and typical transistors at 70 C, the extracted OTA in the macro, the plan
budgets that the bulk network misses, RV-18 and the later review findings) are on
signoff/pending.

| Figure | Bench | Typical | Worst corner | Limit |
|---|---|---|---|---|
| f0 at code 4 | ac | 416.5 Hz | 332.0 Hz, fast_hot_low | 300 to 600 Hz |
| Q | ac | 2.10 | 2.21, fast_hot | 1.6 to 2.4 |
| Q at every code, .ac on the DC solution | code_ac | 2.07, code 7 | 2.31, fast_hot, code 0 | 1.6 to 2.4 (own row) |
| f0 spread, sigma/mean of 30 mismatch samples | mismatch | 0.0216 | 0.0242, slow_cold | 0.0333 |
| Noise at vo, 10 Hz to 2 kHz, schematic (.noise estimate) | noise | 347.4 uV | 387.9 uV, fast_hot | 400 uV |
| THD, 200 mVpp at vo at f0 | thd | 0.62% | 1.80%, fast_hot_low | 2% |
| THD, 200 mVpp at vo at f0, slow and typical transistors at 70 C, 0.55 and 0.65 V | thd | 2.13% at 0.55 V, missed | 2.56%, slow, 0.55 V, missed | 2% (own row) |
| Supply power, code 4, test mode off | power | 436.9 nW | 501.6 nW, fast_hot | 800 nW |
| f0 from a multitone transient of the whole macro, pins from msieve_ctrl | job | 416.1 Hz | 332.0 Hz, fast_hot_low | 300 to 600 Hz |
| vo error 10 ms after power-up against the settled state, pins from msieve_ctrl | startup | 0.95 mV | 2.30 mV, slow_cold | 10 mV |
| Same, 8 mismatch samples a corner | startup | 1.43 mV, worst of 8 | 2.16 mV, slow_cold, sample 7 | 10 mV (own row) |
| bp, lp and vo against vref in the noise bench's DC solution | noise | 2.6 mV | 5.2 mV, slow_cold | 25 mV (own row) |
| Test-mode f0 against settled normal f0 | testmode | 0.28% | 0.45%, fast_hot | 3% |
| Buffer phase margin into 20 pF | buffer | 62.8 deg | 61.8 deg, fast_hot | 55 deg |
| Worst Iset error over the eight codes, iref drawn as 4 nA with 10 GOhm in parallel | codes | 0.44% | 2.26%, fast_hot_low | 5% (own row) |
| Slot transconductance, drawn mimo_ota extracted, alone (`signoff sim signoff/mimo_ota.toml ota_slot` at the five corners, with the vb replica as it now is) | ota_slot | 51.4 nS | 44.8 nS, fast_hot | 41.5 to 67.9 nS (own row) |
| Model f0 against transistor f0 (model against schematic) | model | 1.91% | 2.99%, slow_cold_high | 5% |
| Dynamic range at 2% THD (model, stretch) | model | 51.7 dB | 49.0 dB, fast_hot_low | 50 dB |
| Failed checks of the control-logic testbench | logic | 0 | corner-free | 0 |
| Worst slack of the routed control logic | flow | 0.114 ns | slow and fast library corners | 0 ns or more |
| Violations after detailed routing | flow | 0 | | 0 |

Every code holds the Q row at every corner and at the crossings of the Crossings
page, including slow and typical transistors at 70 C, where Q is 2.03 to 2.28, on the
schematic. With the drawn mimo_ota extracted, Q fails the 2.4 limit at code 0 at 70 C
(fast_hot, and typical and slow transistors at 70 C) and at code 1 at fast_hot. The
datasheet's code table gives every code at every corner.

THD fails with slow transistors at 0.55 V and 70 C: 2.56% on the schematic, and
2.13% with typical transistors there, against the specification's 2% at every
corner (thd bench on the schematic, in the .ci/run of cb3b6fa and in `signoff sim
signoff/monotone_sieve.toml thd --corner slow_cold,typical --at temp=70 --at
vdd=0.55,0.65`, which agree). At 0.65 V and 70 C it is 1.39% and 1.25%. The locked corners do not hold
that crossing; our own row thd_hot does, and it stands on signoff/pending as unmet
after three recorded attempts (THD at 70 C attempts record).

The specification holds the noise row on the extracted netlist. The models
configuration still simulates mimo_ota's schematic, so the noise figures above are
schematic figures, and the row stands on signoff/pending (models_layout) until the
layout key is in. With mimo_ota's layout key the noise bench gives 397.5 uV at
fast_hot and 389.7 uV with slow transistors at 0.65 V and 70 C (bcs passives),
where the schematic gives 380.5 uV (Crossings page).

Each OTA bulk has a designed DC path across each divider capacitor: a junction of
the input devices' kind and hv pseudo-resistor pairs, which carry it at 70 C, a
dpantenna pair, and a replica-biased floor device, which carries it from 0 C to
typical (the mimo_ota page). Newton iteration finds the intended state at every
corner and every code, and the noise bench prints that state (row dc_state). The ac,
mismatch, startup and testmode benches still let the bulks settle for 15 s in a
transient and start their records from that state, the state in which the filter
works after a settle pulse. The power-up benches (startup, job) start from the
unpowered macro. signoff/pending lists every row that is not met, with its reason
and best figure. The crossing corners are on the Crossings page, written by
`make crossings`.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.55 to 0.65 V, 0 to 70 C |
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

Logic inputs swing from vss to vlogic, the high level of the 1.2 V domain (1.08 to
1.32 V), because every switch must be driven beyond the rail.

## Control logic

msieve_ctrl (rtl/) sets the code and sequences the modes from the chip's 32.768 kHz
always-on clock in the 1.2 V domain. Every input is taken through a two-flop
synchroniser, and every output comes from a register. The reset is asserted at once
and released on a clock edge.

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

In normal operation settle stays high while the synchronised avdd_good is low and for
64 cycles after it rises. A rail that drops and returns without a reset clears the
count and gets the whole pulse again. lp_en follows lp_mode. A code write is taken as a
whole word on the third clock edge after code_write is first sampled, so code_in must
be held for at least four clock periods after the strobe rises, and the strobe must
stay high for at least two clock periods.

In test mode buf_en rises with the synchronised request and inj_en 64 cycles later. On
exit inj_en falls first and buf_en two cycles later, so the injection switch is never
closed with the buffer off.

The testbench (tb/) runs in Icarus and prints `failures = N`. It checks the reset
values with and without a clock, any X or Z output after reset, a rail that comes up
5 ms after reset, a rail cycled without reset (also in the middle of its count), test
entry and exit with their exact cycle counts, and each code from 0 to 7 reaching the
pins as one word. msieve_ctrl drives the real-number model on typical values, and
the model's slot transconductance, its swing to a tone and tbus must follow the pins. flow/ runs the stock OpenROAD flow on msieve_ctrl for
ihp-sg13g2 at the slow and fast library corners with a 5% derate, and prints the
worst setup and hold slack and the violations left after detailed routing.

## Set-up

The project needs ngspice, xschem, Magic, netgen, KLayout with its Python module (in
`$PYTHON_EXE`), Tcl 8.6 with tcltest and tcllib, GNU make, Icarus Verilog, Yosys with
read_slang, OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit under
`$PDK_ROOT` and the `signoff` command. signoff is the project's sign-off tool: it
runs the benches at the corners of the locked limits and judges each figure. The last
line of its run is the verdict, and only SIGNOFF PASS is signed off.

```
make         # netlists from the xschem sources, then the filter's response at typical
make test    # the fit's and rule scripts' tests, the rule counts on the drawn OTA,
             # then signoff run on each configuration in signoff/
```

`make logic` runs the control-logic testbench and `make flow` the OpenROAD flow script.
`make datasheet` makes the runs and plots of the macro's datasheet in doc/.
`make test` is what CI runs (`.ci/run`). `make char` runs the characterisation decks in
char/ at the five corners and rewrites the Characterisation page in doc/.

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem/ | the leaf cells, wired schematics edited by hand in xschem |
| spice/ | the biquad and the top macro |
| rtl/ | msieve_ctrl, the control logic |
| tb/ | the control-logic testbench and its run script |
| flow/ | the OpenROAD flow script of msieve_ctrl, its configuration and constraints |
| benches/ | one ngspice deck per bench, the settling deck that the ac, mismatch and testmode benches start from, and the shared fixtures |
| model/ | the real-number model of the macro, its testbench and its command bench |
| tcl/ | the band-pass fit, the loop-margin reader, the post step of the benches, the settled-state runner and the model bench's readers |
| tests/ | the tcltest suites of the fit and the rule scripts, their synthetic cases, and the planted faults as patches (tests/faults/) |
| char/ | characterisation decks, their configuration and the page writer |
| layout/ | the Magic script that draws mimo_ota, and the plot of its layout |
| rules/ | our own counts of the LU.b and wide-metal spacing rules, and their comparison with the kit deck |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | design review table, failures, attempts and characterisation |
